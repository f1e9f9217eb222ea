* tdc_line: 32 Vernier stages between two dummy stages, with the three strobe delays
* Used unchanged as the measurement line and as the replica line.
.subckt tdc_line a_in b_in q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ qb_end qb_mid strobe strobe_stop strobe_mid vbn vdd vss

* input dummy: fixed buffers on both chains, so the edges into stage 1 are shaped alike and no
* Vernier step is added ahead of the measuring stages, and an arbiter and tap load like every other node
xd0a a_in a0 vdd vss buf_fixed
xd0b b_in b0 vdd vss buf_fixed
xd0 a0 b0 nd0q nd0qb vdd vss arbiter
xd0t b0 nd0tap vdd vss tap_inv

* measuring stages, q31 and qb_end are the end decision, qb_mid the stage-21 one
xs1 a0 a1 b0 b1 q0 qb0 tap1 vbn vdd vss tdc_stage
xs2 a1 a2 b1 b2 q1 qb1 tap2 vbn vdd vss tdc_stage
xs3 a2 a3 b2 b3 q2 qb2 tap3 vbn vdd vss tdc_stage
xs4 a3 a4 b3 b4 q3 qb3 tap4 vbn vdd vss tdc_stage
xs5 a4 a5 b4 b5 q4 qb4 tap5 vbn vdd vss tdc_stage
xs6 a5 a6 b5 b6 q5 qb5 tap6 vbn vdd vss tdc_stage
xs7 a6 a7 b6 b7 q6 qb6 tap7 vbn vdd vss tdc_stage
xs8 a7 a8 b7 b8 q7 qb7 tap8 vbn vdd vss tdc_stage
xs9 a8 a9 b8 b9 q8 qb8 tap9 vbn vdd vss tdc_stage
xs10 a9 a10 b9 b10 q9 qb9 tap10 vbn vdd vss tdc_stage
xs11 a10 a11 b10 b11 q10 qb10 tap11 vbn vdd vss tdc_stage
xs12 a11 a12 b11 b12 q11 qb11 tap12 vbn vdd vss tdc_stage
xs13 a12 a13 b12 b13 q12 qb12 tap13 vbn vdd vss tdc_stage
xs14 a13 a14 b13 b14 q13 qb13 tap14 vbn vdd vss tdc_stage
xs15 a14 a15 b14 b15 q14 qb14 tap15 vbn vdd vss tdc_stage
xs16 a15 a16 b15 b16 q15 qb15 tap16 vbn vdd vss tdc_stage
xs17 a16 a17 b16 b17 q16 qb16 tap17 vbn vdd vss tdc_stage
xs18 a17 a18 b17 b18 q17 qb17 tap18 vbn vdd vss tdc_stage
xs19 a18 a19 b18 b19 q18 qb18 tap19 vbn vdd vss tdc_stage
xs20 a19 a20 b19 b20 q19 qb19 tap20 vbn vdd vss tdc_stage
xs21 a20 a21 b20 b21 q20 qb_mid tap21 vbn vdd vss tdc_stage
xs22 a21 a22 b21 b22 q21 qb21 tap22 vbn vdd vss tdc_stage
xs23 a22 a23 b22 b23 q22 qb22 tap23 vbn vdd vss tdc_stage
xs24 a23 a24 b23 b24 q23 qb23 tap24 vbn vdd vss tdc_stage
xs25 a24 a25 b24 b25 q24 qb24 tap25 vbn vdd vss tdc_stage
xs26 a25 a26 b25 b26 q25 qb25 tap26 vbn vdd vss tdc_stage
xs27 a26 a27 b26 b27 q26 qb26 tap27 vbn vdd vss tdc_stage
xs28 a27 a28 b27 b28 q27 qb27 tap28 vbn vdd vss tdc_stage
xs29 a28 a29 b28 b29 q28 qb28 tap29 vbn vdd vss tdc_stage
xs30 a29 a30 b29 b30 q29 qb29 tap30 vbn vdd vss tdc_stage
xs31 a30 a31 b30 b31 q30 qb30 tap31 vbn vdd vss tdc_stage
xs32 a31 a32 b31 b32 q31 qb_end tap32 vbn vdd vss tdc_stage

* output dummy, loads stage 32 like the others
xd33 a32 a33 b32 b33 nd33q nd33qb nd33tap vbn vdd vss tdc_stage

* measurement strobe: four fixed buffers past the start chain end, longer than the arbiter plus a flop setup
xst1 a33 st1 vdd vss buf_fixed
xst2 st1 st2 vdd vss buf_fixed
xst3 st2 st3 vdd vss buf_fixed
xst4 st3 st4 vdd vss buf_fixed
xsb strobe st4 vdd vss sg13g2_buf_2

* stop-chain strobes for the phase detector, one delay each on the taps of stages 32 and 21
* Stage 21 reads stop first from 32 T / 21 = 1.52 T, where the end decision still has its reset
* window, and its own start pulse still covers its strobe at the preset.
* Each delay covers the arbiter decision plus the kit flop setup (73 ps at ff, 112 ps at tt,
* 188 ps at ss) with margin at ff. Kit delay cells track the flop across the corners: the
* strobe comes 190 to 450 ps after the stop edge and 120 to 290 ps after the decision.
xse1 se1 tap32 vdd vss sg13g2_inv_1
xse2 se2 se1 vdd vss sg13g2_dlygate4sd1_1
xse3 strobe_stop se2 vdd vss sg13g2_buf_2
xsm1 sm1 tap21 vdd vss sg13g2_inv_1
xsm2 sm2 sm1 vdd vss sg13g2_dlygate4sd1_1
xsm3 strobe_mid sm2 vdd vss sg13g2_buf_2
.ends tdc_line
