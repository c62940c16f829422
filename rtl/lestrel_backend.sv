`timescale 1ps / 1ps

// Back end of the Lestrel flash converter. The comparators' thermometer code is
// retimed by two falling-edge flops, bubble-corrected by a three-input majority,
// encoded to binary and registered on the next falling edge, 3 clocks after the
// sampling instant. In test mode the T/H is held transparent and the retimed
// thermometer code is shifted out on scan_out in 8-clock frames, and the 21-bit
// reference trim is loaded serially from scan_in while trim_load is high.
module lestrel_backend (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        trim_load,
    input  logic        scan_in,
    input  logic [6:0]  therm,
    output logic [2:0]  code,
    output logic        scan_out,
    output logic        frame,
    output logic        transparent,
    output logic [20:0] trim
);

    // Reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Thermometer capture
    // A near-trip decision can still be mid-rail at the first flop, so nothing reads
    // therm_first; the second stage gives it a whole clock to resolve.
    logic [6:0] therm_first;
    logic [6:0] therm_sync;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            therm_first <= '0;
            therm_sync  <= '0;
        end else begin
            therm_first <= therm;
            therm_sync  <= therm_first;
        end

    // Bubble correction
    logic [8:0] padded;
    logic [6:0] majority;
    logic [7:1] one_hot;
    logic [2:0] encoded;

    assign padded = {1'b0, therm_sync, 1'b1};

    always_comb
        for (int i = 0; i < 7; i++)
            majority[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2])
                        | (padded[i] & padded[i+2]);

    // One-hot to binary
    assign one_hot = majority & ~{1'b0, majority[6:1]};

    assign encoded[0] = one_hot[1] | one_hot[3] | one_hot[5] | one_hot[7];
    assign encoded[1] = one_hot[2] | one_hot[3] | one_hot[6] | one_hot[7];
    assign encoded[2] = one_hot[4] | one_hot[5] | one_hot[6] | one_hot[7];

    // Code register
    // Registered on the falling edge, a whole period after therm_sync, because the encoder
    // does not fit in half a period at the slow corner.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)        code <= '0;
        else if (!test_mode) code <= encoded;

    // Test-mode frames
    // The slot counter waits in slot 6, so the first frame loads on the third edge after
    // transparent rises and carries a decision taken with the T/H already transparent.
    // The frame logic also clears on the edge that drops transparent, so frame and
    // scan_out never outlive the test mode.
    logic       scan_run;
    logic [2:0] slot;
    logic [6:0] scan_word;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) transparent <= 1'b0;
        else          transparent <= test_mode;

    assign scan_run = transparent & test_mode;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            slot      <= 3'd6;
            scan_word <= '0;
            frame     <= 1'b0;
        end else if (!scan_run) begin
            slot      <= 3'd6;
            scan_word <= '0;
            frame     <= 1'b0;
        end else begin
            slot  <= slot + 3'd1;
            frame <= (slot == 3'd0);
            if (slot == 3'd0) scan_word <= therm_sync;
            else              scan_word <= {scan_word[5:0], 1'b0};
        end

    // Trim chain
    // The first bit shifted in travels to chain[20], so after 21 shifts the first three
    // bits sent are comparator 1's code, MSB first. Read-back leaves in the same order.
    logic [20:0] chain;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)       chain <= {7{3'b100}};
        else if (trim_load) chain <= {chain[19:0], scan_in};

    always_comb
        for (int k = 1; k <= 7; k++)
            trim[3*k-1 -: 3] = chain[23-3*k -: 3];

    // Serial output
    assign scan_out = trim_load ? chain[20] : scan_word[6];

endmodule
