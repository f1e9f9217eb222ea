Start chain transit of tdc_line at its own lock point, found by a secant on vbn

* supplies and the starving bias, through a source resistance
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
vbias vbn_source 0 dc 0.6
rbias vbn_source vbn 1k
cbias vbn 0 10p

* start and stop rise together through 100 Ohm with 30 ps edges
vstart start_source 0 pwl(0 0 100p 0 130p {vdd})
rstart start_source a_in 100
vstop stop_source 0 pwl(0 0 100p 0 130p {vdd})
rstop stop_source b_in 100

xline a_in b_in q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22
+ q23 q24 q25 q26 q27 q28 q29 q30 q31 qb_end qb_mid strobe strobe_stop strobe_mid vbn vdd vss tdc_line

.control
set num_threads=1
option method=gear reltol=1e-4
save v(half) v(xline.a0) v(xline.a32) v(xline.a33) v(xline.b0) v(xline.b32)

* search state, made before the first analysis so that it lives in the const plot
let target = 2n
let tolerance = 2p
let step_limit = 0.1
let vbn_floor = 0.3
let vbn_now = 0.6
let vbn_next = 0
let vbn_previous = 0
let error_previous = 0
let lock_error = 0
let t1 = 0
let t2 = 0
let transit = 0
let iterations = 0
let converged = 0

* Each run ends once the start edge has left the output dummy, so the runs are as short
* as the line at that bias. 30 ns covers the start chain at the search's lowest vbn.
stop when v(xline.a33) > 0.5

* Secant on vbn for 32 (t1 - t2) = T. The step is held within step_limit so that the
* search stays where the start chain still switches inside the run.
while iterations < 10
  alter vbias dc = $&vbn_now
  tran 5p 30n
  meas tran start_first when v(xline.a0)=v(half) rise=1
  meas tran start_last when v(xline.a32)=v(half) rise=1
  meas tran stop_first when v(xline.b0)=v(half) rise=1
  meas tran stop_last when v(xline.b32)=v(half) rise=1
  let transit = start_last - start_first
  let t1 = transit / 32
  let t2 = (stop_last - stop_first) / 32
  let lock_error = transit - (stop_last - stop_first) - target
  let iterations = iterations + 1
  echo "iteration $&iterations: vbn $&vbn_now, 32 (t1 - t2) error $&lock_error"
  if abs(lock_error) < tolerance
    let converged = 1
    break
  end

  * A slow line (positive error) needs more starving current. The first step assumes
  * 40 mV for each ns of error, near the slope at every corner.
  if iterations = 1 | lock_error = error_previous
    let vbn_next = vbn_now + lock_error * 4e7
  else
    let vbn_next = vbn_now - lock_error * (vbn_now - vbn_previous) / (lock_error - error_previous)
  end
  if vbn_next > vbn_now + step_limit
    let vbn_next = vbn_now + step_limit
  end
  if vbn_next < vbn_now - step_limit
    let vbn_next = vbn_now - step_limit
  end
  if vbn_next < vbn_floor
    let vbn_next = vbn_floor
  end
  let vbn_previous = vbn_now
  let error_previous = lock_error
  let vbn_now = vbn_next
end

* a search that did not settle prints no transit, so the row fails
let lock_vbn = vbn_now
let t1_ps = t1 * 1e12
let t2_ps = t2 * 1e12
let lock_error_ps = lock_error * 1e12
let transit_ns = transit * 1e9
echo "lock_vbn = $&lock_vbn"
echo "t1_ps = $&t1_ps"
echo "t2_ps = $&t2_ps"
echo "lock_error_ps = $&lock_error_ps"
echo "iterations = $&iterations"
if converged = 1
  echo "transit_ns = $&transit_ns"
else
  echo "lock search ended $&lock_error_ps ps from 32 (t1 - t2) = 2 ns after $&iterations runs"
end
.endc
.end
