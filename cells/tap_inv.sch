v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_in lab=in}
C {devices/opin.sym} -600 -370 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -600 -340 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -310 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {small, so the stop node barely feels it; same as the arbiter's output inverter} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {minimum width} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 220 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 0 250 0 0 {name=l10 lab=vss}
T {output wire, on every stage whether it feeds a strobe or not} -40 270 0 0 0.2 0.2 {}
