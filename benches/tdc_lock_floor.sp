Whole TDC on transistors with its logic in d_cosim, started from the bias floor: it must end locked at T

.include ../spice/tdc_stage.spice
.include ../spice/tdc_line.spice
.include ../spice/tdc_core.spice
.include tdc_logic.inc

* supplies, ramped so that the operating point is found with everything off
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
ibias vdd ibias_src pwl(0 0 2n 10u)
ribias ibias_src ibias 1k

* 500 MHz clock and reset through a 50 Ohm source
vclk clk_src 0 pulse(0 {vdd} 5.5n 50p 50p 950p 2n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 1k

* start from the floor: while preset is asserted, a source through 10 Ohm holds vctrl near 0 V
* against the preset divider, and lets go when the sequencer releases the loop. The floor then
* sets the largest 32 (t1 - t2) that the loop can reach (1.4 to 2.3 T over the corners).
.param vctrl_start=0
bstart 0 vctrl i = (v(preset) > {vdd/2} ? 1 : 0) * ({vctrl_start} - v(vctrl)) / 10

xcore clk start stop ibias preset cp_en gear64 gear8 gear1 dir tick strobe
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vctrl vbn vdd vss tdc_core

.control
set num_threads=1
save v(vdd) v(vctrl) v(preset) v(locked)
+ v(xcore.xrep.a0) v(xcore.xrep.a16) v(xcore.xrep.a32) v(xcore.xrep.b0) v(xcore.xrep.b16) v(xcore.xrep.b32)
* the run ends when the sequencer flags lock, since only the lock point is in question here
stop when v(locked) > 0.9
tran 50p 700n 0 50p
set wr_singlescale
set wr_vecnames
wrdata lock.txt v(vdd) v(vctrl) v(preset) v(locked)
+ v(xcore.xrep.a0) v(xcore.xrep.a16) v(xcore.xrep.a32) v(xcore.xrep.b0) v(xcore.xrep.b16) v(xcore.xrep.b32)
.endc
.end
