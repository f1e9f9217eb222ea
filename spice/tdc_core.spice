* tdc_core: clock and input buffers, measurement and replica lines, and the delay-locked loop
.subckt tdc_core clk start stop ibias preset cp_en gear64 gear8 gear1 dir tick strobe
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 vctrl vbn vdd vss

* input buffers, matched for start and stop (kit cells take the output first)
xbs start_i start vdd vss sg13g2_buf_2
xbp stop_i stop vdd vss sg13g2_buf_2
xbc clk_i clk vdd vss sg13g2_buf_4

* measurement line, read on its start-chain strobe; its stop-chain strobes are built but unused
xmeas start_i stop_i q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 qb_end qb_mid_meas strobe
+ strobe_stop_meas strobe_mid_meas vbn vdd vss tdc_line

* replica line and its launch
xlaunch clk_i sa_in sb_in vdd vss replica_launch
xrep sa_in sb_in r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 q_end_rep qb_end_rep qb_mid_rep strobe_rep
+ strobe_stop_rep strobe_mid_rep vbn vdd vss tdc_line

* loop
xpd strobe_stop_rep strobe_mid_rep qb_end_rep qb_mid_rep dir dirb pulse tick vdd vss phase_detector
xcp dir dirb pulse cp_en gear64 gear8 gear1 preset ibias vctrl vdd vss charge_pump
xbias vctrl ibias vbn vdd vss bias_mirror
.ends tdc_core
