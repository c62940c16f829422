`timescale 1ps / 1ps

// Wrapper for ngspice d_cosim; the first node of each SPICE vector is the leftmost bit here
module lestrel_cosim (
    input  logic [11:0] d_in,
    output logic [26:0] d_out
);

    logic        clk;
    logic        rst_n;
    logic        test_mode;
    logic        trim_load;
    logic        scan_in;
    logic [6:0]  therm;
    logic [2:0]  code;
    logic        scan_out;
    logic        frame;
    logic        transparent;
    logic [20:0] trim;

    assign {clk, rst_n, test_mode, trim_load, scan_in, therm} = d_in;

    lestrel_backend backend (
        .clk         (clk),
        .rst_n       (rst_n),
        .test_mode   (test_mode),
        .trim_load   (trim_load),
        .scan_in     (scan_in),
        .therm       (therm),
        .code        (code),
        .scan_out    (scan_out),
        .frame       (frame),
        .transparent (transparent),
        .trim        (trim)
    );

    assign d_out = {code, scan_out, frame, transparent, trim};

endmodule
