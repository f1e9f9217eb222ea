Whole TDC on transistors with its logic in d_cosim: lock, the clock held high for 100 ns, then restart

.include ../spice/tdc_stage.spice
.include ../spice/tdc_line.spice
.include ../spice/tdc_core.spice
.include tdc_logic.inc

* supplies, ramped so that the operating point is found with everything off
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
ibias vdd ibias_src pwl(0 0 2n 10u)
ribias ibias_src ibias 1k

* 500 MHz clock and reset as in tdc_tran
vclk clk_src 0 pulse(0 {vdd} 5.5n 50p 50p 950p 2n)
bclk clk_gated 0 v = max(v(clk_src), (v(halted) > 1m && v(halted) < 1) ? {vdd} : 0)
rclk clk_gated clk 50
vrst rst_src 0 pwl(0 0 4.37n 0 4.47n {vdd})
rrst rst_src rst_n 1k

* Clock stop
* The clock is held high from the first cycle after lock in which the replica's stop launch b
* is high, so the replica strobe stays high with a decision in flight. halted is a timer that
* starts there and runs at 10 mV/ns, and the clock is held while it is below 1 V (100 ns).
* The window source lets the timer start only 0.5 to 0.9 ns into a high clock phase, after b
* has taken its new level, so that the hold begins and ends while the clock is high and adds
* or removes no edge.
vwindow window 0 pulse(0 1 6n 10p 10p 400p 2n)
bhalt 0 halted i = 10u * ((v(halted) > 1m || (v(locked) > {vdd/2} && v(xcore.sb_in) > {vdd/2} && v(window) > 0.5)) ? 1 : 0)
chalt halted 0 1p
rhalt halted 0 1g

* The run ends once the loop has been locked for 40 ns (about ten decisions) after the restart.
brelock 0 relocked i = 10u * ((v(halted) > 1 && v(locked) > {vdd/2}) ? 1 : 0)
crelock relocked 0 1p
rrelock relocked 0 1g

xcore clk start stop ibias preset cp_en gear64 gear8 gear1 dir tick strobe
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vctrl vbn vdd vss tdc_core

.control
set num_threads=1
save v(relocked) v(vdd) v(clk) v(vctrl) v(vbn) v(preset) v(locked) v(valid) v(dir) v(tick)
+ v(xcore.pulse) v(xcore.strobe_stop_rep)
+ v(xcore.xrep.a0) v(xcore.xrep.a16) v(xcore.xrep.a32) v(xcore.xrep.b0) v(xcore.xrep.b16) v(xcore.xrep.b32)
stop when v(relocked) > 0.4
tran 50p 900n 0 50p
set wr_singlescale
set wr_vecnames
wrdata stop.txt v(vdd) v(clk) v(vctrl) v(vbn) v(preset) v(locked) v(valid) v(dir) v(tick)
+ v(xcore.pulse) v(xcore.strobe_stop_rep)
+ v(xcore.xrep.a0) v(xcore.xrep.a16) v(xcore.xrep.a32) v(xcore.xrep.b0) v(xcore.xrep.b16) v(xcore.xrep.b32)
.endc
.end
