Phase detector direction against 32(t1 - t2) of the replica, from the preset to 4.5 T

.include ../spice/tdc_stage.spice
.include ../spice/tdc_line.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

* vctrl schedule
* The first three decisions run at vctrl = vdd, the preset. vctrl then falls so that d climbs
* by about 0.25 T a decision up to 4.8 T, slowly enough that stage 16 and the line end see
* nearly the same d. The bias curve moves a long way between corners, so each corner has
* its own schedule, told apart by supply and temperature. The post script fails the run when
* a band of d is left without a judged decision.
bvctrl vctrl_src 0 v = temper > 75 ? pwl(time, 0, {vdd}, 10n, {vdd},
+ 13.69n, 0.607, 17.69n, 0.507, 21.69n, 0.459, 25.69n, 0.429, 29.69n, 0.405, 33.69n, 0.388, 37.69n, 0.373,
+ 41.69n, 0.359, 45.69n, 0.344, 49.69n, 0.330, 53.69n, 0.318, 57.69n, 0.305, 61.69n, 0.293, 65.69n, 0.281,
+ 69.69n, 0.270, 73.69n, 0.257, 77.69n, 0.239)
+ : {vdd} < 1.14 ? pwl(time, 0, {vdd}, 10n, {vdd},
+ 17.44n, 0.920, 21.79n, 0.783, 26.09n, 0.717, 30.34n, 0.677, 34.59n, 0.647, 38.79n, 0.627, 42.99n, 0.610,
+ 47.19n, 0.595, 51.44n, 0.578, 55.69n, 0.564, 59.94n, 0.550, 64.19n, 0.537, 68.44n, 0.527, 72.69n, 0.516,
+ 76.94n, 0.506, 81.24n, 0.495, 85.74n, 0.478)
+ : {vdd} > 1.26 ? pwl(time, 0, {vdd}, 10n, {vdd},
+ 15.44n, 0.751, 19.79n, 0.657, 24.09n, 0.604, 28.34n, 0.570, 32.59n, 0.542, 36.79n, 0.521, 40.99n, 0.504,
+ 45.19n, 0.488, 49.44n, 0.469, 53.69n, 0.454, 57.94n, 0.438, 62.19n, 0.425, 66.44n, 0.413, 70.69n, 0.401,
+ 74.94n, 0.389, 79.24n, 0.376, 83.74n, 0.358)
+ : pwl(time, 0, {vdd}, 10n, {vdd},
+ 13.44n, 0.695, 17.44n, 0.587, 21.44n, 0.544, 25.44n, 0.515, 29.44n, 0.494, 33.44n, 0.479, 37.44n, 0.464,
+ 41.44n, 0.451, 45.44n, 0.435, 49.44n, 0.423, 53.44n, 0.411, 57.44n, 0.399, 61.44n, 0.388, 65.44n, 0.377,
+ 69.44n, 0.367, 73.44n, 0.358, 77.44n, 0.340)
rvctrl vctrl_src vctrl 10k
xbias vctrl ibias vbn vdd vss bias_mirror

* 500 MHz clock through a 50 Ohm source and the core's clock buffer
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rclk clk_src clk 50
xbc clk_i clk vdd vss sg13g2_buf_4

* replica launch, line and phase detector, wired as in tdc_core
xlaunch clk_i a_in b_in vdd vss replica_launch
xrep a_in b_in r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 q_mid
+ r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 q_end qb_end qb_mid strobe
+ strobe_stop strobe_mid vbn vdd vss tdc_line
xpd strobe_stop strobe_mid qb_end qb_mid dir dirb pulse tick vdd vss phase_detector

* pump switch inputs, as the charge pump loads dir, dirb and pulse
cdir dir 0 5f
cdirb dirb 0 5f
cpulse pulse 0 5f

.control
set num_threads=1
save v(vdd) v(vctrl) v(xrep.a0) v(xrep.a16) v(xrep.a32) v(xrep.b0) v(xrep.b16) v(xrep.b32)
+ v(q_end) v(qb_end) v(q_mid) v(qb_mid) v(strobe_stop) v(strobe_mid) v(dir) v(dirb) v(pulse)
tran 20p 110n 0 20p
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(vdd) v(vctrl) v(xrep.a0) v(xrep.a16) v(xrep.a32) v(xrep.b0) v(xrep.b16) v(xrep.b32)
+ v(q_end) v(qb_end) v(q_mid) v(qb_mid) v(strobe_stop) v(strobe_mid) v(dir) v(dirb) v(pulse)
.endc
.end
