v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_clk lab=clk}
C {devices/opin.sym} -600 -370 0 0 {name=p_a lab=a}
C {devices/opin.sym} -600 -340 0 0 {name=p_b lab=b}
C {devices/iopin.sym} -600 -310 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XFA VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=an}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 lab=a}
C {devices/lab_pin.sym} 90 0 0 0 {name=l5 lab=an}
T {toggles, a = clk/2} -40 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 320 0 0 0 {name=XFB VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 230 -20 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 230 20 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 410 -20 0 0 {name=l9 lab=b}
C {devices/lab_pin.sym} 410 0 0 0 {name=l10 lab=bn}
T {same cell, b is a one period later} 280 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 640 0 0 0 {name=XDA VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 550 -20 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 550 0 0 0 {name=l12 lab=bn}
C {devices/lab_pin.sym} 550 20 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 730 -20 0 0 {name=l14 lab=nc1}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 lab=nc2}
T {dummy D load on bn, as an sees on XFA} 600 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 960 0 0 0 {name=XDB VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 870 -20 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 870 0 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 870 20 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1050 -20 0 0 {name=l19 lab=nc3}
C {devices/lab_pin.sym} 1050 0 0 0 {name=l20 lab=nc4}
T {dummy D load on b, as a sees on XFB} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 220 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} 0 250 0 0 {name=l22 lab=vss}
T {wire to the start chain} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 220 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 320 190 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 320 250 0 0 {name=l24 lab=vss}
T {same wire to the stop chain} 280 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 220 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 640 190 0 0 {name=l25 lab=clk}
C {devices/lab_pin.sym} 640 250 0 0 {name=l26 lab=vss}
T {clock wire} 600 270 0 0 0.2 0.2 {}
