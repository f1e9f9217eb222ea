# Dead-time TDC

This IP measures the dead time of a GaN buck power stage. It is a 5-bit Vernier delay line
time-to-digital converter on IHP SG13G2 with a 62.5 ps LSB over a 2 ns window. A
delay-locked loop holds 32 (t1 - t2) to one period of the 500 MHz reference clock, so the
LSB is T_clk/32 at every supply and temperature with no trim and no lookup table. It follows
the Vernier line with DLL calibration of Dudek, Szczepański and Hatfield, "A High-Resolution
CMOS Time-to-Digital Converter Utilizing a Vernier Delay Line" (sections II.A and III), cut to
32 stages. All devices are 1.2 V sg13_lv.

```
 start --[buf]--> +------------- tdc_line (measurement, drawn) ------------------+ q[31:0], strobe
 stop  --[buf]--> | 32 x tdc_stage = buf_starved + buf_fixed + arbiter + tap_inv | ------> tdc_readout --> code, overflow, valid
                  +------------------------------^-------------------------------+
                                                 | vbn (shared by both lines)
 clk --[buf]--> replica_launch --a,b--> tdc_line (replica) --qb_end, qb_mid, strobes--> phase_detector --dir, pulse--> charge_pump
                                                 ^                                            | dir, tick              | vctrl (5 pF)
                                                 +------------ bias_mirror <------------------+------------------------+
                                                                                              v
                                                tdc_sequencer (preset, cp_en, gear) ---> locked
```

The start edge runs through 32 current-starved buffers (delay t1) and the stop edge through
32 fixed buffers (delay t2). A cross-coupled NAND arbiter in each stage records whether the stop
edge has overtaken the start edge, and the number of stages where it has not is the code. A
replica line carries one clock edge on its start chain and the edge one period later on its
stop chain. The phase detector reads the replica's end arbiter on a strobe from the stop chain
end, and its stage-21 arbiter on a strobe from the stop chain after stage 21, and pumps `vctrl`
up when either reads stop first. Through `bias_mirror`, `vctrl` sets the starving current of
both lines. The line is drawn in Magic, and the main benches simulate the extracted layout.

## Results

All figures below come from one run of the whole CI check (`.ci/run`) in a clean clone of this
repository, which ran `signoff run signoff/tdc_line.toml` (SIGNOFF PASS) and
`signoff run signoff/tdc.toml` (SIGNOFF OPEN, with only the unbuilt model, logic bench and
flow open). `tdc_tran` simulates the extracted layout of both lines with the rest of the core as
schematic, the intervals row judges that extracted line, `tdc_mismatch` and `tdc_noise` run
on the schematic, and the jitter is an estimate from .noise.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Intervals read within 1 LSB (`codes_read`) | 8 | 8 | 8 | 8 | 8 |
| Worst interval error, extracted line (`interval_error_lsb`) | 1 LSB | 0.49 | 0.52 | 0.55 | 0.52 |
| Lock error, last 40 decisions (`lock_error_pct`) | 2% | 0.49 | 0.64 | 0.99 | 0.50 |
| Lock offset, mean of the last 40 (`lock_offset_pct`) | | -0.02 | 0.11 | 0.45 | -0.15 |
| Lock time (`lock_cycles`) | 150 cycles | 88 | 86 | 53 | 118 |
| Power at 10 MHz (`power_mw`) | 5 mW | 2.62 | | | |
| End-of-line jitter, estimate from .noise (`jitter_ps`) | 6 ps | 1.93 | 2.73 | 2.10 | 1.49 |
| Detector decisions pumping the wrong way (`dir_wrong_points`) | 0 | 0 | 0 | 0 | 0 |
| Bias lag (`bias_lag_ns`) | 4 ns | 2.84 | 3.71 | 2.67 | 2.27 |
| Start chain transit at lock, extracted line (`transit_ns`) | 7.5 ns | 4.64 | 6.44 | 5.86 | 3.68 |
| INL, worst of 20 mismatch samples (`inl_max_lsb`) | 1 LSB | 0.68 | | | |
| Gain against the replica, worst of 20 (`gain_error_pct`) | 3% | 2.19 | | | |

The 2.3 ns interval read overflow at every corner. The planted faults (a one-unit `vbn`
diode, a via left out of the drawn line) were caught by the `bias_lag` row and by LVS. The
corner crossings, the start from the bias floor and the clock stop ran outside CI
(doc/crossings.rst and doc/datasheet.rst).

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 500 MHz reference, 50% duty |
| rst_n | in | asynchronous reset; low presets the loop and blanks codes |
| start, stop | in | rising edges bound the interval; both stay high at least 8 ns and return low before the next conversion |
| ibias | in | 10 uA reference current into the block |
| code[4:0] | out | interval in LSB, valid after lock |
| overflow | out | interval beyond the line |
| valid | out | one clk pulse per new code |
| locked | out | loop locked; codes are blanked until then |
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: buf_starved, buf_fixed, arbiter, tap_inv, replica_launch, phase_detector, charge_pump, bias_mirror |
| spice/ | hand-written levels above them: tdc_stage, tdc_line, tdc_core |
| layout/ | Magic Tcl script that draws tdc_line from kit devices and kit cells |
| rtl/ | tdc_sequencer, tdc_readout and tdc_ctrl in SystemVerilog |
| benches/ | ngspice benches, the d_cosim driver and the bench scripts |
| tdc/ | Python measurement code that turns simulator output into figures |
| tests/ | pytest tests, Icarus benches of the logic, and test inputs in tests/cases/ |
| signoff/ | the sign-off configurations (tdc.toml for the whole IP, tdc_line.toml for the drawn line), the locked limits and the list of open items |
| crossings/ | configurations of the corner crossings, run outside CI by `make crossings` |
| doc/ | datasheet, design review, design failures |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs
the benches at the typical, slow and fast corners of process, supply and temperature, with a
fixed-seed mismatch run where matching matters, and holds each figure to the locked limits in
`signoff/tdc.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Getting started

The machine image provides ngspice, xschem, Icarus Verilog, Magic, KLayout, Netgen, signoff and the IHP SG13G2 PDK
under `$PDK_ROOT`. Python packages are listed in requirements.txt.

Run the main bench at the typical corner:

    make all layout && signoff sim signoff/tdc.toml tdc_tran --corner tt

Build everything, run the tests and the whole sign-off (the command that CI runs):

    make check

## CPU time

One ngspice run is one thread. The times below are CPU time on this project's 8-core design
machine.

| Run | CPU | Wall | How it was measured |
|---|---|---|---|
| CI, whole (`.ci/run` in a clean clone) | 320 min | 97 min | `time bash .ci/run` |
| `tdc_tran`, one corner | 41 min for 464 ns simulated | 45 min | `signoff sim ... tdc_tran --corner ss_cold` on the same circuit before the last detector change, with other runs beside it |
| `tdc_mismatch`, one sample | 200 to 215 s | | the 20-sample run `signoff sim signoff/tdc.toml tdc_mismatch -j 2`, with other runs beside it |
| `tdc_dir`, one corner | 195 to 290 s | | `signoff sim ... tdc_dir --corner NAME` |
| `tdc_line_transit`, one corner | 88 to 130 s | | `signoff run signoff/tdc_line.toml` |
| `tdc_noise`, `tdc_bias_lag`, one corner | under 30 s | | `signoff sim` |
| `make clock_stop` at tt, outside CI | 30 min for 418 ns simulated | 30 min | `time make clock_stop`, with other runs beside it |

The CI run misses its budget of 50 minutes on 8 cores and 200 CPU minutes. `tdc_tran` ran 488
to 618 ns a corner in CI (the driver's `done` event), well past the 400 ns it is aimed at, and
the 20 mismatch samples take about 70 CPU minutes. A 2-core machine would need about 160
minutes for this CI, past CI's 120-minute limit.
