Transit of both chains of tdc_line at a fixed vbn, and the stage resolution t1 - t2

* supplies and a fixed starving bias inside the loop's range
vdd vdd 0 {vdd}
vss vss 0 0
vbias vbn_source 0 0.65
rbias vbn_source vbn 1k
cbias vbn 0 10p

* start and stop rise together through 100 Ohm with 30 ps edges; 32 ns covers the
* extracted start chain at ss_hot
vstart start_source 0 pwl(0 0 100p 0 130p {vdd})
rstart start_source a_in 100
vstop stop_source 0 pwl(0 0 100p 0 130p {vdd})
rstop stop_source b_in 100

xline a_in b_in q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22
+ q23 q24 q25 q26 q27 q28 q29 q30 q31 qb_end strobe vbn vdd vss tdc_line

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(xline.a0) v(xline.a32) v(xline.b0) v(xline.b32) v(strobe)
tran 10p 32n
let half = 0.5 * v(vdd)[0]
meas tran ta0 when v(xline.a0)=half rise=1
meas tran ta32 when v(xline.a32)=half rise=1
meas tran tb0 when v(xline.b0)=half rise=1
meas tran tb32 when v(xline.b32)=half rise=1
let t1 = (ta32 - ta0) / 32
let t2 = (tb32 - tb0) / 32
let start_transit_ns = (ta32 - ta0) * 1e9
let stop_transit_ns = (tb32 - tb0) * 1e9
let resolution_ps = (t1 - t2) * 1e12
let resolution_lsb = resolution_ps / 62.5
echo "start_transit_ns = $&start_transit_ns"
echo "stop_transit_ns = $&stop_transit_ns"
echo "resolution_ps = $&resolution_ps"
echo "resolution_lsb = $&resolution_lsb"
.endc
.end
