v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_a lab=a}
C {devices/ipin.sym} -600 -370 0 0 {name=p_b lab=b}
C {devices/opin.sym} -600 -340 0 0 {name=p_q lab=q}
C {devices/opin.sym} -600 -310 0 0 {name=p_qb lab=qb}
C {devices/iopin.sym} -600 -280 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -250 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=na}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {pull-up, input side} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MP1b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 30 0 0 {name=l5 lab=na}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {pull-up, feedback side} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MN1a
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=na}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=m1}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {feedback on top, so the input sees one gate} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN1b
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=m1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {input at the bottom, same in both halves} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MP2a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 250 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 20 190 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 lab=vdd}
T {pull-up, input side} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 220 0 0 {name=MP2b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 250 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 300 220 0 0 {name=l22 lab=na}
C {devices/lab_pin.sym} 340 190 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 340 220 0 0 {name=l24 lab=vdd}
T {pull-up, feedback side} 280 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=MN2a
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 190 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 620 220 0 0 {name=l26 lab=na}
C {devices/lab_pin.sym} 660 250 0 0 {name=l27 lab=m2}
C {devices/lab_pin.sym} 660 220 0 0 {name=l28 lab=vss}
T {feedback on top, so the input sees one gate} 600 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 220 0 0 {name=MN2b
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 190 0 0 {name=l29 lab=m2}
C {devices/lab_pin.sym} 940 220 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 980 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 980 220 0 0 {name=l32 lab=vss}
T {input at the bottom, same in both halves} 920 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=q}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=na}
C {devices/lab_pin.sym} 20 410 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 440 0 0 {name=l36 lab=vdd}
T {output inverter, small load on the latch} -40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=MN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 410 0 0 {name=l37 lab=q}
C {devices/lab_pin.sym} 300 440 0 0 {name=l38 lab=na}
C {devices/lab_pin.sym} 340 470 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 340 440 0 0 {name=l40 lab=vss}
T {output inverter, small load on the latch} 280 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=MP4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 470 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} 620 440 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 660 410 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 660 440 0 0 {name=l44 lab=vdd}
T {matched to MP3} 600 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=MN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 410 0 0 {name=l45 lab=qb}
C {devices/lab_pin.sym} 940 440 0 0 {name=l46 lab=nb}
C {devices/lab_pin.sym} 980 470 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 980 440 0 0 {name=l48 lab=vss}
T {matched to MN3} 920 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l49 lab=na}
C {devices/lab_pin.sym} 0 690 0 0 {name=l50 lab=vss}
T {latch wire, 5.5 fF in the drawn line less the devices' own fringe} -40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 660 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l51 lab=nb}
C {devices/lab_pin.sym} 320 690 0 0 {name=l52 lab=vss}
T {latch wire, 5.5 fF in the drawn line less the devices' own fringe} 280 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 660 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 640 690 0 0 {name=l54 lab=vss}
T {output wire} 600 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 660 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 960 630 0 0 {name=l55 lab=qb}
C {devices/lab_pin.sym} 960 690 0 0 {name=l56 lab=vss}
T {output wire} 920 710 0 0 0.2 0.2 {}
