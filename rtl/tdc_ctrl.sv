// Lock sequencer and read-out of the dead-time TDC, with the reset synchroniser.

`timescale 1ns / 1ps

module tdc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tick,
    input  logic        dir,
    input  logic        strobe,
    input  logic [31:0] q,
    output logic        preset,
    output logic        cp_en,
    output logic        gear64,
    output logic        gear8,
    output logic        gear1,
    output logic        locked,
    output logic        valid,
    output logic [4:0]  code,
    output logic        overflow
);

    // Reset synchroniser
    (* async_reg = "true" *) logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    tdc_sequencer sequencer (
        .clk     (clk),
        .reset_n (reset_n),
        .tick    (tick),
        .dir     (dir),
        .preset  (preset),
        .cp_en   (cp_en),
        .gear64  (gear64),
        .gear8   (gear8),
        .gear1   (gear1),
        .locked  (locked)
    );

    tdc_readout readout (
        .clk      (clk),
        .reset_n  (reset_n),
        .strobe   (strobe),
        .q        (q),
        .locked   (locked),
        .code     (code),
        .overflow (overflow),
        .valid    (valid)
    );

endmodule
