// Self-checking testbench of tdc_ctrl: lock sequence, loss of lock, stopped tick and read-out.

`timescale 1ps / 1fs

module tb_tdc_ctrl;

    // Times in ps. Rising clk edges fall at HALF_PERIOD + k PERIOD.
    localparam real PERIOD      = 2000.0;
    localparam real HALF_PERIOD = 1000.0;
    localparam real DECISION    = 4000.0;
    localparam real DIR_LEAD    = 1500.0;
    localparam real RESPONSE    = 4000.0;

    // PRESET length in cycles, from the sequencer
    int preset_cycles;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        tick = 1'b0;
    logic        dir = 1'b0;
    logic        strobe = 1'b0;
    logic [31:0] q = '0;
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

    // Options
    int  phase_ps  = 500;
    int  jitter_ps = 0;
    int  seed      = 1;
    real phase, jitter;

    // Clock
    bit clk_enable = 1'b1;
    always #(HALF_PERIOD) if (clk_enable) clk = ~clk;

    // Checks
    int    checks = 0;
    int    failures = 0;
    string case_name = "start";

    task automatic verify(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL case=%s t_ns=%.3f %s", case_name, $realtime / 1000.0, what);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        $display("case name=%s phase_ps=%0d jitter_ps=%0d", name, phase_ps, jitter_ps);
    endtask

    // Clock grid
    function automatic real edge_at_or_after(input real time_ps);
        return HALF_PERIOD + $ceil((time_ps - HALF_PERIOD) / PERIOD) * PERIOD;
    endfunction

    function automatic real edge_after(input real time_ps);
        return HALF_PERIOD + ($floor((time_ps - HALF_PERIOD) / PERIOD) + 1.0) * PERIOD;
    endfunction

    function automatic bit on_edge(input real time_ps);
        return edge_at_or_after(time_ps) - time_ps < 0.001;
    endfunction

    // An input that changes exactly on a clk edge may be taken at that edge or the next.
    task automatic expect_response(input real actual, input real input_time,
                                   input string what);
        real nominal;
        bit  hit;

        nominal = edge_at_or_after(input_time) + RESPONSE;
        hit = actual > nominal - 0.5 && actual < nominal + 0.5;
        if (on_edge(input_time))
            hit = hit || (actual > nominal + PERIOD - 0.5 && actual < nominal + PERIOD + 0.5);
        verify(hit, $sformatf("%s at %.3f ns, expected %.3f ns", what, actual / 1000.0,
                              nominal / 1000.0));
    endtask

    // Event times
    real preset_rise = 0.0, preset_fall = 0.0, locked_rise = 0.0, locked_fall = 0.0;
    real gear8_rise = 0.0, gear1_rise = 0.0, valid_rise = 0.0;
    real reset_rise = 0.0;
    int  valid_count = 0, locked_rises = 0, locked_falls = 0, restarts = 0;
    bit  restart_pending = 1'b0;

    always @(posedge gear8) gear8_rise = $realtime;
    always @(posedge gear1) gear1_rise = $realtime;

    always @(posedge locked) begin
        locked_rise = $realtime;
        locked_rises++;
    end

    always @(negedge locked) if ($realtime > 0.0) begin
        locked_fall = $realtime;
        locked_falls++;
    end

    always @(negedge rst_n) restart_pending = 1'b0;
    always @(posedge rst_n) reset_rise = $realtime;

    always @(posedge preset) begin
        preset_rise = $realtime;
        restart_pending = rst_n === 1'b1;
        if (restart_pending)
            restarts++;
    end

    // PRESET length
    always @(negedge preset) begin
        preset_fall = $realtime;
        if (restart_pending)
            verify(preset_fall - preset_rise > preset_cycles * PERIOD - 0.5
                   && preset_fall - preset_rise < preset_cycles * PERIOD + 0.5,
                   $sformatf("PRESET lasted %.3f ns", (preset_fall - preset_rise) / 1000.0));
        else
            verify(preset_fall > edge_after(reset_rise) + (preset_cycles + 1) * PERIOD - 0.5
                   && preset_fall < edge_after(reset_rise) + (preset_cycles + 1) * PERIOD + 0.5,
                   $sformatf("PRESET ends %0d cycles after the synchronised release, rst_n rose at %.3f ns",
                             preset_cycles, reset_rise / 1000.0));
    end

    // valid width
    always @(posedge valid) begin
        valid_rise = $realtime;
        valid_count++;
    end

    always @(negedge valid) if (valid_count > 0)
        verify($realtime - valid_rise > PERIOD - 0.5 && $realtime - valid_rise < PERIOD + 0.5,
               "valid lasts one clk period");

    // Output invariants
    logic locked_before = 1'b0;

    always @(negedge clk) begin
        verify(^{preset, cp_en, gear64, gear8, gear1, locked, valid, code, overflow} !== 1'bx,
               "no unknown output");
        verify({1'b0, gear64} + {1'b0, gear8} + {1'b0, gear1} == 2'd1, "one gear at a time");
        verify(cp_en == !preset, "cp_en is off exactly in PRESET");
        verify(!preset || gear64, "gear 64 in PRESET");
        verify(!locked || gear1, "gear 1 when locked");
        verify(locked || locked_before || (!valid && code == 0 && !overflow),
               "codes blanked while not locked");
        locked_before = locked;
    end

    // Decision source
    // Tick edges sit on a grid at phase after the rising clk edges, one decision every two
    // periods, and dir moves DIR_LEAD ahead of each tick edge.
    real next_slot = 0.0;
    real tick_times[$];

    task automatic decide(input bit value);
        real slot, offset;

        slot = edge_at_or_after($realtime + DIR_LEAD + jitter + 1.0 - phase) + phase;
        if (slot < next_slot)
            slot = next_slot;
        offset = jitter == 0.0 ? 0.0 : jitter * (($random(seed) % 1001) / 1000.0);

        #(slot + offset - DIR_LEAD - $realtime) dir = value;
        #(DIR_LEAD) tick = ~tick;
        tick_times.push_back($realtime);
        next_slot = slot + DECISION;
    endtask

    task automatic decisions(input string pattern);
        tick_times.delete();
        for (int index = 0; index < pattern.len(); index++)
            decide(pattern[index] == "1");
    endtask

    function automatic string repeat_pattern(input string unit, input int count);
        string result = "";
        for (int index = 0; index < count; index++)
            result = {result, unit};
        return result;
    endfunction

    // Tick edge of decision number (1-based) in the last pattern
    function automatic real tick_time(input int number);
        return tick_times[number - 1];
    endfunction

    task automatic settle();
        #(4 * DECISION);
    endtask

    // Strobes
    function automatic logic [5:0] ones(input logic [31:0] value);
        ones = '0;
        for (int stage = 0; stage < 32; stage++)
            ones = ones + value[stage];
    endfunction

    function automatic logic [4:0] expected_code(input logic [31:0] value);
        logic [5:0] count;

        count = ones(value);
        return count > 31 ? 5'd31 : count[4:0];
    endfunction

    real strobe_time = 0.0;

    // q settles before the strobe and is held only 1 ns after it
    task automatic fire(input logic [31:0] value, input real strobe_phase);
        real at;

        at = edge_at_or_after($realtime + 500.0) + strobe_phase;
        #(at - 300.0 - $realtime) q = value;
        #(300.0) strobe = 1'b1;
        strobe_time = $realtime;
        #(1000.0) q = $random(seed);
        #(2000.0) strobe = 1'b0;
    endtask

    task automatic convert_and_check(input logic [31:0] value, input real strobe_phase);
        int count_before;

        count_before = valid_count;
        fire(value, strobe_phase);
        #(5 * PERIOD);
        verify(valid_count == count_before + 1, $sformatf("one valid for one strobe, got %0d",
                                                    valid_count - count_before));
        expect_response(valid_rise, strobe_time, "valid");
        verify(code == expected_code(value), $sformatf("code %0d for q %h, expected %0d",
                                                       code, value, expected_code(value)));
        verify(overflow == value[31], $sformatf("overflow %0d for q %h", overflow, value));
    endtask

    task automatic expect_blanked(input string where);
        int count_before;

        count_before = valid_count;
        fire('1, 700.0);
        #(5 * PERIOD);
        verify(valid_count == count_before && code == 0 && !overflow,
               {"no code delivered in ", where});
    endtask

    // Sequencer limits
    int settle_decisions, track_timeout, locked_timeout, acquire_timeout, loop_delay, lock_reversals;

    // Lock from release
    // Reversals: 9 (gear 8), track_entry() (TRACK) and the four of "01101" after it (LOCKED at
    // lock_decision(), the one that completes the sequencer's LOCK_REVERSALS). Each window of
    // ignored decisions after a gear change holds changes of dir that would be reversals if
    // they counted.
    function automatic string acquisition();
        return {repeat_pattern("0", 8), "1", "01", repeat_pattern("0", settle_decisions - 2), "0", "1",
                "0", repeat_pattern("1", settle_decisions - 1), "1", "01101"};
    endfunction

    function automatic int track_entry();
        return 9 + settle_decisions + 2;
    endfunction

    // The reversals of "01101" fall on its 2nd, 3rd, 5th and 6th decision after the
    // ignored ones, which follow the "1" that enters them.
    function automatic int lock_decision();
        int offsets[4] = '{2, 3, 5, 6};
        return track_entry() + settle_decisions + offsets[lock_reversals - 1];
    endfunction

    function automatic string nth(input int number);
        if (number % 100 >= 11 && number % 100 <= 13)
            return $sformatf("%0dth", number);
        case (number % 10)
            1: return $sformatf("%0dst", number);
            2: return $sformatf("%0dnd", number);
            3: return $sformatf("%0drd", number);
            default: return $sformatf("%0dth", number);
        endcase
    endfunction

    task automatic acquire_lock();
        wait (preset === 1'b0);
        decisions(acquisition());
        settle();
    endtask

    // Bang-bang plant with the loop delay
    // The plant runs with delays up to the sequencer's LOOP_DELAY plus two and must lock from
    // every start. ACQUIRE's 60 decisions are the first limit to bind beyond that. d counts
    // gear-1 steps from lock. A pump step made at one decision is first seen
    // delay decisions later, the gear is the one the sequencer drives at the decision, and
    // PRESET puts d back at its start.
    real PLANT_STARTS[8] = '{-1500.5, -700.25, -200.75, -711.0, -722.5, -733.75, -745.0, -756.25};
    localparam int  PLANT_DECISIONS = 300;

    task automatic run_plant(input real start_steps, input int delay, input int count);
        real d;
        real history[$];
        bit  value;

        d = start_steps;
        history.delete();
        history.push_back(d);
        tick_times.delete();
        for (int number = 0; number < count; number++) begin
            value = history[number - delay + 1 < 0 ? 0 : number - delay + 1] > 0.0;
            decide(value);
            if (preset)
                d = start_steps;
            else if (cp_en)
                d += (value ? -1.0 : 1.0) * (gear64 ? 64.0 : gear8 ? 8.0 : 1.0);
            history.push_back(d);
        end
    endtask

    task automatic wait_release();
        wait (preset === 1'b0);
        #(PERIOD);
    endtask

    // Cases
    initial begin
        logic [31:0] value;

        if ($value$plusargs("phase_ps=%d", phase_ps)) ;
        if ($value$plusargs("jitter_ps=%d", jitter_ps)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        phase  = phase_ps;
        jitter = jitter_ps;
        settle_decisions = dut.sequencer.SETTLE_DECISIONS;
        track_timeout    = dut.sequencer.TRACK_TIMEOUT;
        locked_timeout   = dut.sequencer.LOCKED_TIMEOUT;
        acquire_timeout  = dut.sequencer.ACQUIRE_TIMEOUT;
        loop_delay       = dut.sequencer.LOOP_DELAY;
        lock_reversals   = dut.sequencer.LOCK_REVERSALS;
        preset_cycles    = dut.sequencer.PRESET_CYCLES;

        begin_case("reset");
        rst_n = 1'b0;
        #(2300.0);
        verify(preset === 1'b1 && cp_en === 1'b0 && gear64 === 1'b1 && gear8 === 1'b0
               && gear1 === 1'b0 && locked === 1'b0 && valid === 1'b0 && code === 5'd0
               && overflow === 1'b0, "reset values");
        #(20321.0 - $realtime) rst_n = 1'b1;
        wait_release();
        verify(cp_en && gear64 && !locked, "ACQUIRE in gear 64 after release");

        begin_case("normal_acquisition");
        decisions(acquisition());
        settle();
        expect_response(gear8_rise, tick_time(9), "gear 8 at the first reversal");
        expect_response(gear1_rise, tick_time(track_entry()), "gear 1 at the second reversal");
        expect_response(locked_rise, tick_time(lock_decision()),
                        {"locked at the ", nth(lock_reversals), " reversal in gear 1"});
        verify(locked && gear1 && locked_rises == 1 && restarts == 0,
               "locked once, no restart");

        begin_case("dither_keeps_lock");
        decisions({repeat_pattern("01", 20), repeat_pattern("0011", 10)});
        settle();
        verify(locked && locked_falls == 0, "dither keeps lock");

        begin_case("single_false_decision_locked");
        decisions({"00001", "1", "11110", "0000"});
        settle();
        verify(locked && locked_falls == 0, "a false decision keeps lock");

        begin_case("readout_codes");
        for (int ones_count = 0; ones_count <= 32; ones_count++) begin
            value = ones_count == 32 ? '1 : (32'd1 << ones_count) - 1;
            convert_and_check(value, (ones_count * 173) % 2000);
        end
        convert_and_check(32'h8000_0000, 1.0);
        convert_and_check(32'h7fff_ffff, 1999.0);
        convert_and_check('1, 0.0);
        for (int trial = 0; trial < 40; trial++)
            convert_and_check($random(seed), (trial * 457 + 3) % 2000);

        begin_case("readout_with_decisions");
        fork
            decisions(repeat_pattern("01", 30));
            for (int trial = 0; trial < 10; trial++)
                convert_and_check($random(seed), (trial * 311 + 999) % 2000);
        join
        verify(locked, "still locked");

        begin_case("no_clock_no_valid");
        #(edge_at_or_after($realtime) + 100.0 - $realtime);
        clk_enable = 1'b0;
        begin
            int count_before;

            count_before = valid_count;
            fire(32'h0000_00ff, 500.0);
            #(100_000.0);
            verify(valid_count == count_before, "no valid without clk");
            #(edge_at_or_after($realtime) + 500.0 - $realtime);
            clk_enable = 1'b1;
            #(6 * PERIOD);
            verify(valid_count == count_before + 1 && code == 8, "the held code follows the clock");
        end

        begin_case("stopped_tick_locked");
        decisions({"0", "1", "0", "1", repeat_pattern("1", 10)});
        #(2_000_000.0);
        verify(locked && gear1 && locked_falls == 0, "a stopped tick changes nothing");
        convert_and_check(32'h0000_0fff, 1200.0);
        decisions(repeat_pattern("1", locked_timeout - 11));
        settle();
        verify(locked, $sformatf("%0d decisions without a reversal keep lock", locked_timeout - 1));

        begin_case("loss_of_lock");
        decisions("1");
        settle();
        expect_response(locked_fall, tick_time(1),
                        {"locked falls at the ", nth(locked_timeout), " decision without a reversal"});
        expect_response(preset_rise, tick_time(1), "PRESET at loss of lock");
        #(2 * PERIOD);
        verify(code == 0 && !overflow, "code cleared at loss of lock");
        expect_blanked("PRESET");

        begin_case("restart_and_relock");
        wait_release();
        verify(gear64 && cp_en, "ACQUIRE after the restart");
        decisions(acquisition());
        settle();
        expect_response(locked_rise, tick_time(lock_decision()), "locked again after the restart");

        begin_case("loss_of_lock_streaming");
        decisions({"0", repeat_pattern("0", locked_timeout)});
        settle();
        expect_response(locked_fall, tick_time(locked_timeout + 1),
                        {"locked falls at the ", nth(locked_timeout), " decision without a reversal"});

        begin_case("acquire_timeout");
        wait_release();
        decisions("000");
        #(2_000_000.0);
        verify(cp_en && gear64 && restarts == 2, "a stopped tick in ACQUIRE changes nothing");
        expect_blanked("ACQUIRE");
        decisions(repeat_pattern("0", 56));
        settle();
        verify(cp_en && gear64, "59 decisions without a reversal keep ACQUIRE");
        decisions("0");
        settle();
        expect_response(preset_rise, tick_time(1), "PRESET at the 60th decision without a reversal");

        begin_case("acquire_timeout_gear8");
        wait_release();
        decisions({"0000", "1", repeat_pattern("0", 60)});
        settle();
        expect_response(gear8_rise, tick_time(5), "gear 8 at the first reversal");
        expect_response(preset_rise, tick_time(65), "PRESET at the 60th decision without a reversal in gear 8");

        begin_case("false_decision_acquire");
        wait_release();
        decisions({"0000", "1", repeat_pattern("0", settle_decisions), "1",
                   repeat_pattern("1", track_timeout - 1)});
        settle();
        expect_response(gear1_rise, tick_time(6 + settle_decisions), "a false decision in gear 8 enters TRACK");
        verify(gear1 && cp_en && !locked,
               $sformatf("%0d decisions without a reversal keep TRACK", track_timeout - 1));
        decisions("1");
        settle();
        expect_response(preset_rise, tick_time(1),
                        {"PRESET at the ", nth(track_timeout), " decision without a reversal in TRACK"});
        verify(locked_rises == 2, "no lock after the false decision");

        begin_case("false_decision_track");
        wait_release();
        decisions({"0000", "1", repeat_pattern("0", settle_decisions), "1",
                   repeat_pattern("1", settle_decisions), "1111", "0", "1", repeat_pattern("1", track_timeout)});
        settle();
        expect_response(preset_rise, tick_time(12 + 2 * settle_decisions + track_timeout),
                        {"PRESET at the ", nth(track_timeout), " decision after the false one"});
        verify(locked_rises == 2, "two reversals do not lock");

        begin_case("stopped_tick_track");
        wait_release();
        decisions({"0000", "1", repeat_pattern("0", settle_decisions), "1", repeat_pattern("1", 10)});
        #(2_000_000.0);
        verify(gear1 && !locked && cp_en, "a stopped tick in TRACK changes nothing");
        decisions(repeat_pattern("1", track_timeout - 10));
        settle();
        expect_response(preset_rise, tick_time(track_timeout - 10),
                        {"PRESET at the ", nth(track_timeout), " decision across the stop"});

        begin_case("reset_while_locked");
        wait_release();
        decisions(acquisition());
        settle();
        verify(locked, "locked count_before the reset");
        #(edge_at_or_after($realtime) + 777.0 - $realtime) rst_n = 1'b0;
        #(1.0);
        verify(preset && !cp_en && gear64 && !locked && !valid && code == 0 && !overflow,
               "reset acts at once");
        #(5 * PERIOD + 345.0) rst_n = 1'b1;
        wait_release();
        verify(cp_en && gear64, "ACQUIRE after the reset");

        begin_case("plant_with_loop_delay");
        for (int delay = 1; delay <= loop_delay + 2; delay++) begin
            foreach (PLANT_STARTS[index]) begin
                int rises_before, falls_before, restarts_before;

                #(edge_at_or_after($realtime) + 777.0 - $realtime) rst_n = 1'b0;
                #(5 * PERIOD + 345.0) rst_n = 1'b1;
                wait_release();
                rises_before    = locked_rises;
                falls_before    = locked_falls;
                restarts_before = restarts;
                run_plant(PLANT_STARTS[index], delay, PLANT_DECISIONS);
                settle();
                verify(locked && locked_rises == rises_before + 1 && locked_falls == falls_before
                       && restarts == restarts_before,
                       $sformatf("plant with delay %0d from %.1f steps locks once and holds", delay,
                                 PLANT_STARTS[index]));
                verify(locked_rise < tick_time(PLANT_DECISIONS - 100),
                       $sformatf("plant with delay %0d from %.1f steps locks within %0d decisions",
                                 delay, PLANT_STARTS[index], PLANT_DECISIONS - 100));
            end
        end

        #(10 * PERIOD);
        $display("RESULT bench=tb_tdc_ctrl phase_ps=%0d jitter_ps=%0d checks=%0d failures=%0d",
                 phase_ps, jitter_ps, checks, failures);
        $finish;
    end

endmodule
