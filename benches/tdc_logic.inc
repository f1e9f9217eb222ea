* Lock sequencer, read-out and conversion driver in d_cosim, with bridges and output buffers
*
* The d_cosim input list is din[4:0], fb[1:0] and q[31:0], and the output list is dout[15:0].
* Each port is listed most significant bit first. Icarus ports are limited to 32 bits, so
* the inputs take three ports, in declaration order.
*
*   input   net       port bit      output   net         port bit
*   0       clk       din[4]        0        preset      dout[15]
*   1       rst_n     din[3]        1        cp_en       dout[14]
*   2       tick      din[2]        2        gear64      dout[13]
*   3       dir       din[1]        3        gear8       dout[12]
*   4       strobe    din[0]        4        gear1       dout[11]
*   5, 6    start,    fb[1:0]       5        locked      dout[10]
*           stop                    6        valid       dout[9]
*   7..38   q31..q0   q[31:0]       7..11    code4..0    dout[8:4]
*                                   12       overflow    dout[3]
*                                   13       start       dout[2]
*                                   14       stop        dout[1]
*                                   15       done        dout[0]
*
* start and stop come back from the buffered driver outputs, so the driver can check
* the edges that really reached the nets.
* The including deck supplies vdd, vss and the kit MOS models. The .vvp is built from
* benches/ and rtl/ with iverilog -g2012.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Input bridges
alogic_in
+ [ clk rst_n tick dir strobe start stop
+   q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+   q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ]
+ [ logic_clk_dig logic_rst_n_dig logic_tick_dig logic_dir_dig logic_strobe_dig
+   logic_start_fb_dig logic_stop_fb_dig
+   logic_q31_dig logic_q30_dig logic_q29_dig logic_q28_dig logic_q27_dig logic_q26_dig
+   logic_q25_dig logic_q24_dig logic_q23_dig logic_q22_dig logic_q21_dig logic_q20_dig
+   logic_q19_dig logic_q18_dig logic_q17_dig logic_q16_dig logic_q15_dig logic_q14_dig
+   logic_q13_dig logic_q12_dig logic_q11_dig logic_q10_dig logic_q9_dig logic_q8_dig
+   logic_q7_dig logic_q6_dig logic_q5_dig logic_q4_dig logic_q3_dig logic_q2_dig
+   logic_q1_dig logic_q0_dig ]
+ logic_adc
.model logic_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* Logic
alogic
+ [ logic_clk_dig logic_rst_n_dig logic_tick_dig logic_dir_dig logic_strobe_dig
+   logic_start_fb_dig logic_stop_fb_dig
+   logic_q31_dig logic_q30_dig logic_q29_dig logic_q28_dig logic_q27_dig logic_q26_dig
+   logic_q25_dig logic_q24_dig logic_q23_dig logic_q22_dig logic_q21_dig logic_q20_dig
+   logic_q19_dig logic_q18_dig logic_q17_dig logic_q16_dig logic_q15_dig logic_q14_dig
+   logic_q13_dig logic_q12_dig logic_q11_dig logic_q10_dig logic_q9_dig logic_q8_dig
+   logic_q7_dig logic_q6_dig logic_q5_dig logic_q4_dig logic_q3_dig logic_q2_dig
+   logic_q1_dig logic_q0_dig ]
+ [ logic_preset_dig logic_cp_en_dig logic_gear64_dig logic_gear8_dig logic_gear1_dig
+   logic_locked_dig logic_valid_dig logic_code4_dig logic_code3_dig logic_code2_dig
+   logic_code1_dig logic_code0_dig logic_overflow_dig logic_start_dig logic_stop_dig
+   logic_done_dig ]
+ logic_cosim
.model logic_cosim d_cosim simulation="ivlng" delay=60p
+ sim_args=["$ROOT/build/rtl/tdc_bench_top.vvp"]

* Output bridges
alogic_out
+ [ logic_preset_dig logic_cp_en_dig logic_gear64_dig logic_gear8_dig logic_gear1_dig
+   logic_locked_dig logic_valid_dig logic_code4_dig logic_code3_dig logic_code2_dig
+   logic_code1_dig logic_code0_dig logic_overflow_dig logic_start_dig logic_stop_dig
+   logic_done_dig ]
+ [ logic_preset_dac logic_cp_en_dac logic_gear64_dac logic_gear8_dac logic_gear1_dac
+   logic_locked_dac logic_valid_dac logic_code4_dac logic_code3_dac logic_code2_dac
+   logic_code1_dac logic_code0_dac logic_overflow_dac logic_start_dac logic_stop_dac
+   logic_done_dac ]
+ logic_dac
.model logic_dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p

* Output buffers
xlogic_preset   preset   logic_preset_dac   vdd vss sg13g2_buf_1
xlogic_cp_en    cp_en    logic_cp_en_dac    vdd vss sg13g2_buf_1
xlogic_gear64   gear64   logic_gear64_dac   vdd vss sg13g2_buf_1
xlogic_gear8    gear8    logic_gear8_dac    vdd vss sg13g2_buf_1
xlogic_gear1    gear1    logic_gear1_dac    vdd vss sg13g2_buf_1
xlogic_locked   locked   logic_locked_dac   vdd vss sg13g2_buf_1
xlogic_valid    valid    logic_valid_dac    vdd vss sg13g2_buf_1
xlogic_code4    code4    logic_code4_dac    vdd vss sg13g2_buf_1
xlogic_code3    code3    logic_code3_dac    vdd vss sg13g2_buf_1
xlogic_code2    code2    logic_code2_dac    vdd vss sg13g2_buf_1
xlogic_code1    code1    logic_code1_dac    vdd vss sg13g2_buf_1
xlogic_code0    code0    logic_code0_dac    vdd vss sg13g2_buf_1
xlogic_overflow overflow logic_overflow_dac vdd vss sg13g2_buf_1
xlogic_start    start    logic_start_dac    vdd vss sg13g2_buf_1
xlogic_stop     stop     logic_stop_dac     vdd vss sg13g2_buf_1
xlogic_done     done     logic_done_dac     vdd vss sg13g2_buf_1
