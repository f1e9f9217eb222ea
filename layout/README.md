# tdc_line layout

`tdc_line.tcl` draws the Vernier line in Magic from the kit's device generator and places
the kit's standard cells from their GDS. `make layout` writes the .mag files and the LVS
schematic into build/layout, and `signoff run signoff/tdc_line.toml -j 2` checks DRC, LVS
and extraction and simulates the extracted line.

## Structure

A stage is two row halves that share the vdd rail. The start half (bottom) holds
`buf_starved` and the NAND half that takes `a_out`. The stop half holds `buf_fixed`, the other
NAND half and the tap inverter, and is drawn the same way and placed upside down on top, so
the two NAND halves are mirror images about the stage's centre line. Each half has its NMOS
row on the vss rail, a two-track channel, and its PMOS row under the vdd rail. The columns
run from left to right in this order:

| Columns | Nets on their gates |
|---|---|
| first inverter, its starver | chain input, `vbn` (or vdd) |
| NAND output inverter | latch node |
| jumpers for the latch nodes, with the vss jumper between them | |
| second starver, second inverter | `vbn` (or vdd), inner node `mid` |
| NAND input pair, feedback pair | chain output, other latch node |
| tap inverter and its drop (stop half only) | chain output |

A chain node therefore runs from one half's second inverter across the NAND pair and the tap
to the next half's first inverter, and the inner node spans the half. Both use the channel
between the rows, where each terminal reaches its Metal3 track by a short Metal2 step. The
second inverter and its starver are drawn with the drain on the right and their gates jogged
left, away from the chain. The start half has the tap's gate pads and vertical without the
transistors, so both chains carry the same wiring.

The other nets run on Metal3 over the rows. The latch nodes and the arbiter outputs lie over
the PMOS row, next to the Metal2 jumpers that take the latch nodes to the other half. Each
half puts its NAND output on the first of these tracks and the feedback on the third, so the
two latch nodes keep a track apart. `vbn` and the tap outputs lie over the NMOS row. Every
stop half drops its tap output in Metal2 to the line's top edge.

The row is an input dummy (the start half with its switches on vdd), 32 stages, an output
dummy stage and the row end (the four strobe buffers and `sg13g2_buf_2` of the measurement
strobe). The two stop-chain strobes (`sg13g2_inv_1`, `sg13g2_dlygate4sd1_1` and
`sg13g2_buf_2`) sit above the stop halves of stages 21 and 32, on a vss rail joined to the
line's. Each takes its stage's tap drop, and gets vdd over Metal5 from the stage's centre
rail, where it crosses the next stage's first starver. The mid stage is set by `mid_stage`,
which also places the `qb_mid` port.

Every width, length and finger count is a variable at the top of the script, and every
position is computed from them, including the heights of the rows and the channel. The
starver under the first inverter (`starve_w`, 4 um) and the one under the second inverter
(`starve2_w`, 4.15 um) have their own widths, and the NMOS row is as tall as the wider one.
`make layout-alt` draws a second size set (switches, inverter PMOS and starvers in two
fingers) into build/layout_alt, which is checked with
`signoff run signoff/tdc_line.toml -D layout_dir=build/layout_alt --only drc,lvs`.

## Results

The line is 646.9 um by 20.7 um, 25.4 um over the stop-chain strobe cells (16,426 um2 in its
bounding box), and a stage is 17.9 um wide. DRC takes 15 to 19 s, LVS 5 to 7 s and
extraction 5 to 7 s. The transit bench takes 88 s of CPU at tt, 118 s at ss_hot, 130 s at
ss_cold and 107 s at ff_cold.

Extraction puts this wiring on each node of a measuring stage (Magic, capacitance only, to
ground and to other nets together, in parentheses on stages 21 and 32 under the strobe
cells):

| Node | Wiring (fF) |
|---|---|
| start chain node (`a1` to `a32`) | 3.66 |
| stop chain node (`b1` to `b32`) | 3.85 (3.87) |
| inner node of `buf_starved` | 3.13 |
| inner node of `buf_fixed` | 3.16 |
| starver drain (`s1`, `s2`) | 0.84 to 0.86 |
| latch nodes `na`, `nb` | 5.51, 5.56 |
| arbiter outputs `q`, `qb` | 0.66, 0.79 |
| tap output | 1.18 (1.80) |

The stop chain node carries 0.2 fF more than the start chain node, most of it the tap
inverter's own gate-to-output coupling. About a third of each chain node is coupling to the
rails and `vbn`, and much of the rest lies inside the devices' contact strips and gate pads.

`tdc_line_transit` finds the lock point of the line itself: a secant on the `vbn` source
(through 1 kOhm) until 32 (t1 - t2) is 2 ns within 2 ps, with runs that stop once the start
edge has left the output dummy. From the extracted layout, `signoff run signoff/tdc_line.toml
-j 2`, and from the schematic with its 1.2 fF wire loads, `signoff sim signoff/tdc_line.toml
tdc_line_transit --schematic --corner NAME`:

| Corner | Lock `vbn` (V) | t1 (ps) | t2 (ps) | Transit 32 t1 (ns) | Schematic: `vbn`, t1, t2, transit |
|---|---|---|---|---|---|
| tt | 0.594 | 144.9 | 82.3 | 4.64 | 0.601, 148.9, 86.4, 4.76 |
| ss_hot | 0.618 | 201.4 | 138.9 | 6.44 | 0.621, 205.6, 143.1, 6.58 |
| ss_cold | 0.633 | 183.0 | 120.5 | 5.86 | 0.635, 186.5, 124.0, 5.97 |
| ff_cold | 0.558 | 114.9 | 52.4 | 3.68 | 0.569, 118.5, 56.1, 3.79 |

The transit row (at most 7.5 ns at every corner) is met with 1.06 ns to spare at ss_hot.
The extracted line is faster than its schematic at every corner (t1 by 2 to 3%, t2 by 3 to
7%), although its wiring is three times the schematic's wire load. The kit's MOS model adds
its own overlap fringe when pre_layout=1 (the schematic) and leaves it to the extraction
when pre_layout=0, so the schematic's 1.2 fF already stands for more than 1.2 fF of drawn
wire.

The bench times rising edges only. A rising chain node is pulled up by the second inverter's
PMOS after the inner node has fallen through the first starver, so the second starver is
not in the path of these edges, and widening it from 4 um to 4.15 um left the figures above
unchanged to within their last digit. It sets the falling edges, which this bench does not
measure.

![Both ends of the drawn line](../doc/tdc_line_layout.png)
