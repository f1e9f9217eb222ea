Gear-1 pump step at lock: vctrl while one up pulse and one down pulse are open, and after they close

.include sg13g2_stdcell.spice
.include ../spice/tdc_stage.spice
.include ../spice/tdc_line.spice
.include ../spice/tdc_core.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

* one 1.37 ns pulse up at 10 ns and one down at 50 ns, the widths of the clock-stop run at tt
vdir dir 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vdirb dirb 0 pwl(0 0 40n 0 40.1n {vdd})
vpulse pulse 0 pwl(0 0 10n 0 10.03n {vdd} 11.37n {vdd} 11.4n 0 50n 0 50.03n {vdd} 51.37n {vdd} 51.4n 0)
vcp_en cp_en 0 {vdd}
vgear64 gear64 0 0
vgear8 gear8 0 0
vgear1 gear1 0 {vdd}
vpreset preset 0 0

xpump dir dirb pulse cp_en gear64 gear8 gear1 preset ibias vctrl vdd vss charge_pump
xbias vctrl ibias vbn vdd vss bias_mirror

* vctrl starts near its lock point at tt
.ic v(vctrl)=0.573

.control
set num_threads=1
save v(vctrl) v(xpump.sp1) v(xpump.sn1)
tran 10p 90n 0 50p
meas tran up_before find v(vctrl) at=9.9n
meas tran up_closed find v(vctrl) at=11.45n
meas tran up_settled find v(vctrl) at=21.4n
meas tran up_end find v(vctrl) at=39.9n
meas tran down_before find v(vctrl) at=49.9n
meas tran down_closed find v(vctrl) at=51.45n
meas tran down_settled find v(vctrl) at=61.4n
meas tran down_end find v(vctrl) at=89.9n
meas tran source_up_open find v(xpump.sp1) at=11.3n
meas tran source_up_end find v(xpump.sp1) at=39.9n
meas tran source_down_open find v(xpump.sn1) at=51.3n
meas tran source_down_end find v(xpump.sn1) at=89.9n

* open: while the pulse lasts. tail: the 10 ns after it closes. late: the rest of the 40 ns.
let up_open_mv = (up_closed - up_before) * 1e3
let up_tail_mv = (up_settled - up_closed) * 1e3
let up_late_mv = (up_end - up_settled) * 1e3
let down_open_mv = (down_closed - down_before) * 1e3
let down_tail_mv = (down_settled - down_closed) * 1e3
let down_late_mv = (down_end - down_settled) * 1e3
echo "up_open_mv = $&up_open_mv"
echo "up_tail_mv = $&up_tail_mv"
echo "up_late_mv = $&up_late_mv"
echo "down_open_mv = $&down_open_mv"
echo "down_tail_mv = $&down_tail_mv"
echo "down_late_mv = $&down_late_mv"
echo "sp1_open_v = $&source_up_open"
echo "sp1_end_v = $&source_up_end"
echo "sn1_open_v = $&source_down_open"
echo "sn1_end_v = $&source_down_end"
.endc
.end
