`timescale 1ps / 1ps

// Back-end outputs left unknown by reset, with every register unknown at the start
module reset_tb;

    localparam time PERIOD = 5000;
    localparam int OUTPUTS = 27;
    localparam int HOLD_CLOCKS = 4;
    localparam int RUN_CLOCKS = 12;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        test_mode = 1'b0;
    logic        trim_load = 1'b0;
    logic        scan_in = 1'b0;
    logic [6:0]  therm = 7'b0011111;

    logic [2:0]  code;
    logic        scan_out;
    logic        frame;
    logic        transparent;
    logic [20:0] trim;

    logic [OUTPUTS-1:0] observed;
    logic [OUTPUTS-1:0] unknown = '0;
    int looks = 0;

    lestrel_backend dut (.*);

    assign observed = {code, scan_out, frame, transparent, trim};

    function automatic int count_unknown(input logic [OUTPUTS-1:0] bits);
        int count = 0;

        for (int b = 0; b < OUTPUTS; b++)
            if (bits[b] !== 1'b0 && bits[b] !== 1'b1) count++;
        return count;
    endfunction

    task automatic look();
        for (int b = 0; b < OUTPUTS; b++)
            if (observed[b] !== 1'b0 && observed[b] !== 1'b1) unknown[b] = 1'b1;
        looks++;
    endtask

    initial begin
        // Every output must start unknown, because a register that starts known by chance
        // would pass here without a reset.
        #1000;
        if (count_unknown(observed) != OUTPUTS)
            $fatal(1, "%0d of %0d outputs known before reset, so the test shows nothing",
                   OUTPUTS - count_unknown(observed), OUTPUTS);

        // Reset asserted with the clock stopped, since it must act without an edge
        rst_n = 1'b0;
        #1000;
        look();

        // Clock running, reset held, then released between edges
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        repeat (HOLD_CLOCKS) begin
            @(posedge clk);
            #(PERIOD / 4);
            look();
        end
        rst_n = 1'b1;

        // Normal mode after release
        repeat (RUN_CLOCKS) begin
            @(negedge clk);
            #(PERIOD / 4);
            look();
            @(posedge clk);
            #(PERIOD / 4);
            look();
        end

        if (looks != 1 + HOLD_CLOCKS + 2 * RUN_CLOCKS) $fatal(1, "only %0d looks at the outputs", looks);
        $display("reset: outputs looked at %0d times after reset asserted", looks);
        $display("unknown_after_reset = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
