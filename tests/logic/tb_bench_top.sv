// Runs tdc_bench_top in Icarus with an ideal loop and line, to check the driver's sequence.

`timescale 1ps / 1fs

module tb_bench_top;

    localparam real LSB = 62.5;
    real PULSE_WIDTH;
    initial PULSE_WIDTH = top.driver.PULSE_WIDTH;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        tick = 1'b0;
    logic        dir = 1'b0;
    logic        strobe = 1'b0;
    logic [31:0] q = '0;
    wire  [15:0] dout;

    // start and stop come back through the output buffers, 60 ps later. With +lose_fall=N
    // the N-th falling edge of start never reaches the net, as when d_cosim drops an edge.
    logic start_net = 1'b0, stop_net = 1'b0;
    int   lose_fall = 0, start_falls = 0;

    tdc_bench_top top (
        .din  ({clk, rst_n, tick, dir, strobe}),
        .q    (q),
        .fb   ({start_net, stop_net}),
        .dout (dout)
    );

    always @(dout[1]) stop_net <= #60 dout[1];
    always @(dout[2]) begin
        if (!dout[2]) start_falls++;
        if (dout[2] || start_falls != lose_fall)
            start_net <= #60 dout[2];
    end

    wire start = dout[2];
    wire stop  = dout[1];
    wire done  = dout[0];

    // Options
    int  hold_dir  = 0;
    int  offset_ps = 0;
    int  seed      = 3;

    int checks = 0, failures = 0;

    task automatic verify(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL case=bench_top t_ns=%.3f %s", $realtime / 1000.0, what);
        end
    endtask

    // Clock and reset
    always #(1000.0) clk = ~clk;

    initial #(20_321.0) rst_n = 1'b1;

    // Replica: start-first until 120 ns, then a reversal at every decision
    initial begin
        #(777.0);
        forever begin
            #(2500.0);
            if (hold_dir == 0 && $realtime > 120_000.0)
                dir = ~dir;
            #(1500.0) tick = ~tick;
        end
    end

    // Line: q[k] is set when the interval exceeds k + 1 LSB, and strobe rises 2.5 ns after start
    real start_rise = 0.0, stop_rise = 0.0, start_fall = 0.0, stop_fall = 0.0;
    int  conversions = 0;

    // Both pins stay high for the driver's width, a whole number of ns that ends at least
    // STROBE_HOLD after the strobe and lasts PULSE_WIDTH at most.
    real strobe_rise = 0.0;
    always @(posedge strobe) strobe_rise = $realtime;

    task automatic check_width(input string name, input real high);
        verify(high > top.driver.width - 0.001 && high < top.driver.width + 0.001
               && high < PULSE_WIDTH + 0.001 && start_rise + high > strobe_rise + top.driver.STROBE_HOLD - 0.001
               && $floor(high / 1000.0 + 0.5) * 1000.0 - high < 0.001 && high - $floor(high / 1000.0 + 0.5) * 1000.0 < 0.001,
               $sformatf("%s stays high %.3f ns, the driver's width after the strobe", name, high / 1000.0));
    endtask

    always @(posedge stop) stop_rise = $realtime;

    always @(negedge stop) if ($realtime > 0.0) begin
        stop_fall = $realtime;
        // a short pulse is the driver bringing a stuck net low, not a conversion
        if (stop_fall - stop_rise > 1000.0)
            check_width("stop", stop_fall - stop_rise);
    end

    always @(negedge start) if ($realtime > 0.0) begin
        start_fall = $realtime;
        if (start_fall - start_rise > 1000.0)
            check_width("start", start_fall - start_rise);
    end

    always @(posedge start) begin
        real interval;

        start_rise = $realtime;
        conversions++;
        #(2500.0);
        interval = stop === 1'b1 ? stop_rise - start_rise : 1.0e6;
        for (int stage = 0; stage < 32; stage++)
            q[stage] = interval - offset_ps > (stage + 1) * LSB;
        $display("line index=%0d x_ps=%.3f start_ns=%.4f", conversions, interval,
                 start_rise / 1000.0);
        strobe = 1'b1;
        #(1000.0) q = $random(seed);
        #(2000.0) strobe = 1'b0;
    end

    initial begin
        if ($value$plusargs("hold_dir=%d", hold_dir)) ;
        if ($value$plusargs("offset_ps=%d", offset_ps)) ;
        if ($value$plusargs("lose_fall=%d", lose_fall)) ;
        $display("case name=bench_top hold_dir=%0d offset_ps=%0d", hold_dir, offset_ps);

        fork
            wait (done === 1'b1);
            #(3_000_000.0);
        join_any
        disable fork;
        verify(done === 1'b1, "done within 3 us");
        #(5000.0);
        $display("RESULT bench=tb_bench_top checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
