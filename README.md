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

All figures below come from the schematic (xschem leaf cells with the kit's junction areas and
cparasitic wire loads, hand-written SPICE above them). No block is drawn yet.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Intervals read within 1 LSB (`codes_read`) | 8 | 8 (1) | 8 (1) | 8 (1) | 8 (1) |
| Worst interval error (`interval_error_lsb`) | 1 LSB | 0.47 (1) | 0.85 (1) | 0.45 (1) | 0.47 (1) |
| 2.3 ns read as overflow (`overflow_read`) | | yes (1) | yes (1) | yes (1) | yes (1) |
| Lock error, last 40 decisions (`lock_error_pct`) | 2% | 0.99 (1) | 1.54 (1) | 1.11 (1) | 1.42 (1) |
| Lock time (`lock_cycles`) | 150 cycles | 126 (1) | 114 (1) | 73 (1) | 146 (1) |
| Power at 10 MHz (`power_mw`) | 5 mW | 2.12 (1) | 1.53 (1) | 1.98 (1) | 2.90 (1) |
| End-of-line jitter, estimate from .noise (`jitter_ps`) | 6 ps | 3.03 | 5.36 | 3.30 | 2.07 |
| INL, worst of 20 mismatch samples (`inl_max_lsb`) | 1 LSB | 1.013, missed (2) | | | |
| Gain against the replica, worst of 20 (`gain_error_pct`) | 3% | 3.034, missed (2) | | | |

All figures come from the whole CI check (`.ci/run`) in a clean clone of this repository, run
once on the design machine, which ran `signoff run signoff/tdc.toml`.

1. signoff voided the `tdc_tran` runs. The Icarus shim of d_cosim printed "Error: time
   reversal" at the driver's edges (40 times at tt, 8 at ss_hot, 16 at ss_cold, 9 at
   ff_cold), and signoff voids any run with an ngspice error. The figures in the table were read back from those
   runs with `python3 -m tdc.tran_post RUN_FOLDER`. Verilog runs ahead to the time ngspice asks
   for and cannot step back when ngspice then rejects that step. The driver reads its edges
   back from the nets and found none missing or misplaced in these runs. Letting the driver's
   edges follow an input event, so that the Verilog side never holds a future output, is the
   next step.
2. `tdc_mismatch`, 20 fixed-seed samples at tt. Each row misses at one sample (INL at sample
   13, gain at sample 6). The stage resolution varies by 4.5 ps (one sigma) from stage to
   stage, against 2 ps budgeted, so the buffers' small devices need more area.
   `doc/benches_mismatch.rst` has the whole run.

These rows are therefore open in `signoff/pending`, together with the intervals row, which
judges the drawn line, and every part that is not built yet. The verdict is SIGNOFF OPEN.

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
| crossings/ | configuration of the corner crossings, run outside CI by `make crossings` |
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

One ngspice run is one thread. The times below are user CPU on this project's 8-core design
machine, for the runs named.

| Bench | Runs in CI | CPU a run | Run that measured it |
|---|---|---|---|
| tdc_tran | 4 corners | 41 min at ss_hot and ss_cold, about 55 min at tt and 78 min at ff_cold, for the whole sequence (750 to 860 ns simulated) | `signoff sim ... tdc_tran --corner NAME`, and the CI check |
| tdc_tran, first 30 ns | | 2.3 min with trapezoidal integration and KLU, 6.5 min with gear and reltol 1e-4 | hand runs while choosing the options |
| tdc_noise | 4 corners | 12 to 15 s | `signoff sim ... tdc_noise --corner NAME` |
| tdc_mismatch | 20 samples at tt | 346 to 398 s a sample | `signoff sim signoff/tdc.toml tdc_mismatch` |
| pytest | once | about 40 s (the ngspice smoke run of the logic takes most of it) | `make test` |
| CI, whole | once | 82 min wall, 335 min of CPU on 8 cores | `.ci/run` in a clean clone |
