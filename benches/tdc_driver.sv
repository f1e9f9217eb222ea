// Conversion driver for the transient benches, not for synthesis.
// Once the loop locks it idles, converts the zero interval, bisects the first code edge,
// reads eight intervals and one beyond the line, and raises done. Every event is printed
// as one line, so the run log can be read back by a script.

`timescale 1ps / 1fs

module tdc_driver (
    input  logic       rst_n,
    input  logic       preset,
    input  logic       locked,
    input  logic       valid,
    input  logic [4:0] code,
    input  logic       overflow,
    input  logic       start_fb,
    input  logic       stop_fb,
    input  logic       strobe,
    output logic       start,
    output logic       stop,
    output logic       done
);

    // All times in ps
    // Start and stop fall on the first GRID step at least STROBE_HOLD after the measurement
    // strobe, so the pulse covers the resolving time (33 t1 plus the strobe delay, about
    // 6.9 ns at ss_hot on the drawn line) at every corner, and never lasts over PULSE_WIDTH.
    // A whole number of GRID steps keeps the falling edges at the phase of the rising ones.
    localparam real PULSE_WIDTH    = 8_000.0;
    localparam real STROBE_HOLD    = 500.0;
    // Both lines must be low at every stage between conversions, and a stage sees the falling
    // start edge up to 31 LSB (1.94 ns) after the falling stop edge.
    localparam real LOW_TIME       = 3_000.0;
    // valid moves by a few ps against clk, which must not cost a whole GRID step
    localparam real GRID_SLACK     = 50.0;
    // The clk input changes every 1 ns, and a driver edge placed a few ps before such an input
    // event was lost in d_cosim. Every conversion therefore starts a whole number of GRID steps
    // plus 500 ps after locked or valid rose, which keeps its start edges 500 ps and the stop
    // edges of every planned interval at least 114 ps off that grid.
    localparam real VALID_TO_START = 500.0;
    localparam real GRID           = 1_000.0;
    localparam real LOCK_WAIT      = 500.0;
    // three replica decisions, each with its pump pulse
    localparam real IDLE_TIME      = 12_000.0;
    localparam real LOCK_TIMEOUT   = 800_000.0;
    localparam real VALID_TIMEOUT  = 40_000.0;
    localparam real POLL_STEP      = 100.0;
    // The first code edge is expected at 1 LSB within the 0.5 LSB offset budget, so the
    // bracket starts at the zero interval and 2 LSB and widens by 2 LSB when it misses.
    localparam real EDGE_HIGH      = 125.0;
    localparam real EDGE_WIDEN     = 125.0;
    localparam int  EDGE_WIDENINGS = 3;
    localparam real EDGE_WIDTH     = 2.0;
    localparam real BEYOND         = 2_300.0;
    localparam int  INTERVAL_COUNT = 8;
    localparam real EDGE_SLACK     = 300.0;
    localparam real INTERVAL_SLACK = 20.0;
    localparam real FEEDBACK_WAIT  = 500.0;
    localparam real READOUT_TIME   = 8_000.0;
    localparam int  TRIES          = 3;

    function automatic real interval(input int index);
        case (index)
            0:       return 100.0;
            1:       return 357.0;
            2:       return 614.0;
            3:       return 871.0;
            4:       return 1129.0;
            5:       return 1386.0;
            6:       return 1643.0;
            default: return 1900.0;
        endcase
    endfunction

    function automatic real now_ns();
        return $realtime / 1000.0;
    endfunction

    // Event lines
    logic was_locked = 1'b0;
    real  lock_time  = 0.0;
    real  grid_time  = 0.0;

    always @(negedge preset)
        $display("tdc_event release t_ns=%.4f", now_ns());

    always @(locked) begin
        if (locked === 1'b1) begin
            lock_time = $realtime;
            grid_time = $realtime;
            $display("tdc_event locked t_ns=%.4f", now_ns());
        end else if (was_locked) begin
            $display("tdc_event unlock t_ns=%.4f", now_ns());
        end
        was_locked = locked === 1'b1;
    end

    // Valid capture
    // code and overflow change on the same clock edge as valid, so they are read 1 ps
    // later to stay clear of the event ordering inside that time step.
    int          valid_count = 0;
    real         valid_time  = 0.0;
    logic [4:0]  valid_code;
    logic        valid_overflow;

    always @(posedge valid) begin
        valid_time = $realtime;
        grid_time  = $realtime;
        #1;
        valid_code     = code;
        valid_overflow = overflow;
        valid_count++;
    end

    // Edges seen back at the buffered start and stop nets
    // d_cosim cannot step back when ngspice rejects a time step, and an output edge was lost
    // that way once. Each conversion is therefore checked against the edges that really
    // reached the nets, and repeated if one is missing or misplaced.
    real start_rise_seen = -1.0, start_fall_seen = -1.0, stop_rise_seen = -1.0, stop_fall_seen = -1.0;

    always @(posedge start_fb) start_rise_seen = $realtime;
    always @(negedge start_fb) start_fall_seen = $realtime;
    always @(posedge stop_fb)  stop_rise_seen  = $realtime;
    always @(negedge stop_fb)  stop_fall_seen  = $realtime;

    real strobe_seen = -1.0;
    always @(posedge strobe) strobe_seen = $realtime;

    function automatic bit near(input real seen, input real wanted);
        return seen >= wanted && seen <= wanted + EDGE_SLACK;
    endfunction

    // One conversion
    real last_fall    = -1.0e9;
    real placed_start = 0.0;
    real width        = PULSE_WIDTH;
    bit  failed     = 1'b0;

    task automatic convert(input string kind, input real x, output int result,
                           output bit beyond);
        bit placed;

        for (int attempt = 1; attempt <= TRIES; attempt++) begin
            convert_once(kind, x, result, beyond, placed);
            if (failed || placed)
                return;
            $display("tdc_retry kind=%s x_ps=%.3f attempt=%0d start_rise_ps=%.3f stop_rise_ps=%.3f start_fall_ps=%.3f stop_fall_ps=%.3f",
                     kind, x, attempt, start_rise_seen - placed_start, stop_rise_seen - placed_start - x,
                     start_fall_seen - placed_start - width, stop_fall_seen - placed_start - x - width);
            release_lines();
        end
        $display("tdc_error misplaced_edges kind=%s x_ps=%.3f", kind, x);
        failed = 1'b1;
    endtask

    // Bring both nets low again after a lost edge, then let the lines clear. The short pulse
    // can make a conversion of its own, so its valid is let pass before the repeat.
    task automatic release_lines();
        if (start_fb !== 1'b0) begin
            start = 1'b1;
            #(POLL_STEP) start = 1'b0;
        end
        if (stop_fb !== 1'b0) begin
            stop = 1'b1;
            #(POLL_STEP) stop = 1'b0;
        end
        #(PULSE_WIDTH + READOUT_TIME);
        last_fall = $realtime;
    endtask

    task automatic convert_once(input string kind, input real x, output int result,
                                output bit beyond, output bit placed);
        real t_start, t_stop, deadline, earliest;
        int  count_before;

        earliest = valid_time + VALID_TO_START;
        if (earliest < last_fall + LOW_TIME)
            earliest = last_fall + LOW_TIME;
        if (earliest < $realtime)
            earliest = $realtime;
        t_start = grid_time + VALID_TO_START
                  + $ceil((earliest - grid_time - VALID_TO_START - GRID_SLACK) / GRID) * GRID;
        if (x < 0.0)
            t_start = t_start - x;
        count_before = valid_count;

        // Rising edges
        if (x >= 0.0) begin
            #(t_start - $realtime) start = 1'b1;
            #(x) stop = 1'b1;
        end else begin
            #(t_start + x - $realtime) stop = 1'b1;
            #(-x) start = 1'b1;
        end
        t_stop = t_start + x;
        placed_start = t_start;

        // Falling edges after the strobe
        while (strobe_seen <= t_start && $realtime < t_start + PULSE_WIDTH - STROBE_HOLD)
            #(POLL_STEP);
        width = PULSE_WIDTH;
        if (strobe_seen > t_start)
            width = $ceil((strobe_seen + STROBE_HOLD - t_start) / GRID - 1.0e-6) * GRID;
        if (width > PULSE_WIDTH)
            width = PULSE_WIDTH;
        if (x >= 0.0) begin
            #(t_start + width - $realtime) start = 1'b0;
            #(x) stop = 1'b0;
        end else begin
            #(t_stop + width - $realtime) stop = 1'b0;
            #(-x) start = 1'b0;
        end
        last_fall = (x > 0.0 ? t_stop : t_start) + width;

        // The buffered edges come back a few tens of ps later.
        #(FEEDBACK_WAIT);
        placed = near(start_rise_seen, t_start) && near(stop_rise_seen, t_stop)
                 && near(start_fall_seen, t_start + width) && near(stop_fall_seen, t_stop + width)
                 && (stop_rise_seen - start_rise_seen - x) < INTERVAL_SLACK
                 && (stop_rise_seen - start_rise_seen - x) > -INTERVAL_SLACK;

        // fork with join_any and disable fork trips an assertion in vvp inside an
        // automatic task, so the time-outs poll instead.
        deadline = $realtime + VALID_TIMEOUT;
        while (valid_count == count_before && $realtime < deadline)
            #(POLL_STEP);

        if (!placed) begin
            result = -1;
            beyond = 1'b0;
        end else if (valid_count == count_before) begin
            $display("tdc_error no_valid kind=%s x_ps=%.3f t_start_ns=%.4f", kind, x,
                     t_start / 1000.0);
            failed = 1'b1;
            result = -1;
            beyond = 1'b0;
        end else begin
            result = valid_code;
            beyond = valid_overflow;
            $display("tdc_conv kind=%s x_ps=%.3f code=%0d overflow=%0d t_start_ns=%.4f t_valid_ns=%.4f width_ns=%.1f",
                     kind, x, result, beyond, t_start / 1000.0, valid_time / 1000.0, width / 1000.0);
        end
    endtask

    task automatic finish_run();
        done = 1'b1;
        $display("tdc_event done t_ns=%.4f", now_ns());
    endtask

    task automatic run_sequence();
        int  result;
        bit  beyond;
        int  low_code, high_code, widenings;
        real low, high, middle, deadline;

        wait (rst_n === 1'b1);
        deadline = $realtime + LOCK_TIMEOUT;
        while (locked !== 1'b1 && $realtime < deadline)
            #(POLL_STEP);
        if (locked !== 1'b1) begin
            $display("tdc_error no_lock t_ns=%.4f", now_ns());
            return;
        end
        #(lock_time + LOCK_WAIT - $realtime);

        // Idle, locked and before any conversion, for the idle power
        $display("tdc_event idle from_ns=%.4f to_ns=%.4f", now_ns(),
                 ($realtime + IDLE_TIME) / 1000.0);
        #(IDLE_TIME);

        // Zero interval, the low end of the bracket
        convert("zero", 0.0, low_code, beyond);
        if (failed)
            return;
        low = 0.0;

        // Bracket of the first code edge
        high = EDGE_HIGH;
        convert("bisect", high, high_code, beyond);
        if (failed)
            return;
        widenings = 0;
        while (widenings < EDGE_WIDENINGS && (low_code != 0 || high_code < 1)) begin
            if (low_code != 0) begin
                high = low;
                high_code = low_code;
                low = low - EDGE_WIDEN;
                convert("bisect", low, low_code, beyond);
            end else begin
                low = high;
                low_code = high_code;
                high = high + EDGE_WIDEN;
                convert("bisect", high, high_code, beyond);
            end
            if (failed)
                return;
            widenings++;
        end

        // Bisection
        if (low_code != 0 || high_code < 1) begin
            $display("tdc_error edge_outside low_ps=%.3f low_code=%0d high_ps=%.3f high_code=%0d",
                     low, low_code, high, high_code);
        end else begin
            while (high - low > EDGE_WIDTH) begin
                // Each delay is rounded to the 1 fs precision on its own, so a midpoint with a
                // half fs could stretch a pulse by 1 fs. Midpoints stay on the fs grid.
                middle = $floor((low + high) * 500.0 + 0.5) / 1000.0;
                convert("bisect", middle, result, beyond);
                if (failed)
                    return;
                if (result >= 1)
                    high = middle;
                else
                    low = middle;
            end
            $display("tdc_edge low_ps=%.3f high_ps=%.3f x_ps=%.3f", low, high,
                     (low + high) / 2.0);
        end

        // Intervals
        for (int index = 0; index < INTERVAL_COUNT; index++) begin
            convert("interval", interval(index), result, beyond);
            if (failed)
                return;
        end

        // Beyond the line
        convert("beyond", BEYOND, result, beyond);
        if (failed)
            return;
        if (!beyond)
            $display("tdc_error no_overflow x_ps=%.3f code=%0d", BEYOND, result);
    endtask

    initial begin
        start = 1'b0;
        stop  = 1'b0;
        done  = 1'b0;
        run_sequence();
        finish_run();
    end

endmodule
