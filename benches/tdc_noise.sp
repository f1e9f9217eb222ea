Jitter of the measurement line: lock search, per-transition .noise and vbn noise (an estimate: ngspice has no periodic noise analysis)

* The figures come from .noise at frozen operating points, scaled by transient
* delays in tdc.noise. They are an estimate of the line's jitter, not a
* simulation of it, because ngspice devices make no noise in a transient.

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* bias, with vctrl on the loop filter capacitor as the charge pump leaves it between pulses
ibias vdd ibias 10u
vctrl vctrl_source 0 dc 0.8 ac 1
rctrl vctrl_source vctrl 1meg noisy=0
xfilter vctrl vss cap_cmim w=58u l=58u m=1
xbias vctrl ibias vbn vdd vss bias_mirror

* starving gates of the rest of both lines on vbn (136 in all, 16 of them in the chains below)
xvbn_load vss vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 m=120

* start and stop edges
vstart start_source 0 pulse(0 {vdd} 100p 30p 30p 20n 40n)
rstart start_source a0 100
vstop stop_source 0 pulse(0 {vdd} 100p 30p 30p 20n 40n)
rstop stop_source b0 100

* eight stages: an input dummy, six measured (a1 to a7), an output dummy, each with its strobe tap
xstart0 a0 a1 vbn vdd vss buf_starved
xstop0 b0 b1 vdd vss buf_fixed
xarbiter0 a1 b1 q0 qb0 vdd vss arbiter
xtap0 b1 tap1 vdd vss tap_inv
xstart1 a1 a2 vbn vdd vss buf_starved
xstop1 b1 b2 vdd vss buf_fixed
xarbiter1 a2 b2 q1 qb1 vdd vss arbiter
xtap1 b2 tap2 vdd vss tap_inv
xstart2 a2 a3 vbn vdd vss buf_starved
xstop2 b2 b3 vdd vss buf_fixed
xarbiter2 a3 b3 q2 qb2 vdd vss arbiter
xtap2 b3 tap3 vdd vss tap_inv
xstart3 a3 a4 vbn vdd vss buf_starved
xstop3 b3 b4 vdd vss buf_fixed
xarbiter3 a4 b4 q3 qb3 vdd vss arbiter
xtap3 b4 tap4 vdd vss tap_inv
xstart4 a4 a5 vbn vdd vss buf_starved
xstop4 b4 b5 vdd vss buf_fixed
xarbiter4 a5 b5 q4 qb4 vdd vss arbiter
xtap4 b5 tap5 vdd vss tap_inv
xstart5 a5 a6 vbn vdd vss buf_starved
xstop5 b5 b6 vdd vss buf_fixed
xarbiter5 a6 b6 q5 qb5 vdd vss arbiter
xtap5 b6 tap6 vdd vss tap_inv
xstart6 a6 a7 vbn vdd vss buf_starved
xstop6 b6 b7 vdd vss buf_fixed
xarbiter6 a7 b7 q6 qb6 vdd vss arbiter
xtap6 b7 tap7 vdd vss tap_inv
xstart7 a7 a8 vbn vdd vss buf_starved
xstop7 b7 b8 vdd vss buf_fixed
xarbiter7 a8 b8 q7 qb7 vdd vss arbiter
xtap7 b8 tap8 vdd vss tap_inv

* transition fixtures
* The second inverter of each buffer is held at vdd/2 with its input at a rail.
* Its pull-down has the same sizes as the first inverter's, so "fall" stands
* for the first transition of a rising edge and "rise" for the second. The
* hold resistors are noiseless, and each probe source refers the noise at
* the node to a current, so inoise is the charging current's noise.
vbn_held vbn_fixture 0 0.65
xstarved_fall vss starved_fall vbn_fixture vdd vss buf_starved
vhold_starved_fall hold_starved_fall 0 {vdd/2}
rhold_starved_fall hold_starved_fall starved_fall 1 noisy=0
iprobe_starved_fall 0 starved_fall dc 0 ac 1
xstarved_rise vdd starved_rise vbn_fixture vdd vss buf_starved
vhold_starved_rise hold_starved_rise 0 {vdd/2}
rhold_starved_rise hold_starved_rise starved_rise 1 noisy=0
iprobe_starved_rise 0 starved_rise dc 0 ac 1
xfixed_fall vss fixed_fall vdd vss buf_fixed
vhold_fixed_fall hold_fixed_fall 0 {vdd/2}
rhold_fixed_fall hold_fixed_fall fixed_fall 1 noisy=0
iprobe_fixed_fall 0 fixed_fall dc 0 ac 1
xfixed_rise vdd fixed_rise vdd vss buf_fixed
vhold_fixed_rise hold_fixed_rise 0 {vdd/2}
rhold_fixed_rise hold_fixed_rise fixed_rise 1 noisy=0
iprobe_fixed_rise 0 fixed_rise dc 0 ac 1

* poly resistor noise check, against an ideal resistor set to the same value
xpoly poly vss vss rppd w=4u l=9.2u b=0 m=1
ipoly 0 poly dc 1u ac 1
rreference reference 0 1k
ireference 0 reference dc 0 ac 1

.control
set num_threads=1
option sparse
set wr_vecnames
set wr_singlescale
save v(half) v(vbn) v(vctrl) v(a1) v(a3) v(xstart3.mid) v(a4) v(a7) v(b1) v(b3) v(xstop3.mid) v(b4) v(b7)
+ v(starved_fall) v(starved_rise) v(fixed_fall) v(fixed_rise) v(poly)
+ vhold_starved_fall#branch vhold_starved_rise#branch vhold_fixed_fall#branch vhold_fixed_rise#branch

* search state
* Vectors made before the first analysis live in the const plot, so they
* keep their values through the analyses below.
let target = 62.5p
let tolerance = 0.05p
let step_limit = 0.1
let vctrl_floor = 0.4
let vctrl_ceiling = 0
let vctrl_now = 0.8
let vctrl_next = 0
let vctrl_previous = 0
let error_previous = 0
let lock_error = 0
let t1 = 0
let t2 = 0
let iterations = 0
let converged = 0
let vbn_lock = 0
let dt_starved_fall = 0
let dt_starved_rise = 0
let dt_fixed_fall = 0
let dt_fixed_rise = 0
let vctrl_gain = 0
let vctrl_delta = 0
let vbn_plus = 0
let vbn_minus = 0
let t1_plus = 0
let t1_minus = 0
let poly_ohms = 0
op
let vctrl_ceiling = 2 * v(half)

* lock search
* A secant on vctrl for t1 - t2 = T/32. Each step is kept within step_limit,
* so that the search stays where the starved edge reaches a7 well inside the
* run. The 10 ps step cap keeps a run near one second, and moves 32(t1 - t2)
* by about 2% against a 1 ps cap.
while iterations < 12
  alter vctrl dc = $&vctrl_now
  tran 10p 8n
  meas tran start_first when v(a1)=v(half) rise=1
  meas tran start_last when v(a7)=v(half) rise=1
  meas tran stop_first when v(b1)=v(half) rise=1
  meas tran stop_last when v(b7)=v(half) rise=1
  let t1 = (start_last - start_first) / 6
  let t2 = (stop_last - stop_first) / 6
  let lock_error = t1 - t2 - target
  let iterations = iterations + 1
  if abs(lock_error) < tolerance
    let converged = 1
    break
  end
  * equal errors (a clamped step) would divide by zero, so they take a fixed step too
  if iterations = 1 | lock_error = error_previous
    let vctrl_next = vctrl_now - 0.05
    if lock_error > 0
      let vctrl_next = vctrl_now + 0.05
    end
  else
    let vctrl_next = vctrl_now - lock_error * (vctrl_now - vctrl_previous) / (lock_error - error_previous)
  end
  if vctrl_next > vctrl_now + step_limit
    let vctrl_next = vctrl_now + step_limit
  end
  if vctrl_next < vctrl_now - step_limit
    let vctrl_next = vctrl_now - step_limit
  end
  if vctrl_next > vctrl_ceiling
    let vctrl_next = vctrl_ceiling
  end
  if vctrl_next < vctrl_floor
    let vctrl_next = vctrl_floor
  end
  let vctrl_previous = vctrl_now
  let error_previous = lock_error
  let vctrl_now = vctrl_next
end

* transition times at lock, stage 3
meas tran starved_input when v(a3)=v(half) rise=1
meas tran starved_middle when v(xstart3.mid)=v(half) fall=1
meas tran starved_output when v(a4)=v(half) rise=1
meas tran fixed_input when v(b3)=v(half) rise=1
meas tran fixed_middle when v(xstop3.mid)=v(half) fall=1
meas tran fixed_output when v(b4)=v(half) rise=1
let dt_starved_fall = starved_middle - starved_input
let dt_starved_rise = starved_output - starved_middle
let dt_fixed_fall = fixed_middle - fixed_input
let dt_fixed_rise = fixed_output - fixed_middle
print vctrl_now t1 t2 lock_error iterations converged > noise_scalars.txt
print dt_starved_fall dt_starved_rise dt_fixed_fall dt_fixed_rise >> noise_scalars.txt

* vbn sensitivity of the start chain
* vctrl is moved by the amount that moves vbn by 5 mV each way.
alter vctrl dc = $&vctrl_now
op
let vbn_lock = v(vbn)
print vbn_lock >> noise_scalars.txt
let vctrl_next = vctrl_now - 0.01
alter vctrl dc = $&vctrl_next
op
let vctrl_gain = (vbn_lock - v(vbn)) / 0.01
let vctrl_delta = 5m / vctrl_gain
let vctrl_next = vctrl_now + vctrl_delta
alter vctrl dc = $&vctrl_next
tran 10p 4n
meas tran plus_first when v(a1)=v(half) rise=1
meas tran plus_last when v(a7)=v(half) rise=1
let t1_plus = (plus_last - plus_first) / 6
let vbn_plus = v(vbn)[0]
let vctrl_next = vctrl_now - vctrl_delta
alter vctrl dc = $&vctrl_next
tran 10p 4n
meas tran minus_first when v(a1)=v(half) rise=1
meas tran minus_last when v(a7)=v(half) rise=1
let t1_minus = (minus_last - minus_first) / 6
let vbn_minus = v(vbn)[0]
print vctrl_gain vbn_plus vbn_minus t1_plus t1_minus >> noise_scalars.txt

* charging currents at lock
alter vctrl dc = $&vctrl_now
alter vbn_held dc = $&vbn_lock
op
print v(starved_fall) v(starved_rise) v(fixed_fall) v(fixed_rise) v(half)
+ vhold_starved_fall#branch vhold_starved_rise#branch vhold_fixed_fall#branch vhold_fixed_rise#branch >> noise_scalars.txt
let poly_ohms = v(poly) / 1u
alter rreference = $&poly_ohms

* headroom of the starved pull-down at lock
* The starved output is swept from vdd down. headroom_v is the output voltage at
* which the pull-down current has fallen to 90% of its value at vdd, and
* headroom_ratio is that current share at vdd/2, where the next inverter switches.
let supply = 2 * v(half)
dc vhold_starved_fall 0 $&supply 0.005
let threshold = v(half)[0]
let pull = -vhold_starved_fall#branch
let share = pull / pull[length(pull) - 1]
meas dc headroom_v when share=0.9 rise=1
meas dc headroom_ratio find share at=$&threshold
setplot previous

* current noise of each transition
* The saves above would leave .noise with nothing to write, so they go first.
delete all
noise v(starved_fall) iprobe_starved_fall dec 10 1meg 100g
setplot previous
wrdata noise_starved_fall.txt inoise_spectrum
noise v(starved_rise) iprobe_starved_rise dec 10 1meg 100g
setplot previous
wrdata noise_starved_rise.txt inoise_spectrum
noise v(fixed_fall) iprobe_fixed_fall dec 10 1meg 100g
setplot previous
wrdata noise_fixed_fall.txt inoise_spectrum
noise v(fixed_rise) iprobe_fixed_rise dec 10 1meg 100g
setplot previous
wrdata noise_fixed_rise.txt inoise_spectrum

* vbn noise, integrated over 1 MHz to 10 GHz
noise v(vbn) vctrl dec 10 1meg 10g
print onoise_total >> noise_scalars.txt
setplot previous
wrdata noise_vbn.txt onoise_spectrum

* poly resistor against the ideal one
noise v(poly) ipoly dec 1 1meg 10meg
setplot previous
wrdata noise_poly.txt onoise_spectrum
noise v(reference) ireference dec 1 1meg 10meg
setplot previous
wrdata noise_reference.txt onoise_spectrum
print poly_ohms >> noise_scalars.txt
.endc
.end
