# tdc_line layout

`tdc_line.tcl` draws the Vernier line in Magic from the kit's device generator and places
the kit's `sg13g2_buf_2` from its GDS. `make layout` writes the .mag files and the LVS
schematic into build/layout, and `signoff run signoff/tdc_line.toml -j 2` checks DRC, LVS
and extraction and simulates the extracted line.

## Structure

A stage is two row halves that share the vdd rail. The start half (bottom) holds
`buf_starved` and the NAND half that takes `a_out`; the stop half is drawn the same way with
`buf_fixed`, the other NAND half and the tap inverter, and is placed upside down on top. The
two NAND halves are therefore mirror images about the stage's centre line. Every row half
has its NMOS row on the vss rail, a routing channel, and its PMOS row under the vdd rail.
Each transistor terminal reaches its net's Metal3 track in the channel through a Metal2
vertical. The chains run on Metal5 and vbn on Metal3 at the channel edge, all three as
straight rails along the row. The cross-coupled nodes and vss pass between the halves in
three Metal2 jumpers.

The row is an input dummy (the start half with its switches on vdd), 32 stages, an output
dummy stage and the row end (strobe buffers, the kit buffer and the stop chain's end load),
all in one orientation. Until the tap inverter has its own xschem cell, `tap_inv.spice`
stands in for it in the LVS schematic.

Every width, length and finger count is a variable at the top of the script, and every
position is computed from them. `make layout-alt` draws a second size set (starvers 3 um by
4 um in two fingers, switches 2 um in two fingers) into build/layout_alt, which is checked
with `signoff run signoff/tdc_line.toml -D layout_dir=build/layout_alt --only drc,lvs`.

## Results

From the extracted layout, `signoff run signoff/tdc_line.toml -j 2`, vbn held at 0.65 V:

| Corner | Start transit (ns) | Stop transit (ns) | t1 - t2 (ps) |
|---|---|---|---|
| tt | 8.70 | 5.29 | 106.5 |
| ss_hot | 12.80 | 9.19 | 113.0 |
| ss_cold | 12.69 | 7.98 | 147.2 |
| ff_cold | 5.97 | 3.26 | 84.7 |

The schematic gives 80.4 ps at tt (6.83 ns and 4.26 ns), 79.7 ps at ss_hot, 113.0 ps at
ss_cold and 68.8 ps at ff_cold with the same deck (`--schematic`). Extraction gives each
start chain node about 4.5 fF of wiring and each stop chain node about 5.4 fF, against the
schematic's 1.2 fF wire load, so the stage delays grow by about a quarter. At ss_cold the
extracted line misses the 125 ps bound of its row.

The line is 783.1 um by 15.6 um, and a stage 21.4 um wide.

![Both ends of the drawn line](../doc/tdc_line_layout.png)
