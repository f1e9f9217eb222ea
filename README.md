# Dead-time TDC

This IP measures the dead time of a GaN buck power stage. It is a 5-bit Vernier delay line
time-to-digital converter on IHP SG13G2 with a 62.5 ps LSB over a 2 ns window. A
delay-locked loop holds 32 (t1 - t2) to one period of the 500 MHz reference clock, so the
LSB is T_clk/32 at every supply and temperature with no trim and no lookup table. It follows
the Vernier line with DLL calibration of Dudek, Szczepański and Hatfield, "A High-Resolution
CMOS Time-to-Digital Converter Utilizing a Vernier Delay Line" (sections II.A and III), cut to
32 stages. All devices are 1.2 V sg13_lv.

```
 start --[buf]--> +------------- tdc_line (measurement) --------------+ q[31:0], strobe
 stop  --[buf]--> | 32 x tdc_stage = buf_starved + buf_fixed + arbiter | --------> tdc_readout --> code, overflow, valid
                  +--------------------------^--------------------------+
                                             | vbn (shared by both lines)
 clk --[buf]--> replica_launch --a,b--> tdc_line (replica) --qb_end, strobe--> phase_detector --dir, pulse--> charge_pump
                                             ^                                     | dir, tick              | vctrl (5 pF)
                                             +------------ bias_mirror <-----------+------------------------+
                                                                                   v
                                           tdc_sequencer (preset, cp_en, gear) ---> locked
```

The start edge runs through 32 current-starved buffers (delay t1) and the stop edge through
32 fixed buffers (delay t2). A cross-coupled NAND arbiter in each stage records whether the stop
edge has overtaken the start edge, and the number of stages where it has not is the code. A
replica line carries one clock edge on its start chain and the edge one period later on its
stop chain. Its end arbiter is the bang-bang phase detector of the loop, which pumps `vctrl`
and, through `bias_mirror`, sets the starving current of both lines.

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 500 MHz reference, 50% duty |
| rst_n | in | asynchronous reset; low presets the loop and blanks codes |
| start, stop | in | rising edges bound the interval; both stay high at least 12 ns and return low before the next conversion |
| ibias | in | 10 uA reference current into the block |
| code[4:0] | out | interval in LSB, valid after lock |
| overflow | out | interval beyond the line |
| valid | out | one clk pulse per new code |
| locked | out | loop locked; codes are blanked until then |
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: buf_starved, buf_fixed, arbiter, replica_launch, phase_detector, charge_pump, bias_mirror |
| spice/ | hand-written levels above them: tdc_stage, tdc_line, tdc_core |
| rtl/ | tdc_sequencer, tdc_readout and tdc_ctrl in SystemVerilog |
| benches/ | ngspice benches, the d_cosim driver and the bench scripts |
| tdc/ | Python measurement code that turns simulator output into figures |
| tests/ | pytest tests, Icarus benches of the logic, and test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | datasheet, design review, design failures |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs
the benches at the typical, slow and fast corners of process, supply and temperature, with a
fixed-seed mismatch run where matching matters, and holds each figure to the locked limits in
`signoff/tdc.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## Getting started

The machine image provides ngspice, xschem, Icarus Verilog, signoff and the IHP SG13G2 PDK
under `$PDK_ROOT`. Python packages are listed in requirements.txt.

Run the main bench at the typical corner:

    make all && signoff sim signoff/tdc.toml tdc_tran --corner tt

Build everything, run the tests and the whole sign-off (the command that CI runs):

    make check

## CPU time

CPU_TABLE
