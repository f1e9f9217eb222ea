Whole TDC on transistors with its logic in d_cosim: lock, idle, then the zero interval, the first code edge, eight intervals and one beyond the line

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
* Reset is released just after the supply ramp. PRESET then holds the loop for 16 cycles.
vclk clk_src 0 pulse(0 {vdd} 5.5n 50p 50p 950p 2n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 4.37n 0 4.47n {vdd})
rrst rst_src rst_n 1k

xcore clk start stop ibias preset cp_en gear64 gear8 gear1 dir tick strobe
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vctrl vbn vdd vss tdc_core

.control
set num_threads=1
save done vdd#branch v(vdd) v(vctrl) v(vbn) v(strobe) v(start) v(stop) v(xcore.qb_end)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
+ v(xcore.xrep.a0) v(xcore.xrep.a32) v(xcore.xrep.b0) v(xcore.xrep.b32)
+ v(xcore.q_end_rep) v(xcore.qb_end_rep) v(xcore.strobe_stop_rep)
stop when v(done) > 0.6
tran 50p 1500n 0 50p
wrdata replica.txt v(xcore.xrep.a0) v(xcore.xrep.a32) v(xcore.xrep.b0) v(xcore.xrep.b32) v(xcore.q_end_rep) v(xcore.qb_end_rep) v(xcore.strobe_stop_rep)
wrdata measurement.txt v(strobe) v(q31) v(xcore.qb_end)
wrdata stages.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
wrdata pins.txt v(start) v(stop)
wrdata bias.txt v(vctrl) v(vbn)
wrdata supply.txt v(vdd) i(vdd)
.endc
.end
