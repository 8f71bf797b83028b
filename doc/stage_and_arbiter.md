# Switch stage and arbiter

`topsal_stage` and `topsal_arbiter` are the two cells that every path of the PUF passes through. Both are drawn by Magic Tcl generators in `layout/` from the kit table and `design/<kit>/sizes.tcl`, and their SPICE schematics are written apart from the layout by `netlist/cells.tcl`. This note covers SKY130 and, in its last section, the first SG13G2 drawing.

## Circuits

The stage is two identical halves, one for each path. A half holds a transmission-gate 2:1 mux into node `m`, an inverter from `m` to the half's output, and its own select buffer of two inverters (`c` to `sb` to `s`). With `c` low the top half passes `in_t` and the bottom half `in_b`. With `c` high they pass the other path's input, which reaches them through the crossover window. The stage inverts, so the edge direction alternates along the chain. Each half has its own select buffer so that the two halves are exact mirror images, and `c` is loaded by two inverter gates only.

The arbiter is a cross-coupled NAND latch. In each NAND the input transistor sits next to the output node, so the first input edge pulls its own latch node down at once, and the feedback transistor sits next to ground. An inverter on each latch node gives `r` (high when `in_t` rose first) and `rb`. At rest both inputs are low and both latch nodes high.

| Cell | Port | Direction | Meaning |
|---|---|---|---|
| `topsal_stage` | `in_t`, `in_b` | input | path inputs |
| | `c` | input | select: low passes straight, high crosses |
| | `out_t`, `out_b` | output | inverted path outputs |
| | `vdd`, `vss` | supply | |
| `topsal_arbiter` | `in_t`, `in_b` | input | path inputs, low at rest |
| | `r` | output | high when `in_t` rose first |
| | `rb` | output | high when `in_b` rose first |
| | `vdd`, `vss` | supply | |

The sizes and the hand analysis behind them are in the note *Sizing of the switch stage and the arbiter*.

## Layout

Each cell is drawn as its top half, and the bottom half is the same drawing mirrored about the horizontal axis, devices included (the bottom half places the same device cells upside down). A half has a row of nMOS next to the axis and a row of pMOS above it. The nMOS gate contacts face up and the pMOS gate contacts face down, so every gate pad lies in the channel between the rows, where four horizontal metal2 tracks run. Source and drain pads reach vertical metal1 wires in the gaps between the columns, and supply pads run straight to their rails. The ground rail and its substrate tap run along the inner edge of each half, the supply rail and its well tap along the outer edge. A metal1 strap joins the two ground rails and a metal3 strap the two supply rails, so each cell is connected on its own.

The two path wires cross the axis in a window at the left end of each cell (the path inputs in the stage, the latch nodes in the arbiter). A Manhattan crossing that is a mirror image of itself is not possible, so the window is drawn to be its own image under the mirror combined with an exchange of metal1 and metal2:

- The top wire enters at the window's upper edge on both metals, strapped, runs on metal1 down and along a run just above the axis, changes to metal2 at a via before the crossing, crosses the axis on metal2, changes back to metal1 at a via after the crossing, and leaves at the lower edge on both metals.
- The bottom wire is its mirror image with the metals exchanged, so the two wires are on different metals wherever they meet, and their vias never coincide.
- The window's height is chosen so that each wire holds the same length of metal1 and of metal2 and the same vias.

Outside the window the two halves of each cell are drawn as mirror images. `tclsh check/mirror.tcl sky130 topsal_stage topsal_arbiter` compares every layer of each cell's flattened GDS with its mirror image about the axis, and on 2026-12-23 it found three layers that differ, the same in both cells:

- met1 (68/20) and met2 (69/20), within x 0.30 to 1.84 um and |y| up to 0.52 um, which is the window. There met1 is exactly the mirror image of met2, and each covers 0.641 um2.
- The met1 pin (68/16) of the `vss` port, which is labelled in the top half only.

Every other layer, via1 included, is its own mirror image. The geometric check of the architecture (`check/symmetry.tcl`), which also judges the guard ring and the dummy stages, is not built yet.

The ground rail and its tap start to the right of the window. A nearby conductor sees the two window wires on different metals, so it loads them differently: with the rail passing 0.14 um above the window the extracted capacitance of `in_b` to ground was 36 aF above that of `in_t`, and with the rail cleared it is 12 aF above (`signoff extract`, extraction with coupling, 2026-12-22). The window alone gives about 6 aF, from the part where one wire's metal2 lies over the other's metal1 and hides it from the substrate. Counting coupling to every other net, `in_b` carries 3.106 fF and `in_t` 3.082 fF, and the arbiter's latch nodes 5.187 and 5.167 fF. Every other mirrored pair of nets extracts to equal capacitance. The stage bench below shows what this leaves as a systematic skew. Because the ground rail stops short of the window, the rails of abutted stages do not join: the block must connect `vss` of each stage, for instance through a metal3 rail over the row.

| Cell | Width x height (um) | Area (um2) | Devices |
|---|---|---|---|
| `topsal_stage` | 9.78 x 10.53 | 102.9 | 20 |
| `topsal_arbiter` | 7.24 x 14.05 | 101.7 | 12 |

## Sign-off checks

`signoff run signoff/topsal_sky130.toml --only drc,lvs,pex` (2026-12-22) passed both cells: no error in the kit's KLayout deck or in Magic's full rules, layout and schematic match in netgen, and the extracted netlists are written. Density rules are not run on the cells, since they are placed into a user's die.

## Extracted figures

The sign-off benches simulate the extracted cells (Magic's extraction with coupling capacitance). The stage bench drives the stage from a stage with tied inputs and loads it with a third. `signoff sim signoff/topsal_sky130.toml stage --corner tt` (2026-12-22) gave:

| Figure | Extracted, tt | Schematic, tt |
|---|---|---|
| `tpd_ps`, mean of both edges and select states | 191.5 | 62.1 |
| `skew_straight_rise_ps` | -0.27 | 0 |
| `skew_straight_fall_ps` | -0.32 | 0 |
| `skew_crossed_rise_ps` | -0.10 | 0 |
| `skew_crossed_fall_ps` | -0.24 | 0 |

The wiring makes the extracted stage three times slower than its schematic, because every device is of minimum size and the path wires cross most of the cell. The negative skews are the window's extra load on `in_b`, which delays the bottom path. Our own stretch rows hold each skew to 0.18 ps, where 32 equal stages would give 0.2 of the schematic chain sigma. They are missed, and the compaction of the stage and the systematic skew row are left to the core's step, where the offsets are extracted position by position.

The arbiter bench drives both inputs with ideal ramps of 142 ps and a skew of 10 ps, in both orders on the same mismatch sample, and prints the worse resolve time when both senses are right. A run counts as wrong when the losing output reaches half the supply at any time.

| Run (extracted, 2026-12-22) | Result |
|---|---|
| `signoff sim signoff/topsal_sky130.toml arbiter --corner ss --samples 300` | 300 of 300 samples gave the right sense in both orders, `resolve_ns` 0.220 to 0.364, losing output at most 0.094 V |
| the same run, ss without mismatch | `resolve_ns` 0.228 |

A one-off bisection on the input skew of the extracted arbiter at ss (mismatch off) put its balance point at -0.07 ps (135 ps ramps), so the window's unequal load on the latch nodes leaves the arbiter no measurable bias. Before the latch got the shortest channel, the extracted 0.80/0.30 latch gave the wrong sense in one of the ten sign-off samples: both latch nodes hung near 0.8 V for a nanosecond and the losing output rose to 0.93 V.

## SG13G2

The same generators draw both cells for SG13G2 from the kit table's SG13G2 layout rules. SG13G2 has no local interconnect, so the taps contact Metal1 directly, and the kit's device generator is asked for no Via1 over the pads, which would reach the Metal2 tracks. `signoff run signoff/topsal_ihp.toml --only drc,lvs,pex` (2026-12-22, outside CI) passed both cells. After `make KITS=ihp`, `tclsh check/mirror.tcl ihp topsal_stage topsal_arbiter` finds the same three differences as on SKY130 (2026-12-23). Metal1 (8/0) and Metal2 (10/0) differ within x 0.36 to 2.00 um and |y| up to 0.635 um, where Metal1 is the mirror image of Metal2 with 0.674 um2 each, and the Metal1 pin (8/2) of `vss` differs.

| Cell | Width x height (um) | Area (um2) |
|---|---|---|
| `topsal_stage` | 11.58 x 9.79 | 113.4 |
| `topsal_arbiter` | 8.48 x 10.09 | 85.6 |

With the first sizing (every device of minimum size) the extracted arbiter met `arbiter_resolve` at all five corners (0.20 to 0.76 ns) but gave the wrong sense in 6 of 10 slow-corner mismatch samples: the balance points of its samples spread from -31 to +25 ps. Latches of 0.60/0.13 and 1.20/0.13 um met the mismatch row and 0.45/0.13 um missed it by one sample at 1.40 ns, in runs of the same day. The hand sizing puts every latch of 0.60 um or more over its 3 ps aim, so the SG13G2 latch size and its bench ramp (a stage's edge into the arbiter is three times steeper on SG13G2's schematic than the ramp of 142 ps) are still open, and SG13G2 is not yet run in CI.
