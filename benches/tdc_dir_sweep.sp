Phase detector direction against 32(t1 - t2) of the replica, from vctrl = vdd to the bias floor

.include ../spice/tdc_stage.spice
.include ../spice/tdc_line.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

* vctrl schedule
* vctrl holds vdd, the top of the range that the pump can reach and the shortest t1, until a
* decision has crossed the line, then falls quickly to 0.85 V,
* where d is still below T at every corner, and then at 10 mV/ns (40 mV a decision) to 0.19 V.
* At that rate d moves by at most about 0.2 T a decision, so stage 21 and the line end see
* nearly the same d. Below that d is within 0.05 T of its floor value, so vctrl drops to 0
* and holds there for the last two decisions. One schedule serves every corner, because the
* lock points (0.38 to 0.66 V in the tdc_tran runs) and the knee into the floor all lie inside
* the slow part.
* pwl() in a B source extrapolates past its last point, so the schedule ends on a flat segment.
bvctrl vctrl_src 0 v = pwl(time, 0, {vdd}, 14n, {vdd}, 20n, 0.85, 86n, 0.19, 88n, 0, 1u, 0)
rvctrl vctrl_src vctrl 10k
xbias vctrl ibias vbn vdd vss bias_mirror

* 500 MHz clock through a 50 Ohm source and the core's clock buffer
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rclk clk_src clk 50
xbc clk_i clk vdd vss sg13g2_buf_4

* replica launch, line and phase detector, wired as in tdc_core
xlaunch clk_i a_in b_in vdd vss replica_launch
xrep a_in b_in r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ r16 r17 r18 r19 q_mid r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 q_end qb_end qb_mid strobe
+ strobe_stop strobe_mid vbn vdd vss tdc_line
xpd strobe_stop strobe_mid qb_end qb_mid dir dirb pulse tick vdd vss phase_detector

* pump switch inputs, as the charge pump loads dir, dirb and pulse
cdir dir 0 5f
cdirb dirb 0 5f
cpulse pulse 0 5f

.control
set num_threads=1
save v(vdd) v(vctrl) v(xrep.a0) v(xrep.a21) v(xrep.a32) v(xrep.b0) v(xrep.b21) v(xrep.b32)
+ v(q_end) v(qb_end) v(q_mid) v(qb_mid) v(strobe_stop) v(strobe_mid) v(dir) v(dirb) v(pulse)
tran 20p 110n 0 20p
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(vdd) v(vctrl) v(xrep.a0) v(xrep.a21) v(xrep.a32) v(xrep.b0) v(xrep.b21) v(xrep.b32)
+ v(q_end) v(qb_end) v(q_mid) v(qb_mid) v(strobe_stop) v(strobe_mid) v(dir) v(dirb) v(pulse)
.endc
.end
