Starved pull-down headroom of buf_starved at ss, -40 C, 1.08 V, with vbn from bias_mirror at the lock vctrl
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.include sg13g2_stdcell.spice
.include cells.inc
.temp -40
vdd vdd 0 1.08
vss vss 0 0
ib vdd ibias 10u
* vctrl at lock found by tdc_noise at ss_cold
vc vctrl 0 0.864
xb vctrl ibias vbn vdd vss bias_mirror
vin in 0 0
vo out 0 1.08
xs in out vbn vdd vss buf_starved
.control
set num_threads=1
op
let vbn = v(vbn)
print vbn
dc vo 0 1.08 0.01
let i = -i(vo)
meas dc isat find i at=1.08
let ratio = i/isat
meas dc v90 when ratio=0.9 rise=1
meas dc r54 find ratio at=0.54
print isat v90 r54
.endc
.end
