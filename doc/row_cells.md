# Dummy, tap strap, guard ring and the geometric check

A row of stages is closed at both ends by a dummy stage and a tap strap, and an array of rows sits inside a p+ guard ring. `topsal_row` is the smallest such array, drawn so that sign-off and the geometric check can judge the ring and the dummies before the block and the core exist. All four cells are drawn by the generators in `layout/` from the kit table, for SKY130 and SG13G2 alike.

## Cells

`topsal_dummy` is `topsal_stage` drawn by the same procedure with its inputs tied. Both path inputs go to `vss`, the rest level of the first stage's inputs, by a metal1 wire from the straight gate's nMOS pad down to the ground rail, and the select by a via onto the rail where it crosses the axis. Its input and output wires on metal3 stop one metal3 spacing short of both cell edges, so the dummy connects to neither neighbour's path, and its entry via sits clear of the pulled-back end. The first and last real stages of a row thus see the same shapes on both sides as every other stage. The dummy keeps the stage's crossover window, its trim and its ground bridges, which join the neighbours' ground rails through it. A row's last stage of a block has inputs that rest high, and a dummy tied high for that end is not drawn.

`topsal_tap` is a strap across the row, as tall as a stage and with the same rails and wells, so it abuts a stage or a dummy. The stage's p+ tap and ground rail run on the axis over its whole width, with a metal3 bridge at the stage's bridge height whose via stack lands on the rail beside the middle, an n+ column in each well runs from the well's inner edge to the supply rail, and a metal2 wire joins the two supply rails across the axis. Its width takes the tap diffusion plus the diffusion-to-tap distance and the metal spacing on each side, or the via stack clear of the metal2 wire, whichever is wider: 1.52 um on SKY130 and 1.58 um on SG13G2.

`topsal_ring` is a closed p+ ring with its contacts and metal1, around a box given by its width and half-height. The ring lies `ring_gap` (0.5 um) outside the wells and the cells' ends, and is one tap diffusion wide (0.5 um on SKY130, 0.3 um on SG13G2). Where the sides meet the top and bottom strips, the sides' contacts stop one contact spacing (`contact_space`) short of the strips' contacts, so the two contact areas never merge. The tap strap's columns stop short of the rails' contacts in the same way.

`topsal_row` places, from the left, a tap, a dummy, two stages, a dummy and a tap, all abutted, inside a ring sized to them. A metal1 stub at each end joins the ring to the ground rails. The two stages are chained as in `topsal_stage_pair`.

| Cell | Port | Direction | Meaning |
|---|---|---|---|
| `topsal_dummy` | `vdd`, `vss` | supply | |
| `topsal_tap` | `vdd`, `vss` | supply | |
| `topsal_ring` | `vss` | supply | the ring |
| `topsal_row` | `in_t`, `in_b` | input | first stage's path inputs |
| | `c_first`, `c_second` | input | the two stages' selects |
| | `out_t`, `out_b` | output | second stage's path outputs |
| | `vdd`, `vss` | supply | |

| Cell | SKY130 area (um2) | SG13G2 area (um2) |
|---|---|---|
| `topsal_dummy` | 58.1 | 54.6 |
| `topsal_tap` | 14.1 | 12.7 |
| `topsal_ring` | 349.8 | 310.6 |
| `topsal_row` | 349.8 | 310.6 |

The areas are the `area_um2` figures of `signoff run` with the compact stage (2026-12-24). The ring's figure is the area of its bounding box, which is that of the row.

## Sign-off

`signoff run signoff/topsal_sky130.toml` and `signoff run signoff/topsal_ihp.toml` with the compact stage (2026-12-24) passed drc and pex for the four cells on both kits, and lvs for the dummy and the row. The row's lvs proves that the ring, the taps, the dummies and the ground bridges join the stages' `vss` and `vdd` as its schematic says. A first drawing whose ground rail stopped at the window without a bridge failed it, each stage's rail reaching the rest of `vss` only through the substrate.

The tap strap and the ring hold no device, and sign-off's lvs fails such a cell with "the schematic holds no device". They stay open in `signoff/pending` as `tool:` rows, and our own check `check/bare_cells.tcl` stands in. It extracts each cell in Magic and requires that every port of the schematic names exactly one net, that no net carries two ports, that every net carries a port (the substrate included), and that neither view holds a device. On commit 43294f1 it passed both cells on both kits: `vdd` and `vss` on two nets for the tap, `vss` on one net for the ring. With the tap's metal2 removed it failed with `vdd` split over two nets. `tests/bare_cells.test` holds a split port, a short, an unlabelled net, a missing port, a device in either view, and missing or cut-short inputs.

## Geometric check

`check/symmetry.tcl KIT ?CELL ...?` flattens each cell in Magic and reads every layer of the flattened cell as Magic's maximal horizontal strips. It compares each layer with its mirror image about the cell's axis, band by band between the y edges of both. Outside the crossover windows the image is that of the same layer. Inside them it is that of the other crossover metal (metal1 and metal2 on both kits, `crossover_layers` in the kit table). Every cell declares its axis in the Magic property `topsal_axis` (y in um) and its windows in `topsal_windows`. The windows of the subcells are carried up through their transforms, rescaled where a subcell was saved at another magscale than its parent (Magic saves the SG13G2 ring at 1 1 under a row at 1 2), and their union must be its own image. A difference is reported as its largest connected piece, with its area, layer and box in um.

In a cell marked `topsal_array` the check also floods the plane from outside the cell through every place that the p+ tap layers leave open, and fails if the flood reaches a gate. It then reads the unflattened hierarchy, groups the stages and dummies that each cell places directly into rows by their height, and fails a row that does not start and end with `topsal_dummy`. Any layout that is missing or has a line that Magic does not write, a cell without an axis, an empty layer list, a kit outside the table and a Magic that fails all fail the check.

`make check` runs it on all seven cells of both kits. With the compact stage (2026-12-24) every cell passed with no difference on any layer, and the row's ring closed around all 88 gate shapes on SKY130 and 80 on SG13G2, with one row between dummies. `tests/symmetry.test` holds a shape one grid step off its image, a window whose metals are not exchanged, a window that is not its own image, differences of unequal size in both orders, on one layer and on two, a ring with a gap of one grid step, a row without its last dummy, an array without a ring, a row and a pair of windowed cells saved at another magscale than their subcells, and the unreadable inputs.

The two planted faults are `[[fault]]` entries of both configurations. `tests/faults/remove_ring.tcl` deletes the ring from the built `topsal_row`, and the check must say "ring open". `tests/faults/lengthen_wire.tcl` lengthens the wire of the stage's `in_t` on its port's layer (metal3 in the compact stage) by one grid step at the cell's left edge, and the check must say "mirror difference". The `faults` check of `signoff run` with the compact stage passed both on both kits (2026-12-24).

## Open points

- The row's window wires are not quite balanced by their neighbours. In the extracted row the second stage's `in_b` carries 0.80 aF more than its `in_t` on SKY130 and 1.84 aF more on SG13G2, against 0.67 and -2.76 aF in the lone stage, because the left neighbour's shapes at the shared edge see the two window wires on different metals. The SG13G2 bridge height was set on the row (note *Switch stage and arbiter*, section "Layout"). The stage bench measures the second stage of this row, and its skews are -0.006 to 0.000 ps on SKY130 and 0.002 to 0.019 ps on SG13G2 over the corners, within the skew rows' 0.05 ps.
- Copies placed as images of each other about a parent's axis (two blocks about the core's axis) must be compared plainly, without the exchange inside their windows. The check does not handle that case yet (*Design review findings*, section "Review of the window trim").
- The ring rule counts every p+ tap shape of the flattened cell as ring, the stages' own ground taps included. It proves that no gate can be reached from outside, which is the ring's purpose, and not that the ring cell alone is closed.
- The arbiter bench still feeds a lone extracted arbiter from two lone extracted stages. The arbiter's place at the end of a row, and its neighbours there, are not drawn yet.
