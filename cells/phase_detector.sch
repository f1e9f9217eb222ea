v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_strobe_stop lab=strobe_stop}
C {devices/ipin.sym} -600 -370 0 0 {name=p_strobe_mid lab=strobe_mid}
C {devices/ipin.sym} -600 -340 0 0 {name=p_qb_end lab=qb_end}
C {devices/ipin.sym} -600 -310 0 0 {name=p_qb_mid lab=qb_mid}
C {devices/opin.sym} -600 -280 0 0 {name=p_dir lab=dir}
C {devices/opin.sym} -600 -250 0 0 {name=p_dirb lab=dirb}
C {devices/opin.sym} -600 -220 0 0 {name=p_pulse lab=pulse}
C {devices/opin.sym} -600 -190 0 0 {name=p_tick lab=tick}
C {devices/iopin.sym} -600 -160 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -130 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XFE VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=strobe_stop}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=qb_end}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l4 lab=end_stop}
C {devices/lab_pin.sym} 90 0 0 0 {name=l5 lab=end_start}
T {end capture, stop first from T to past 2T} -40 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 320 0 0 0 {name=XFM VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 230 -20 0 0 {name=l6 lab=strobe_mid}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 lab=qb_mid}
C {devices/lab_pin.sym} 230 20 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 410 -20 0 0 {name=l9 lab=mid_stop}
C {devices/lab_pin.sym} 410 0 0 0 {name=l10 lab=mid_start}
T {stage-21 capture, stop first from 1.52 T up past the bias floor} 280 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 640 0 0 0 {name=XFH VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 550 -20 0 0 {name=l11 lab=strobe_stop}
C {devices/lab_pin.sym} 550 0 0 0 {name=l12 lab=mid_stop}
C {devices/lab_pin.sym} 550 20 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 730 -20 0 0 {name=l14 lab=mid_held}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 lab=mid_heldb}
T {retimes the stage-21 read to the end capture. The next stage-21 read comes 2T - 11 t2
after the end capture, and dir must not change under the pump pulse} 600 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 960 0 0 0 {name=XOR VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l16 lab=end_stop}
C {devices/lab_pin.sym} 900 20 0 0 {name=l17 lab=mid_held}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=dir}
T {too slow when either reads stop first} 920 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1280 0 0 0 {name=XNOR VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l19 lab=end_stop}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l20 lab=mid_held}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l21 lab=dirb}
T {complement, no later than dir} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 220 0 0 {name=XDP VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 220 0 0 {name=l22 lab=strobe_stop}
C {devices/lab_pin.sym} 40 220 0 0 {name=l23 lab=pump_clk}
T {holds the pump shut until dir has passed the or2. A shorter delay cell left dir only 45 ps ahead of the pulse at tt} -40 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 320 220 0 0 {name=XFP VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 230 200 0 0 {name=l24 lab=pump_clk}
C {devices/lab_pin.sym} 230 220 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 230 240 0 0 {name=l26 lab=clear_n}
C {devices/lab_pin.sym} 410 200 0 0 {name=l27 lab=pulse}
C {devices/lab_pin.sym} 410 220 0 0 {name=l28 lab=pulse_n}
T {one-shot: set by the end capture's strobe edge, whatever its duty} 280 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 640 220 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 600 220 0 0 {name=l29 lab=pulse}
C {devices/lab_pin.sym} 680 220 0 0 {name=l30 lab=d1}
T {one-shot delay, about 0.35 ns each} 600 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 960 220 0 0 {name=XD2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 920 220 0 0 {name=l31 lab=d1}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l32 lab=d2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1280 220 0 0 {name=XD3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l33 lab=d2}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l34 lab=d3}
T {three and the flop give about 1.5 ns at tt} 1240 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 440 0 0 {name=XN1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -60 420 0 0 {name=l35 lab=pulse}
C {devices/lab_pin.sym} -60 460 0 0 {name=l36 lab=d3}
C {devices/lab_pin.sym} 60 440 0 0 {name=l37 lab=clear_n}
T {clears the flop, and lets go as soon as pulse falls} -40 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 320 440 0 0 {name=XFT VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 230 420 0 0 {name=l38 lab=pulse_n}
C {devices/lab_pin.sym} 230 440 0 0 {name=l39 lab=tickb}
C {devices/lab_pin.sym} 230 460 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 410 420 0 0 {name=l41 lab=tick}
C {devices/lab_pin.sym} 410 440 0 0 {name=l42 lab=tickb}
T {toggles at the pulse end, 1.5 ns after dir settles} 280 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 440 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 0 {name=l43 lab=dir}
C {devices/lab_pin.sym} 640 470 0 0 {name=l44 lab=vss}
T {wire to pump and logic} 600 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 440 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 960 410 0 0 {name=l45 lab=pulse}
C {devices/lab_pin.sym} 960 470 0 0 {name=l46 lab=vss}
T {wire to pump} 920 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 440 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l47 lab=dirb}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l48 lab=vss}
T {wire to pump} 1240 490 0 0 0.2 0.2 {}
