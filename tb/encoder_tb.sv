`timescale 1ps / 1ps

// Bubble tolerance of the encoder, through the back end's own capture and code register
module encoder_tb;

    localparam time PERIOD = 5000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test_mode = 1'b0;
    logic        trim_load = 1'b0;
    logic        scan_in = 1'b0;
    logic [6:0]  therm = '0;
    logic [2:0]  code;
    logic        scan_out;
    logic        frame;
    logic        transparent;
    logic [20:0] trim;

    logic [26:0] observed;

    int worst = 0;
    int checked = 0;

    lestrel_backend dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    assign observed = {code, scan_out, frame, transparent, trim};

    function automatic logic [6:0] thermometer(int level);
        return 7'((1 << level) - 1);
    endfunction

    // Apply one pattern and return the registered code
    task automatic convert(input logic [6:0] pattern, output logic [2:0] result);
        @(posedge clk);
        therm <= pattern;
        repeat (4) @(posedge clk);
        @(negedge clk);
        // Icarus 12 and 13 mis-evaluate $isunknown of a concatenation inside an if, so we
        // test a packed copy by reduction instead.
        if (^observed === 1'bx)
            $fatal(1, "unknown output for therm %b: code %b", pattern, code);
        result = code;
    endtask

    initial begin
        logic [2:0] result;
        int error;

        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (3) @(posedge clk);

        for (int level = 0; level < 8; level++) begin
            convert(thermometer(level), result);
            if (result != level)
                $fatal(1, "clean code %0d read as %0d", level, result);

            for (int flip = 0; flip < 7; flip++) begin
                convert(thermometer(level) ^ (7'b1 << flip), result);
                error = (result > level) ? result - level : level - result;
                checked++;
                if (error > 1)
                    $display("bubble at bit %0d of code %0d reads %0d", flip, level, result);
                if (error > worst) worst = error;
            end
        end

        $display("encoder: %0d single-bubble patterns checked", checked);
        $display("worst_bubble_error_lsb = %0d", worst);
        $finish(0);
    end

endmodule
