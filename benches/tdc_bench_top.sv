// d_cosim top of the transient benches: tdc_ctrl and the conversion driver.
// d_cosim maps its first list entry to the most significant bit of the first port.

`timescale 1ps / 1fs

module tdc_bench_top (
    input  wire [4:0]  din,
    input  wire [1:0]  fb,
    input  wire [31:0] q,
    output wire [15:0] dout
);

    wire clk    = din[4];
    wire rst_n  = din[3];
    wire tick   = din[2];
    wire dir    = din[1];
    wire strobe = din[0];

    wire       preset, cp_en, gear64, gear8, gear1, locked, valid, overflow;
    wire [4:0] code;
    wire       start, stop, done;

    tdc_ctrl ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .tick     (tick),
        .dir      (dir),
        .strobe   (strobe),
        .q        (q),
        .preset   (preset),
        .cp_en    (cp_en),
        .gear64   (gear64),
        .gear8    (gear8),
        .gear1    (gear1),
        .locked   (locked),
        .valid    (valid),
        .code     (code),
        .overflow (overflow)
    );

    tdc_driver driver (
        .rst_n    (rst_n),
        .preset   (preset),
        .locked   (locked),
        .valid    (valid),
        .code     (code),
        .overflow (overflow),
        .start_fb (fb[1]),
        .stop_fb  (fb[0]),
        .strobe   (strobe),
        .start    (start),
        .stop     (stop),
        .done     (done)
    );

    assign dout = {preset, cp_en, gear64, gear8, gear1, locked, valid, code, overflow,
                   start, stop, done};

endmodule
