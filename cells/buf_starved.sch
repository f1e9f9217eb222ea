v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_in lab=in}
C {devices/opin.sym} -600 -370 0 0 {name=p_out lab=out}
C {devices/ipin.sym} -600 -340 0 0 {name=p_vbn lab=vbn}
C {devices/iopin.sym} -600 -310 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {3.2 um, the length spread of this PMOS leads the stage mismatch} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=s1}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {switch, twice the first cut for stage matching} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MS1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=s1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {W L 4 um2 for 2 mV sigma Vt, W/L 4 locks at vbn 0.61 V at tt with gm/I 5.4} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2
l=0.13u
w=3.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {3.2 um, the length spread of this PMOS leads the stage mismatch} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=mid}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 lab=s2}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 lab=vss}
T {switch, twice the first cut for stage matching} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=MS2
l=1u
w=4.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 190 0 0 {name=l21 lab=s2}
C {devices/lab_pin.sym} 300 220 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 340 250 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 340 220 0 0 {name=l24 lab=vss}
T {out carries the arbiter too, so 4.15 um keeps falling edges about 5 ps a stage behind rising ones} 280 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=C1 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l33 lab=mid}
C {devices/lab_pin.sym} 0 470 0 0 {name=l34 lab=vss}
T {wire load of the inner node} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 440 0 0 {name=C2 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 320 470 0 0 {name=l36 lab=vss}
T {wire load to next stage and arbiter} 280 490 0 0 0.2 0.2 {}
