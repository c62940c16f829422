`timescale 1ps / 1ps

// Reference model of the back end for logic_tb, written apart from the RTL. It keeps counts
// and queues where the RTL keeps a slot counter and a shift register, so that a slip in one
// is not copied into the other.
module backend_model (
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

    localparam int FRAME_CLOCKS = 8;
    // rising edges of the scan run up to the one that loads the first frame
    localparam int FIRST_LOAD_EDGE = 3;
    localparam logic [20:0] DEFAULT_BITS = {7{3'b100}};

    // rising edges seen with rst_n high since it was last low, counted up to 2
    int         release_edges;
    // therm taken on the last two falling edges: newest in [0], the retimed one in [1]
    logic [6:0] taken [0:1];
    // rising edges in a row with transparent and test_mode both high
    int         run_edges;
    logic [6:0] scan_word;
    int         bits_sent;
    // trim bits in the order received, the oldest in [0]
    logic [0:20] received;

    // Encoder
    // Each comparator's bit is voted on with its two neighbours (a 1 below comparator 1, a 0
    // above comparator 7), and the code is every top-of-ones position ORed together.
    function automatic logic [2:0] encode(input logic [6:0] pattern);
        logic [0:8] level;
        logic [0:8] vote;
        logic [2:0] result;
        int ones;

        level = {1'b1, pattern[0], pattern[1], pattern[2], pattern[3], pattern[4], pattern[5],
                 pattern[6], 1'b0};
        vote = '0;
        for (int j = 1; j <= 7; j++) begin
            ones = level[j - 1] + level[j] + level[j + 1];
            vote[j] = (ones >= 2);
        end

        result = '0;
        for (int j = 1; j <= 7; j++)
            if (vote[j] && !vote[j + 1]) result = result | 3'(j);
        return result;
    endfunction

    function automatic logic in_reset();
        return !rst_n || release_edges < 2;
    endfunction

    task automatic clear();
        taken[0]    = '0;
        taken[1]    = '0;
        code        = '0;
        transparent = 1'b0;
        run_edges   = 0;
        scan_word   = '0;
        bits_sent   = FRAME_CLOCKS;
        frame       = 1'b0;
        received    = DEFAULT_BITS;
    endtask

    // Rising edge: reset release, test-mode frames, trim chain
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_edges = 0;
            clear();
        end else if (release_edges < 2) begin
            release_edges = release_edges + 1;
        end else begin
            if (transparent && test_mode) begin
                run_edges = run_edges + 1;
                if (run_edges >= FIRST_LOAD_EDGE && (run_edges - FIRST_LOAD_EDGE) % FRAME_CLOCKS == 0) begin
                    scan_word = taken[1];
                    bits_sent = 0;
                    frame     = 1'b1;
                end else begin
                    if (bits_sent < FRAME_CLOCKS) bits_sent = bits_sent + 1;
                    frame = 1'b0;
                end
            end else begin
                run_edges = 0;
                scan_word = '0;
                bits_sent = FRAME_CLOCKS;
                frame     = 1'b0;
            end

            transparent = test_mode;

            if (trim_load) received = {received[1:20], scan_in};
        end
    end

    // Falling edge: capture and code
    always @(negedge clk or negedge rst_n) begin
        if (!in_reset()) begin
            if (!test_mode) code = encode(taken[1]);
            taken[1] = taken[0];
            taken[0] = therm;
        end
    end

    // Outputs
    // Comparator k (1 to 7) takes received bits 3k-3 to 3k-1, MSB first, on trim[3k-1:3k-3].
    always @* begin
        for (int k = 0; k < 7; k++) begin
            trim[3*k + 2] = received[3*k];
            trim[3*k + 1] = received[3*k + 1];
            trim[3*k]     = received[3*k + 2];
        end
        if (trim_load)                scan_out = received[0];
        else if (bits_sent < 7)       scan_out = scan_word[6 - bits_sent];
        else                          scan_out = 1'b0;
    end

endmodule
