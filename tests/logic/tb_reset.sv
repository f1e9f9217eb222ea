// Reset test of tdc_ctrl: no output may be unknown once rst_n has been low.

`timescale 1ps / 1fs

module tb_reset;

    localparam real PERIOD = 2000.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        tick;
    logic        dir;
    logic        strobe;
    logic [31:0] q;
    logic        preset, cp_en, gear64, gear8, gear1, locked, valid, overflow;
    logic [4:0]  code;

    tdc_ctrl dut (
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

    bit clk_enable = 1'b0;
    always #(PERIOD / 2) if (clk_enable) clk = ~clk;

    int checks = 0, failures = 0, unknown_outputs = 0;
    int seed = 7;

    function automatic logic [15:0] outputs();
        return {preset, cp_en, gear64, gear8, gear1, locked, valid, code, overflow};
    endfunction

    // Unknown outputs are counted once per check, bit by bit
    task automatic check_known(input string where);
        logic [15:0] value;
        int          unknown;

        value = outputs();
        unknown = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                unknown++;
        checks++;
        if (unknown != 0) begin
            failures++;
            unknown_outputs += unknown;
            $display("FAIL case=reset t_ns=%.3f %0d unknown outputs %b %s", $realtime / 1000.0,
                     unknown, value, where);
        end
    endtask

    task automatic check_reset_values(input string where);
        checks++;
        if (outputs() !== {1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 5'd0, 1'b0}) begin
            failures++;
            $display("FAIL case=reset t_ns=%.3f reset values %b %s", $realtime / 1000.0,
                     outputs(), where);
        end
    endtask

    // Random legal activity: decisions every 4 ns and strobes every 20 ns
    bit activity = 1'b0;

    always begin
        #(4000.0);
        if (activity) begin
            dir = $random(seed);
            #(1500.0) tick = ~tick;
        end
    end

    always begin
        #(20_000.0 + 37.0);
        if (activity) begin
            q = $random(seed);
            #(300.0) strobe = 1'b1;
            #(3000.0) strobe = 1'b0;
        end
    end

    always @(negedge clk) if (rst_n === 1'b1) check_known("while running");

    initial begin
        $display("case name=reset_unknown_inputs");

        // Reset with every input unknown and no clock
        tick   = 1'bx;
        dir    = 1'bx;
        strobe = 1'bx;
        q      = 'x;
        #(100.0) rst_n = 1'b0;
        #(1.0);
        check_known("reset without clock");
        check_reset_values("reset without clock");

        // Clock running, inputs still unknown
        clk_enable = 1'b1;
        repeat (10) @(negedge clk);
        check_known("reset with clock");
        check_reset_values("reset with clock");

        // Release and run
        tick   = 1'b0;
        dir    = 1'b0;
        strobe = 1'b0;
        q      = '0;
        #(333.0) rst_n = 1'b1;
        activity = 1'b1;
        #(4_000_000.0);

        // Reset again mid-cycle
        $display("case name=reset_while_running");
        @(posedge clk);
        #(613.0) rst_n = 1'b0;
        #(1.0);
        check_known("second reset");
        check_reset_values("second reset");
        #(7_777.0) rst_n = 1'b1;
        #(2_000_000.0);

        $display("RESULT bench=tb_reset checks=%0d failures=%0d unknown_outputs=%0d", checks,
                 failures, unknown_outputs);
        $finish;
    end

endmodule
