Smoke test of the TDC logic in d_cosim with behavioural stand-ins for the loop and the line

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include tdc_logic.inc

vdd vdd 0 1.2
vss vss 0 0

* Clock and reset
vclk clk 0 pulse(0 1.2 0.5n 50p 50p 0.95n 2n)
vrst rst_n 0 pwl(0 0 20n 0 20.05n 1.2)

* Replica stand-in
* tick toggles every 4.005 ns, so its phase drifts against clk. dir holds start-first until
* 119 ns and then reverses at every decision, 1.5 ns ahead of each tick edge.
vtick tick 0 pulse(0 1.2 0.8n 50p 50p 3.955n 8.01n)
vdir dir 0 pulse(0 1.2 119.45n 50p 50p 3.955n 8.01n)

* Measurement line stand-in
* span integrates start minus stop at 1 V/ns, so it holds the interval in ns while both are
* high and returns to zero as they fall. q[k] is set once span passes (k + 1) LSB, and strobe
* is start delayed 2.5 ns by a matched ideal line.
bspan 0 span i=1m*(v(start) - v(stop))/1.2
cspan span 0 1p
rspan span 0 1g
* Between conversions, with both inputs low, span is cleared in about 0.1 ns so that no
* integration residue carries into the next conversion.
bclear span 0 i=((v(start) < 0.1) && (v(stop) < 0.1)) ? v(span)*10m : 0
bstart_copy start_copy 0 v=v(start)
tstrobe start_copy 0 strobe 0 z0=50 td=2.5n
rstrobe strobe 0 50
bq0  q0  0 v=1.2*(v(span) > 0.0625)
bq1  q1  0 v=1.2*(v(span) > 0.125)
bq2  q2  0 v=1.2*(v(span) > 0.1875)
bq3  q3  0 v=1.2*(v(span) > 0.25)
bq4  q4  0 v=1.2*(v(span) > 0.3125)
bq5  q5  0 v=1.2*(v(span) > 0.375)
bq6  q6  0 v=1.2*(v(span) > 0.4375)
bq7  q7  0 v=1.2*(v(span) > 0.5)
bq8  q8  0 v=1.2*(v(span) > 0.5625)
bq9  q9  0 v=1.2*(v(span) > 0.625)
bq10 q10 0 v=1.2*(v(span) > 0.6875)
bq11 q11 0 v=1.2*(v(span) > 0.75)
bq12 q12 0 v=1.2*(v(span) > 0.8125)
bq13 q13 0 v=1.2*(v(span) > 0.875)
bq14 q14 0 v=1.2*(v(span) > 0.9375)
bq15 q15 0 v=1.2*(v(span) > 1)
bq16 q16 0 v=1.2*(v(span) > 1.0625)
bq17 q17 0 v=1.2*(v(span) > 1.125)
bq18 q18 0 v=1.2*(v(span) > 1.1875)
bq19 q19 0 v=1.2*(v(span) > 1.25)
bq20 q20 0 v=1.2*(v(span) > 1.3125)
bq21 q21 0 v=1.2*(v(span) > 1.375)
bq22 q22 0 v=1.2*(v(span) > 1.4375)
bq23 q23 0 v=1.2*(v(span) > 1.5)
bq24 q24 0 v=1.2*(v(span) > 1.5625)
bq25 q25 0 v=1.2*(v(span) > 1.625)
bq26 q26 0 v=1.2*(v(span) > 1.6875)
bq27 q27 0 v=1.2*(v(span) > 1.75)
bq28 q28 0 v=1.2*(v(span) > 1.8125)
bq29 q29 0 v=1.2*(v(span) > 1.875)
bq30 q30 0 v=1.2*(v(span) > 1.9375)
bq31 q31 0 v=1.2*(v(span) > 2)

.control
set num_threads=1
stop when v(done) > 0.6
tran 25p 1000n 0 25p
rusage time

* Edge placement at the bridge outputs
let index = 1
while index <= 17
  unlet start_time stop_time x_ps start_ns
  meas tran start_time when v(logic_start_dac)=0.6 rise=$&index
  meas tran stop_time when v(logic_stop_dac)=0.6 rise=$&index
  let x_ps = (stop_time - start_time)*1e12
  let start_ns = start_time*1e9
  echo smoke_edges index=$&index start_ns=$&start_ns x_ps=$&x_ps
  let index = index + 1
end
let end_ns = time[length(time) - 1]*1e9
echo smoke_end t_ns=$&end_ns
.endc

.end
