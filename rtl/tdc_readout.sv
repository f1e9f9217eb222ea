// Read-out of the measurement line.
// The arbiter outputs are captured on the rising strobe edge and a toggle flag marks the
// new sample. The clk domain synchronises the flag, counts the ones of the held sample,
// saturates the count at 31 and pulses valid for one cycle. Codes are blanked while the
// loop is not locked.

`timescale 1ns / 1ps

module tdc_readout (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        strobe,
    input  logic [31:0] q,
    input  logic        locked,
    output logic [4:0]  code,
    output logic        overflow,
    output logic        valid
);

    // Strobe domain
    // reset_n is released on clk, so strobe must be idle at release. It is, because
    // conversions start only after lock.
    logic [31:0] sample;
    logic        sample_flag;

    always_ff @(posedge strobe or negedge reset_n) begin
        if (!reset_n) begin
            sample      <= '0;
            sample_flag <= 1'b0;
        end else begin
            sample      <= q;
            sample_flag <= ~sample_flag;
        end
    end

    // Flag synchroniser
    (* async_reg = "true" *) logic [1:0] flag_sync;
    logic flag_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            flag_sync <= '0;
            flag_last <= 1'b0;
        end else begin
            flag_sync <= {flag_sync[0], sample_flag};
            flag_last <= flag_sync[1];
        end
    end

    logic new_sample;
    assign new_sample = flag_sync[1] ^ flag_last;

    // Ones count
    // sample is stable for at least two clk cycles before new_sample, so the path from
    // sample into code and overflow is a multicycle crossing, not a synchronous one.
    logic [5:0] ones;

    always_comb begin
        ones = '0;
        for (int stage = 0; stage < 32; stage++)
            ones = ones + sample[stage];
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code     <= '0;
            overflow <= 1'b0;
            valid    <= 1'b0;
        end else if (!locked) begin
            code     <= '0;
            overflow <= 1'b0;
            valid    <= 1'b0;
        end else begin
            valid <= new_sample;
            if (new_sample) begin
                code     <= ones[5] ? 5'd31 : ones[4:0];
                overflow <= sample[31];
            end
        end
    end

endmodule
