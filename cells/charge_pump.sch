v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_dir lab=dir}
C {devices/ipin.sym} -600 -370 0 0 {name=p_dirb lab=dirb}
C {devices/ipin.sym} -600 -340 0 0 {name=p_pulse lab=pulse}
C {devices/ipin.sym} -600 -310 0 0 {name=p_cp_en lab=cp_en}
C {devices/ipin.sym} -600 -280 0 0 {name=p_gear64 lab=gear64}
C {devices/ipin.sym} -600 -250 0 0 {name=p_gear8 lab=gear8}
C {devices/ipin.sym} -600 -220 0 0 {name=p_gear1 lab=gear1}
C {devices/ipin.sym} -600 -190 0 0 {name=p_preset lab=preset}
C {devices/ipin.sym} -600 -160 0 0 {name=p_ibias lab=ibias}
C {devices/iopin.sym} -600 -130 0 0 {name=p_vctrl lab=vctrl}
C {devices/iopin.sym} -600 -100 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -70 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 0 0 0 {name=XA1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 lab=pulse}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 lab=cp_en}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 lab=en}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 0 0 0 {name=XIP VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=preset}
C {devices/lab_pin.sym} 360 0 0 0 {name=l5 lab=preset_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPP
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 30 0 0 {name=l6 lab=pre_top}
C {devices/lab_pin.sym} 620 0 0 0 {name=l7 lab=preset_n}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l9 lab=vdd}
T {preset switch to the divider top, wide so that it adds little to the divider} 600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RPT
w=2u
l=6.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l160 lab=pre_top}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l161 lab=vctrl}
T {preset divider, 0.84 kOhm over 0.78 kOhm; with the switches vctrl sits at 0.45 to 0.47 vdd,} 1440 50 0 0 0.2 0.2 {}
T {near lock at every corner (0.36 to 0.61 vdd), within about 1% 16 ns from 0 V, 0.6 mA in PRESET only} 1440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 160 0 0 {name=RPB
w=2u
l=5.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l162 lab=vctrl}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l163 lab=pre_bot}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=MNP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l164 lab=pre_bot}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l165 lab=preset}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l167 lab=vss}
T {preset switch to the divider bottom, wide so that it adds little to the divider} 1440 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNB
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 940 0 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 980 30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l13 lab=vss}
T {10 uA into the pmos diode, matches the ibias diode} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPB
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 250 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} -20 220 0 0 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 20 190 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 0 {name=l17 lab=vdd}
T {pmos reference diode, long L for output resistance} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 220 0 0 {name=CF
model=cap_cmim
w=58u
l=58u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 320 190 0 0 {name=l18 lab=vctrl}
C {devices/lab_pin.sym} 320 250 0 0 {name=l19 lab=vss}
T {loop filter 5 pF, gear-1 step 0.4 mV} 280 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 220 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 640 190 0 0 {name=l20 lab=vctrl}
C {devices/lab_pin.sym} 640 250 0 0 {name=l21 lab=vss}
T {wire load} 600 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 960 220 0 0 {name=XU64 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 900 180 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 900 220 0 0 {name=l23 lab=dir}
C {devices/lab_pin.sym} 900 260 0 0 {name=l24 lab=gear64}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l25 lab=up_n64}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 0 440 0 0 {name=XD64 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 400 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} -60 440 0 0 {name=l27 lab=dirb}
C {devices/lab_pin.sym} -60 480 0 0 {name=l28 lab=gear64}
C {devices/lab_pin.sym} 60 440 0 0 {name=l29 lab=dn64}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 440 0 0 {name=MSP64
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 470 0 0 {name=l30 lab=sp64}
C {devices/lab_pin.sym} 300 440 0 0 {name=l31 lab=up_n64}
C {devices/lab_pin.sym} 340 410 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 340 440 0 0 {name=l33 lab=vdd}
T {source switch} 280 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=MCP64
l=2u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 470 0 0 {name=l34 lab=vctrl}
C {devices/lab_pin.sym} 620 440 0 0 {name=l35 lab=pbias}
C {devices/lab_pin.sym} 660 410 0 0 {name=l36 lab=sp64}
C {devices/lab_pin.sym} 660 440 0 0 {name=l37 lab=vdd}
T {up source, 80 uA} 600 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 440 0 0 {name=MCN64
l=2u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 410 0 0 {name=l38 lab=vctrl}
C {devices/lab_pin.sym} 940 440 0 0 {name=l39 lab=ibias}
C {devices/lab_pin.sym} 980 470 0 0 {name=l40 lab=sn64}
C {devices/lab_pin.sym} 980 440 0 0 {name=l41 lab=vss}
T {down sink, 80 uA} 920 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MSN64
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 0 {name=l42 lab=sn64}
C {devices/lab_pin.sym} -20 660 0 0 {name=l43 lab=dn64}
C {devices/lab_pin.sym} 20 690 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 20 660 0 0 {name=l45 lab=vss}
T {source switch} -40 710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 320 660 0 0 {name=XU8 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 260 620 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 260 660 0 0 {name=l47 lab=dir}
C {devices/lab_pin.sym} 260 700 0 0 {name=l48 lab=gear8}
C {devices/lab_pin.sym} 380 660 0 0 {name=l49 lab=up_n8}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 640 660 0 0 {name=XD8 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 580 620 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 580 660 0 0 {name=l51 lab=dirb}
C {devices/lab_pin.sym} 580 700 0 0 {name=l52 lab=gear8}
C {devices/lab_pin.sym} 700 660 0 0 {name=l53 lab=dn8}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 660 0 0 {name=MSP8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 690 0 0 {name=l54 lab=sp8}
C {devices/lab_pin.sym} 940 660 0 0 {name=l55 lab=up_n8}
C {devices/lab_pin.sym} 980 630 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 980 660 0 0 {name=l57 lab=vdd}
T {source switch} 920 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MCP8
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 910 0 0 {name=l58 lab=vctrl}
C {devices/lab_pin.sym} -20 880 0 0 {name=l59 lab=pbias}
C {devices/lab_pin.sym} 20 850 0 0 {name=l60 lab=sp8}
C {devices/lab_pin.sym} 20 880 0 0 {name=l61 lab=vdd}
T {up source, 10 uA} -40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 880 0 0 {name=MCN8
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 850 0 0 {name=l62 lab=vctrl}
C {devices/lab_pin.sym} 300 880 0 0 {name=l63 lab=ibias}
C {devices/lab_pin.sym} 340 910 0 0 {name=l64 lab=sn8}
C {devices/lab_pin.sym} 340 880 0 0 {name=l65 lab=vss}
T {down sink, 10 uA} 280 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 880 0 0 {name=MSN8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 850 0 0 {name=l66 lab=sn8}
C {devices/lab_pin.sym} 620 880 0 0 {name=l67 lab=dn8}
C {devices/lab_pin.sym} 660 910 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 660 880 0 0 {name=l69 lab=vss}
T {source switch} 600 930 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 960 880 0 0 {name=XU1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 900 840 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 900 880 0 0 {name=l71 lab=dir}
C {devices/lab_pin.sym} 900 920 0 0 {name=l72 lab=gear1}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l73 lab=up_n1}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 0 1100 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 1060 0 0 {name=l74 lab=en}
C {devices/lab_pin.sym} -60 1100 0 0 {name=l75 lab=dirb}
C {devices/lab_pin.sym} -60 1140 0 0 {name=l76 lab=gear1}
C {devices/lab_pin.sym} 60 1100 0 0 {name=l77 lab=dn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1100 0 0 {name=MSP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1130 0 0 {name=l78 lab=sp1}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l79 lab=up_n1}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l81 lab=vdd}
T {source switch} 280 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1100 0 0 {name=MCP1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1130 0 0 {name=l82 lab=vctrl}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l83 lab=pbias}
C {devices/lab_pin.sym} 660 1070 0 0 {name=l84 lab=sp1}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l85 lab=vdd}
T {up source, 1.25 uA} 600 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1100 0 0 {name=MCN1
l=2u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1070 0 0 {name=l86 lab=vctrl}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l87 lab=ibias}
C {devices/lab_pin.sym} 980 1130 0 0 {name=l88 lab=sn1}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l89 lab=vss}
T {down sink, 1.25 uA} 920 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MSN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l90 lab=sn1}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l91 lab=dn1}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l93 lab=vss}
T {source switch} -40 1370 0 0 0.2 0.2 {}
