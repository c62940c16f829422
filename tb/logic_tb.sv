`timescale 1ps / 1ps

// Self-checking bench of lestrel_backend against backend_model
module logic_tb;

    localparam time PERIOD = 5000;
    // Inputs change this long after a clock edge and outputs are compared this long after
    // one, so neither lands on an edge.
    localparam time DRIVE_DELAY = 1000;
    localparam time COMPARE_DELAY = 2000;
    localparam int RANDOM_CLOCKS = 6000;
    localparam int MIN_CHECKS = 10000;
    localparam logic [2:0] DEFAULT_CODE = 3'b100;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        test_mode = 1'b0;
    logic        trim_load = 1'b0;
    logic        scan_in = 1'b0;
    logic [6:0]  therm = '0;

    logic [2:0]  code;
    logic        scan_out;
    logic        frame;
    logic        transparent;
    logic [20:0] trim;

    logic [2:0]  model_code;
    logic        model_scan_out;
    logic        model_frame;
    logic        model_transparent;
    logic [20:0] model_trim;

    int failures = 0;
    int checks = 0;
    int seed = 20261;
    bit comparing = 1'b0;

    // coverage of what the random part must have reached
    int frames_seen = 0;
    int loads_seen = 0;
    int resets_in_test_mode = 0;
    int resets_in_load = 0;

    lestrel_backend dut (.*);

    backend_model model (
        .clk         (clk),
        .rst_n       (rst_n),
        .test_mode   (test_mode),
        .trim_load   (trim_load),
        .scan_in     (scan_in),
        .therm       (therm),
        .code        (model_code),
        .scan_out    (model_scan_out),
        .frame       (model_frame),
        .transparent (model_transparent),
        .trim        (model_trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Checks
    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what);
    endtask

    task automatic compare(input string where);
        logic [26:0] seen;
        logic [26:0] expected;

        seen     = {code, scan_out, frame, transparent, trim};
        expected = {model_code, model_scan_out, model_frame, model_transparent, model_trim};
        checks++;
        if (seen !== expected)
            fail($sformatf("%s: outputs %b, model %b", where, seen, expected));
    endtask

    task automatic expect_value(input logic [31:0] seen, input logic [31:0] expected, input string what);
        checks++;
        if (seen !== expected) fail($sformatf("%s: %0d, expected %0d", what, seen, expected));
    endtask

    always @(clk)
        if (comparing) begin
            #(COMPARE_DELAY);
            if (comparing) compare(clk ? "after a rising edge" : "after a falling edge");
        end

    always @(posedge clk) begin
        if (frame) frames_seen++;
        if (trim_load) loads_seen++;
    end

    // Stimulus helpers
    function automatic logic [6:0] thermometer(int level);
        return 7'((1 << level) - 1);
    endfunction

    function automatic int random_below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic after_rising();
        @(posedge clk);
        #(DRIVE_DELAY);
    endtask

    task automatic after_falling();
        @(negedge clk);
        #(DRIVE_DELAY);
    endtask

    task automatic clocks(int count);
        repeat (count) after_rising();
    endtask

    // Reset
    // rst_n falls 1.1 to 1.8 ns after an edge, clear of the next edge and of the regular
    // comparison, and the outputs are compared at once because the assertion is asynchronous.
    task automatic apply_reset(int low_clocks);
        #(random_below(700) + 100);
        if (transparent) resets_in_test_mode++;
        if (trim_load) resets_in_load++;
        rst_n = 1'b0;
        #10;
        compare("just after reset asserted");
        expect_value(code, 0, "code in reset");
        expect_value(transparent, 0, "transparent in reset");
        expect_value(frame, 0, "frame in reset");
        expect_value(trim, {7{DEFAULT_CODE}}, "trim in reset");
        repeat (low_clocks) after_rising();
        rst_n = 1'b1;
    endtask

    // Directed: latency
    // The slave latch presents a decision during the high phase after its sampling edge, so
    // therm changes there and code must follow exactly 3 clocks after that sampling edge.
    task automatic check_latency(int from_level, int to_level);
        time sampled;

        therm = thermometer(from_level);
        clocks(4);
        @(negedge clk);
        sampled = $time;
        #(PERIOD / 2 + DRIVE_DELAY);
        therm = thermometer(to_level);
        #(sampled + 3 * PERIOD - 100 - $time);
        expect_value(code, from_level, "code 100 ps before 3 clocks from sampling");
        #200;
        expect_value(code, to_level, "code 100 ps after 3 clocks from sampling");
    endtask

    // Directed: every code, clean and with each single bubble
    task automatic check_bubbles();
        int error;

        for (int level = 0; level < 8; level++)
            for (int flip = -1; flip < 7; flip++) begin
                after_falling();
                therm = (flip < 0) ? thermometer(level) : thermometer(level) ^ (7'b1 << flip);
                clocks(3);
                @(negedge clk);
                #(DRIVE_DELAY);
                if (flip < 0) begin
                    expect_value(code, level, $sformatf("clean code %0d", level));
                end else begin
                    error = (code > level) ? code - level : level - code;
                    checks++;
                    if (error > 1) fail($sformatf("bubble at bit %0d of code %0d reads %0d", flip, level, code));
                end
            end
    endtask

    // Directed: test mode left in each slot of a frame, entered again 1 to 8 clocks later
    task automatic check_frame_slots();
        for (int slot = 0; slot < 8; slot++) begin
            therm = 7'($random(seed));
            test_mode = 1'b1;
            clocks(10 + slot);
            test_mode = 1'b0;
            clocks(1 + slot);
        end

        // First frame as the converter benches read it. With rst_n released and test_mode
        // raised together, frame is high from the sixth rising edge on, with therm[6] first.
        therm = 7'b0110101;
        apply_reset(2);
        test_mode = 1'b1;
        repeat (5) after_rising();
        expect_value(frame, 0, "frame before the first frame");
        after_rising();
        expect_value(frame, 1, "first frame 6 clocks after release");
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            expect_value(scan_out, therm[bit_index], $sformatf("scan_out of therm[%0d]", bit_index));
            after_rising();
        end
        expect_value({frame, scan_out}, 0, "last clock of the first frame");
        after_rising();
        expect_value(frame, 1, "second frame 8 clocks after the first");
        test_mode = 1'b0;
        clocks(2);
        expect_value({transparent, frame, scan_out}, 0, "test mode left");
    endtask

    // Directed: trim load and read-back
    // Codes are packed as on the trim pins, comparator k in bits 3k-1 to 3k-3, and are sent
    // comparator 1 first, MSB first. While they go in, scan_out must return the codes held.
    task automatic load_codes(input logic [20:0] codes, input logic [20:0] held);
        trim_load = 1'b1;
        #10;
        for (int k = 1; k <= 7; k++)
            for (int bit_index = 2; bit_index >= 0; bit_index--) begin
                scan_in = codes[3*k - 3 + bit_index];
                expect_value(scan_out, held[3*k - 3 + bit_index],
                             $sformatf("read-back of comparator %0d bit %0d", k, bit_index));
                after_rising();
            end
        trim_load = 1'b0;
        scan_in = 1'b0;
        for (int k = 1; k <= 7; k++)
            expect_value(trim[3*k-1 -: 3], codes[3*k-1 -: 3], $sformatf("trim of comparator %0d", k));
    endtask

    task automatic check_trim();
        logic [20:0] first;
        logic [20:0] second;

        first = {3'd2, 3'd5, 3'd0, 3'd7, 3'd1, 3'd6, 3'd3};
        second = {3'd5, 3'd1, 3'd6, 3'd0, 3'd7, 3'd2, 3'd4};

        load_codes(first, trim);
        load_codes(second, first);
    endtask

    // Directed: reset in the middle of a frame and of a load
    task automatic check_reset_mid_frame();
        therm = 7'b1111111;
        test_mode = 1'b1;
        clocks(7);
        expect_value(frame | scan_out, 1, "inside a frame");
        apply_reset(2);
        test_mode = 1'b0;
        clocks(4);
        expect_value({transparent, frame, scan_out}, 0, "after reset in a frame");
    endtask

    task automatic check_reset_mid_load();
        trim_load = 1'b1;
        repeat (10) begin
            scan_in = ~scan_in;
            after_rising();
        end
        apply_reset(2);
        trim_load = 1'b0;
        clocks(3);
        expect_value(trim, {7{DEFAULT_CODE}}, "trim after reset in a load");
        load_codes({3'd0, 3'd7, 3'd6, 3'd5, 3'd3, 3'd2, 3'd1}, {7{DEFAULT_CODE}});
    endtask

    // Random stimulus
    task automatic random_clock();
        if (random_below(2)) after_rising();
        else after_falling();

        case (random_below(4))
            0, 1: therm = thermometer(random_below(8));
            2:    therm = thermometer(random_below(8)) ^ (7'b1 << random_below(7));
            3:    therm = 7'($random(seed));
        endcase
        if (random_below(16) == 0) test_mode = ~test_mode;
        if (random_below(12) == 0) trim_load = ~trim_load;
        scan_in = random_below(2);
        if (random_below(400) == 0) apply_reset(1 + random_below(3));
    endtask

    initial begin
        if ($value$plusargs("seed=%d", seed)) $display("seed %0d", seed);

        #(PERIOD + PERIOD / 4);
        rst_n = 1'b0;
        #10;
        comparing = 1'b1;
        compare("first reset");
        clocks(3);
        rst_n = 1'b1;
        clocks(4);

        check_latency(0, 7);
        check_latency(5, 2);
        check_bubbles();
        check_frame_slots();
        check_trim();
        check_reset_mid_frame();
        check_reset_mid_load();

        repeat (RANDOM_CLOCKS) random_clock();

        comparing = 1'b0;
        #(PERIOD);

        // a check or a case that did not run is a failure
        if (checks < MIN_CHECKS) fail($sformatf("only %0d checks made", checks));
        if (frames_seen == 0) fail("no test-mode frame seen");
        if (loads_seen == 0) fail("no trim load seen");
        if (resets_in_test_mode < 2) fail("fewer than two resets inside test mode");
        if (resets_in_load < 2) fail("fewer than two resets inside a trim load");

        $display("coverage: %0d frames, %0d load clocks, %0d resets in test mode, %0d in a load",
                 frames_seen, loads_seen, resets_in_test_mode, resets_in_load);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

endmodule
