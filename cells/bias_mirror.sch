v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_vctrl lab=vctrl}
C {devices/iopin.sym} -600 -370 0 0 {name=p_ibias lab=ibias}
C {devices/opin.sym} -600 -340 0 0 {name=p_vbn lab=vbn}
C {devices/iopin.sym} -600 -310 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIB
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {10 uA reference diode} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MFL
l=2u
w=33.6u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=pin}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {floor 168 uA, 336 uA after the mirror, holds 32(t1 - t2) near 2 to 2.5 T at any vctrl} 280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MDG
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=pin}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=vctrl}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=src}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {vctrl to current, wide for a small Vgs shift} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RDG
w=2u
l=7.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l13 lab=src}
C {devices/lab_pin.sym} 960 30 0 0 {name=l14 lab=vss}
T {degeneration, the preset current puts 32(t1 - t2) at 0.3 to 0.6 T} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPD
l=0.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 250 0 0 {name=l15 lab=pin}
C {devices/lab_pin.sym} -20 220 0 0 {name=l16 lab=pin}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l18 lab=vdd}
T {mirror input, wide for headroom at 1.08 V} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 220 0 0 {name=MPO
l=0.5u
w=160u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 250 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} 300 220 0 0 {name=l20 lab=pin}
C {devices/lab_pin.sym} 340 190 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 340 220 0 0 {name=l22 lab=vdd}
T {mirror output 1:2} 280 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 220 0 0 {name=MND
l=1u
w=28u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 190 0 0 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 620 220 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 660 250 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 660 220 0 0 {name=l26 lab=vss}
T {7 starver units, gm of 2.5 to 4 mS at lock holds the bias lag within 4 ns} 600 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 220 0 0 {name=CD
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 960 190 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 960 250 0 0 {name=l28 lab=vss}
T {0.5 pF vbn decoupling, more would slow the bias path} 920 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 0 470 0 0 {name=l30 lab=vss}
T {vbn wire along both lines} -40 490 0 0 0.2 0.2 {}
