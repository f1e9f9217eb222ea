v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_strobe lab=strobe}
C {devices/ipin.sym} -600 -370 0 0 {name=p_qb_end lab=qb_end}
C {devices/opin.sym} -600 -340 0 0 {name=p_dir lab=dir}
C {devices/opin.sym} -600 -310 0 0 {name=p_dirb lab=dirb}
C {devices/opin.sym} -600 -280 0 0 {name=p_pulse lab=pulse}
C {devices/opin.sym} -600 -250 0 0 {name=p_tick lab=tick}
C {devices/iopin.sym} -600 -220 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -190 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XFD VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=strobe}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=qb_end}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 lab=dir}
C {devices/lab_pin.sym} 90 0 0 0 {name=l5 lab=dirb}
T {captures stop-first} -40 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 320 0 0 0 {name=XFP VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 230 -20 0 0 {name=l6 lab=strobe}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 230 20 0 0 {name=l8 lab=clear_n}
C {devices/lab_pin.sym} 410 -20 0 0 {name=l9 lab=pulse}
C {devices/lab_pin.sym} 410 0 0 0 {name=l10 lab=pulse_n}
T {one-shot: set by the strobe edge, whatever its duty} 280 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 640 0 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 600 0 0 0 {name=l11 lab=pulse}
C {devices/lab_pin.sym} 680 0 0 0 {name=l12 lab=d1}
T {one-shot delay, about 0.35 ns each} 600 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 960 0 0 0 {name=XD2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 920 0 0 0 {name=l13 lab=d1}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l14 lab=d2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 220 0 0 {name=XD3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 220 0 0 {name=l15 lab=d2}
C {devices/lab_pin.sym} 40 220 0 0 {name=l16 lab=d3}
T {three and the flop give about 1.5 ns at tt} -40 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 320 220 0 0 {name=XN1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 260 200 0 0 {name=l17 lab=pulse}
C {devices/lab_pin.sym} 260 240 0 0 {name=l18 lab=d3}
C {devices/lab_pin.sym} 380 220 0 0 {name=l19 lab=clear_n}
T {clears the flop, and lets go as soon as pulse falls} 280 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 640 220 0 0 {name=XFT VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 550 200 0 0 {name=l20 lab=pulse_n}
C {devices/lab_pin.sym} 550 220 0 0 {name=l21 lab=tickb}
C {devices/lab_pin.sym} 550 240 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 730 200 0 0 {name=l23 lab=tick}
C {devices/lab_pin.sym} 730 220 0 0 {name=l24 lab=tickb}
T {toggles at the pulse end, 1.5 ns after dir settles} 600 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 220 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 960 190 0 0 {name=l25 lab=dir}
C {devices/lab_pin.sym} 960 250 0 0 {name=l26 lab=vss}
T {wire to pump and logic} 920 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 410 0 0 {name=l27 lab=pulse}
C {devices/lab_pin.sym} 0 470 0 0 {name=l28 lab=vss}
T {wire to pump} -40 490 0 0 0.2 0.2 {}
