Bias path lag: a vctrl step into bias_mirror with the starving gates of both lines on vbn

* vctrl sits just below the lowest lock point of any corner, where the diode current
* and so its gm are least. The starvers idle with their drains near vss, so their
* gates load vbn with the whole oxide capacitance.

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

* vctrl step of 5 mV through the filter node's source impedance
vstep step_source 0 pwl(0 0.44 10n 0.44 10.05n 0.445)
rstep step_source vctrl 100
xbias vctrl ibias vbn vdd vss bias_mirror

* starving gates of both lines, 2 x 34 stages x 2
xload vss vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 m=136

.control
set num_threads=1
tran 10p 40n 0 20p
meas tran vbn_before find v(vbn) at=10n
meas tran vbn_after find v(vbn) at=40n
let vbn_63 = vbn_before + 0.632 * (vbn_after - vbn_before)
meas tran t63 when v(vbn)=$&vbn_63 rise=1
let bias_lag_ns = (t63 - 10.025n) * 1e9
let vbn_step_mv = (vbn_after - vbn_before) * 1e3
print bias_lag_ns vbn_step_mv vbn_before
.endc
.end
