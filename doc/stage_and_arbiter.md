# Switch stage and arbiter

`topsal_stage` and `topsal_arbiter` are the two cells that every path of the PUF passes through. Both are drawn by Magic Tcl generators in `layout/` from the kit table and `design/<kit>/sizes.tcl`, for SKY130 and SG13G2 alike, and their SPICE schematics are written apart from the layout by `netlist/cells.tcl`.

## Circuits

The stage is two identical halves, one for each path. A half holds a transmission-gate 2:1 mux into node `m`, an inverter from `m` to the half's output, and its own select buffer of two inverters (`c` to `sb` to `s`). With `c` low the top half passes `in_t` and the bottom half `in_b`. With `c` high they pass the other path's input, which reaches them through the crossover window. The stage inverts, so the edge direction alternates along the chain. Each half has its own select buffer so that the two halves are exact mirror images, and `c` is loaded by two inverter gates only.

The arbiter takes each input through a sense inverter and a drive inverter into a cross-coupled NAND latch. The sense inverter is the only load on the last stage, and its large nfet carries most of the arbiter's offset. The drive inverter gives the latch a sharp rising edge, on which the latch's own threshold errors count for little. In each NAND the input transistor sits next to the output node, so the first input edge pulls its own latch node down at once, and the feedback transistor sits next to ground. An inverter on each latch node gives `r` (high when `in_t` rose first) and `rb`. At rest both inputs are low, both drive outputs low and both latch nodes high.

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

Each cell is drawn as its top half, and the bottom half is the same drawing mirrored about the horizontal axis, devices included. A half holds one row of nMOS next to the axis and one row of pMOS above it.

The stage puts one ground rail and its p+ tap on the axis, shared by both halves, and the crossover window beside it at the left end. Each row is painted flat from the kit generator's devices, one gate pitch (`stage_pitch`, 0.44 um on SKY130 and 0.57 um on SG13G2) apart, so that neighbouring devices share their diffusion. A half has three chains, each the same in both rows:

| Chain | Pads and gates, left to right |
|---|---|
| transmission gates | the other half's input, crossed gate, `m`, straight gate, own input |
| select inverters | `s`, second inverter (gate `sb`), supply, first inverter (gate `c`), `sb` |
| output inverter | supply, output inverter (gate `m`), `out`, and on SKY130 the second pfet finger and a supply pad |

Every gate column but the transmission gates' carries one poly from the nMOS to the pMOS with one contact in the channel between the rows. In the transmission gates `s` drives the crossed nMOS and the straight pMOS: one poly joins them by a bar through the channel, contacted once right of the chain. `sb` takes a contact on each of the other two gates, and a metal1 wire joins them across the bar. The contacts sit in three rows of the channel, so that neighbouring gate contacts are a row or more apart. Pad columns whose nMOS and pMOS carry the same net are joined by metal2 straps from via to via. Horizontal wires run on metal1 in the channel (`sb`, `s`, `c`) and on metal2 over the pMOS row (`m`, from the transmission gates to the output inverter). The path input comes on metal3 over the pMOS row from the cell's left edge, drops to the window's entry and to the straight gate's pads, and the output leaves on metal3 at the same height at the right edge, so abutted stages join there. The other path's input leaves the window on metal2 straight into the crossed gate's strap. The select input `c` crosses the axis on metal2 at the select inverters' supply column. A metal3 strap joins the two supply rails in the middle of the cell.

The ground rail stops short of the window, whose metal1 it would otherwise load more than its metal2. Metal3 bridges at both cell edges, each running at a height `stage_bridge` in both halves and crossing the axis to a via stack on the rail, join the rails of abutted cells past the window.

The output pfet of SKY130 (2.52 um) is drawn as two fingers of 1.26 um that share their drain, and the schematic writes them as `out_t_p_f1` and `out_t_p_f2` (`stage_out_fingers`). The schematic gives every side that a row shares half of the shared diffusion (`netlist::mos`), and a side of its own the contacted diffusion of the kit table. On SG13G2 the pfet is 0.90 um and one finger.

The arbiter keeps the column style of the first stage drawing. Each device has contacted diffusions of its own, the nMOS gate contacts face up and the pMOS gate contacts face down into the channel between the rows, where four horizontal metal2 tracks run, and source and drain pads reach vertical metal1 wires in the gaps between the columns. Its columns are, from the left: sense inverter, drive inverter, the latch's feedback and input devices, and the output inverter. The input port runs on the top track to the sense gate, the sense output on the lowest track to the drive gate, and the drive output on the top track to the latch's input gate. The drive output and the latch node take two gap wires side by side left of the feedback column.

The two path wires cross the axis in a window at the left end of each cell (the path inputs in the stage, the latch nodes in the arbiter). A Manhattan crossing that is a mirror image of itself is not possible, so the window is drawn to be its own image under the mirror combined with an exchange of metal1 and metal2:

- The top wire enters at the window's upper edge on both metals, strapped, runs on metal1 down and along a run just above the axis, changes to metal2 at a via before the crossing, crosses the axis on metal2, changes back to metal1 at a via after the crossing, and leaves at the lower edge on both metals.
- The bottom wire is its mirror image with the metals exchanged, so the two wires are on different metals wherever they meet, and their vias never coincide.
- The window's height is chosen so that each wire holds the same length of metal1 and of metal2 and the same vias.

The arbiter keeps the floorplan of the earlier stage: a ground rail along the inner edge of each half with only the window between them, and both rails over the whole width. In both cells the supply rail runs the whole width, so abutted cells share `vdd`, and the nwell runs on. `topsal_stage_pair` is two stages abutted by the generator, the first one's outputs into the second one's inputs, with ports `in_t`, `in_b`, `c_first`, `c_second`, `out_t`, `out_b`, `vdd` and `vss`. It is signed off like the other cells, and its LVS proves that the rails and the ground bridges join, because only the second stage's rails are labelled in the pair.

A conductor near the window sees the two window wires on different metals, so it loads them unequally, and inside the window the metal2 of the top wire lies over the metal1 of the bottom wire and hides it from the substrate. A trim balances them. It is a pair of stubs along the window's edges, one from each wire's entry pad, drawn as each other's image with the metals exchanged: metal1 on the top wire along the upper edge, and metal2 on the bottom wire along the lower edge. The window stays its own image under the mirror with the metals exchanged, as the geometric check requires. The stub length is a layout entry of the kit table (`stage_trim`, `arbiter_trim`), set by extraction: `make all` with the entry set, `signoff extract signoff/topsal_KIT.toml CELL` and `tclsh study/net_load.tcl build/extracted/CELL.spice in_b in_t` (`q_b q_t` for the arbiter).

In the compact stage the trim has little hold, and the bridges balance the window instead. Under the first drawing of the new floorplan the ground tap and, on SKY130, its local interconnect ran under the window, and `in_b`, which crosses the axis on metal1, carried 18.5 aF more than `in_t` on SKY130 and 11.8 aF on SG13G2 in the lone stage. Stubs from -0.7 to 0.8 um moved that by less than 3 aF. With the tap stopped short of the window and metal3 over the axis instead, `in_t`, which crosses on metal2 right under it, carried 14.6 and 8.2 aF more. Bridges that pass over the window's edges or its runs load the two wires by amounts that change sign with their height, and the height is set by extraction of the row, whose second stage the stage bench measures:

| Bridge height on SG13G2 (um) | 0.15 | 0.20 | 0.24 | 0.245 | 0.25 | 0.255 | 0.30 | 0.45 | 0.74 | 1.20 |
|---|---|---|---|---|---|---|---|---|---|---|
| lone stage, `in_b` less `in_t` (aF) | -11.65 | -8.94 | -4.80 | -4.11 | -3.43 | -2.76 | 3.42 | 10.47 | 3.31 | 6.94 |
| row, second stage's inputs (aF) | -8.64 | -5.50 | -0.57 | 0.22 | 1.03 | 1.84 | 9.12 | 15.38 | 7.19 | 11.05 |

Below 0.255 um the two bridges lie closer than Metal3's 0.21 um spacing, so SG13G2 takes 0.255 um. SKY130 takes the channel's middle row (1.665 um), where its row is within 0.8 aF. With the bridges at 1.39 um on SG13G2 and their stacks beside the window, no stub length from -0.7 to 0.8 um brought the lone stage under 7.2 aF. Each step was `make all` with the entries set, `signoff extract signoff/topsal_KIT.toml topsal_stage` and `topsal_row`, and `tclsh study/net_load.tcl` on `in_b in_t` and `middle_b middle_t` (2026-12-24). The stub lengths stay as they were.

| Trim and residual | SKY130 stage | SKY130 arbiter | SG13G2 stage | SG13G2 arbiter |
|---|---|---|---|---|
| stub length (um) | 0.545 | 0.520 | 0.295 | 0.265 |
| bridge height (um) | 1.665 | | 0.255 | |
| load, bottom wire less top wire, lone cell (aF) | 0.67 | 0.08 | -2.76 | -0.31 |

The arbiter's figures are from commit 43294f1 and its drawing has not changed since. Every other mirrored pair of nets of the stage extracts to within 0.3 aF.

Outside the window the two halves of each cell are drawn as mirror images. The geometric check (`tclsh check/symmetry.tcl KIT`, run by `make check`) flattens every cell in Magic and compares each layer with its image about the axis, exactly outside the declared windows and with metal1 and metal2 exchanged inside them. It passes every cell of both kits with the compact stage (2026-12-24), and its two planted faults still fail it. The note *Dummy, tap strap, guard ring and the geometric check* describes it.

| Cell | SKY130 area (um2) | SG13G2 area (um2) | Devices |
|---|---|---|---|
| `topsal_stage` | 58.1 | 54.6 | 20 (22 drawn on SKY130) |
| `topsal_arbiter` | 249.0 | 190.5 | 20 |
| `topsal_stage_pair` | 116.2 | 109.2 | 40 (44 drawn on SKY130) |

The areas are the `area_um2` figures of `signoff run` (2026-12-24). The stage is 6.255 by 9.29 um on SKY130 and 6.805 by 8.03 um on SG13G2 against 114.5 and 119.6 um2 for the floorplan of two ground rails, so 40 stage footprints take 2,324 and 2,185 um2 of the area row's 4,000 um2. The arbiter is tall because its sense nfet is 2.1 um wide on SKY130 and its drive pfet 5.04 um, each drawn as one finger.

## Sign-off checks

`signoff run signoff/topsal_sky130.toml` and `signoff run signoff/topsal_ihp.toml` (2026-12-23, commit 43294f1) passed drc, lvs and pex for the three cells on both kits: no error in the kit's KLayout deck or, on SKY130, in Magic's full rules, layout and schematic match in netgen, and the extracted netlists are written. Density rules are not run on the cells, since they are placed into a user's die. Both runs end `SIGNOFF OPEN`, with every failure on the pending list.

## Extracted stage

The sign-off benches simulate the extracted cells (Magic's extraction with coupling capacitance). The stage bench measures the second stage of the extracted `topsal_row`, so the stage under test is driven by the row's first stage, has the first stage and the end dummy as its drawn neighbours, and is loaded by a further stage. Up to commit 43294f1 the bench drove a lone extracted stage from a second one and loaded it with a third, and the table below comes from that bench. `signoff sim signoff/topsal_KIT.toml stage --corner CORNER` and `signoff run` (2026-12-23) gave, on the trimmed cell with the rails over the whole width before the compaction below, and on the compacted cell:

| Figure | SKY130 | SKY130 compacted | SG13G2 | SG13G2 compacted |
|---|---|---|---|---|
| `tpd_ps` at tt, mean of both edges and select states, extracted | 150.6 | 149.4 | 139.4 | 138.8 |
| the same, schematic with junctions (`--schematic`) | 92.0 | 89.9 | 66.9 | 66.9 |
| `tpd_ps` at ss, extracted | 249.8 | 247.6 | 250.2 | 249.1 |
| the four skews, every corner (ps) | -0.001 to 0.000 | -0.005 to 0.000 | -0.001 to 0.001 | -0.003 to 0.001 |
| the four skews at tt before the trim (ps) | -0.18 to -0.05 | | -0.29 to -0.05 | |

The trim of these columns is the single metal1 stub of the earlier drawing. With the trim pair (section "Layout"), `signoff run` on commit 43294f1 and `signoff sim signoff/topsal_sky130.toml stage --corner tt` gave 149.5 ps at tt on SKY130 and 138.8 ps on SG13G2, 247.8 and 249.1 ps at ss, and the four skews from -0.002 to 0.000 ps at every corner on both kits.

In the row the window wires also see the left neighbour, whose shapes at the shared edge lie near the two wires on different metals. In the extracted row (`signoff extract signoff/topsal_KIT.toml topsal_row`, then `tclsh study/net_load.tcl build/extracted/topsal_row.spice middle_b middle_t`) the second stage's `in_b` carries 1.7 aF more than its `in_t` on SKY130 and 4.4 aF more on SG13G2, against 0.2 and 0.1 aF in the lone stage. With the stage bench in the row, `signoff run` on commit 05a9f53 gave:

| Figure, stage in the row | SKY130 | SG13G2 |
|---|---|---|
| `tpd_ps` at tt | 149.8 | 139.3 |
| `tpd_ps` at ss | 248.3 | 250.1 |
| the four skews, every corner (ps) | -0.005 to 0.003 | -0.022 to 0.022 |

The skews take opposite signs in the two select states, as an extra load on `in_b` gives, and every skew row is met on both kits. Lengthening the SG13G2 stage trim from 0.295 to 0.32 um made the row's loads equal (-0.15 aF on the second stage's inputs), but moved all four skews at tt to 0.018 to 0.035 ps, so the skew in the row is not set by the total load alone, and the trims were kept as sized on the lone cells. Which coupling sets the rest was not found.

The skews before the trim were the window's extra load on `in_b`, which delayed the bottom path. With the loads equal they are under the bench's resolution at every corner. Our own skew rows hold each of them to 0.05 ps at every corner, where 32 stages give 1.6 ps, under 0.05 of the extracted chain sigma. They are binding rows and are met on both kits.

The model's figures on the extracted stage (BER at the four points, uniformity, inter-die distance and skew_ratio) are in the note *Reliability over temperature and supply*, runs F to I for the stage of two ground rails, run I being the cell with the trim pair, and section "Compact stage", runs T and U, for the compact stage.

The rails over the whole width added 1.8 ps at tt on SKY130 and 2.3 ps on SG13G2 against the cells with the ground rail cleared from the window (148.8 and 137.1 ps), and left the area unchanged.

The compaction took two steps. First the ground wire and the supply strap lost their own columns (section "Layout"), which took 13.5 um2 from the SKY130 stage and 11.1 um2 from the SG13G2 one. Then the output pfet was folded, which on SKY130 takes the pMOS row from 2.52 to 1.26 um in each half and a further 16.0 um2 from the cell. We tried the fold in four forms on SKY130 and measured each at tt (stage bench, extracted):

| Fold of the SKY130 output pfet | `m_t` (fF) | `out_t` (fF) | `tpd_ps` at tt |
|---|---|---|---|
| none, before the compaction | 2.31 | 2.27 | 150.6 |
| shared source, second finger left, contacted, gates joined on poly, local interconnect and metal1 | 2.61 | 2.44 | 158.1 |
| shared drain, second finger left, contacted | 2.61 | 2.25 | 153.6 |
| shared drain, second finger right, contacted | 2.50 | 2.31 | 152.0 |
| shared drain, second finger right, without a contact, joined on poly (drawn) | 2.39 | 2.27 | 149.4 |

The loads are wiring alone (`tclsh study/net_load.tcl` on the extracted stage); the junctions are in the devices. The shared drain halves the output's drain junction, and the schematic with junctions gains 2.1 ps by it (92.0 to 89.9 ps). The second finger's own gate contact and its bridge load `m`, the node that the transmission gate drives, and cost more than the fold saved, so the drawn fold has none. On SG13G2 the fold of the 0.90 um pfet saved 4.2 um2 but gave 141.0 ps at tt and 253.4 ps at ss against 138.8 and 249.1 ps: the metal2 from the shared drain added 0.22 fF to `out_t`, more than the narrow drain removed. So SG13G2 keeps one finger (`stage_out_fingers` 1).

### Compact stage

With the floorplan of section "Layout", `signoff run` on both configurations (2026-12-24) passed drc, lvs and pex for every cell but the two bare cells on the pending list, and every stage, polarity and arbiter row at every corner. `signoff sim signoff/topsal_KIT.toml stage --corner tt --schematic` gave the schematic with junctions, whose shared diffusions halve the junction on `m`:

| Figure, stage in the row | SKY130 | SG13G2 |
|---|---|---|
| `tpd_ps` at tt, extracted | 132.2 | 106.3 |
| `tpd_ps` at ss, extracted | 218.5 | 190.8 |
| `tpd_ps` at tt, schematic with junctions | 84.2 | 64.8 |
| extracted over schematic at tt | 1.57 | 1.64 |
| the four skews, every corner (ps) | -0.006 to 0.000 | 0.002 to 0.019 |
| wiring on a path input, `m_t` and `out_t` of the lone stage (fF) | 3.28, 2.40, 1.25 | 3.20, 2.25, 0.71 |
| second stage's `in_b` less `in_t` in the extracted row (aF) | 0.80 | 1.84 |

The wiring is `tclsh study/net_load.tcl` on the extracted stage, and the kit table's `stage_wiring` holds it. Against the floorplan of two ground rails the output node lost 0.7 and 1.1 fF and the path input gained 0.3 and 0.4 fF, which carries the input's metal3 over the pMOS row and the ground bridges.

| Aim | SKY130 | SG13G2 |
|---|---|---|
| extracted area at most 60 um2 | 58.1 (met) | 54.6 (met) |
| extracted delay at tt at most 1.5 times the schematic with junctions | 1.57 (missed) | 1.64 (missed) |

The delay ratio came down from 1.66 and 2.07, and stays over 1.5 because each extracted node still carries 0.7 to 3.3 fF of wiring against a few fF of devices. The largest parts of a path input's load are its coupling to the other path's input (0.63 fF on SKY130), which two inputs that switch together do not charge, and to `m` and `s` of its own half (0.48 and 0.35 fF), where the input's strap runs beside the strap of `m` at the gate pitch and over the bar of `s`. Wider straps' spacing or a metal2 strap at every other pad column would take some of it at the cost of width, and were not tried. SKY130's stage delay stretch row is met at every corner (218.5 ps at ss against 250 ps), and SG13G2's is now missed at ss alone (190.8 ps against 135 ps).

## Polarity and skew gain

The stage bench also races the two paths. The driver's inputs have their own launch sources, and the b path's launch is delayed by 1, 10 and 50 ps, then advanced by 50 ps, in each select state. With equal launches the deck is the bench above, and its figures are unchanged. A state's polarity figure (`follows_straight`, `follows_crossed`) is 1 when, for both orders and both edges, the stage's inputs are more than 25 ps apart and the output skew taken in the state's sense is more than half the input skew. It is 0 otherwise, and our own binding rows `stage_polarity_straight` and `stage_polarity_crossed` ask for 1. Every measure of a run starts at -1 and is counted, so a figure is not printed when a measure found no edge. An altered copy of the SKY130 tt deck with the select inverted printed 0 for both states.

The skew gain is the change in output skew over the change in input skew, both taken at half the supply at the stage's own pins, against the run with equal launches of the same state. The stage's own path difference therefore drops out. The skew is not trimmed, so the gain rows are named by the launch skew. Because the driver is a real stage, a 1 ps launch gave 0.89 to 1.03 ps at the stage's inputs on SKY130 and 0.68 to 0.94 ps on SG13G2, and a 10 ps launch 8.9 to 10.2 ps and 6.8 to 9.4 ps, over corners, edges and states. Stretch rows at 0 to 2 carry the eight gains into the report. `signoff run` (2026-12-23) gave, over tt, ss, ff, sf and fs:

| Skew gain | SKY130 | SG13G2 |
|---|---|---|
| straight, rising input, 1 ps | 1.026 to 1.069 | 1.019 to 1.055 |
| straight, rising input, 10 ps | 1.024 to 1.067 | 1.010 to 1.054 |
| straight, falling input, 1 ps | 0.945 to 0.961 | 0.933 to 0.947 |
| straight, falling input, 10 ps | 0.948 to 0.961 | 0.937 to 0.948 |
| crossed, rising input, 1 ps | 0.982 to 1.008 | 0.963 to 0.995 |
| crossed, rising input, 10 ps | 0.978 to 1.007 | 0.954 to 0.994 |
| crossed, falling input, 1 ps | 0.936 to 0.950 | 0.921 to 0.950 |
| crossed, falling input, 10 ps | 0.936 to 0.952 | 0.924 to 0.950 |

The runs on commit 43294f1, with the trim pair, and on commit 05a9f53, with the bench in the row, gave the same ranges within 0.003. Both polarity rows are met at every corner on both kits. The gain is the same at 1 and 10 ps within 0.01, so the stage is linear in the skew over this range.

We checked the size of the gain by hand on SKY130 at tt, with the bench of a lone stage. The window couples `in_t` to `in_b` by 0.661 fF (`signoff extract`), and an AC run of the bench puts 15.3 fF in total on `in_t`. With current-source drivers the leading input alone charges the coupling capacitor until the later one starts, and during the overlap both move at the same slope. The skew at half the supply is then the uncoupled skew times C/(C + 2Cc) = 14.6/15.9 = 0.92. A second simulation without the 0.661 fF capacitor gave 0.90 to 0.92 for this ratio at the stage's inputs, over both edges and states. The stage's outputs are the load stage's inputs and are coupled in the same way, so the two compressions nearly cancel in the gain. Without the capacitor the gains rose by 1.6 to 3.9 %. The rest of the spread comes from the 0.355 fF and 0.185 fF between each input and the other half's and its own half's node `m`. With the two 0.355 fF capacitors removed the straight and crossed rising gains changed places (0.955 and 1.061 at tt). The gain is positive in every case, and lies between 0.92 and 1.07.

## Arbiter bench

`bench/arbiter.sp` feeds the arbiter from two extracted stages, as the end of the chain does, so the arbiter sees the edge and load that the core's last stage gives it at every corner and sample. In each order it trims the injected skew with `alterparam` until the skew at the arbiter's inputs, taken at half the supply, is 10 ps, and prints it. It prints the 10 to 90 % rise time of the later input, and `resolve_ns` from the later input's crossing to the right output's, only when both senses are right. Its deck holds nothing kit-specific. The note *Sizing of the switch stage and the arbiter*, section "Sign-off benches", gives its details.

| Run (extracted, 2026-12-23, present sizes) | SKY130 | SG13G2 |
|---|---|---|
| `signoff run`: `arbiter_resolve`, tt, ss, ff, sf, fs | met, 0.119 to 0.272 ns | met, 0.110 to 0.366 ns |
| `signoff run`: `arbiter_resolve_mismatch`, ss, 10 samples | met, 0.269 to 0.297 ns | met, 0.370 to 0.490 ns |
| `signoff sim signoff/topsal_KIT.toml arbiter --corner ss --samples 300`: right senses | 300 of 300 | 300 of 300 |
| the same: `resolve_ns` | 0.266 to 0.323 ns | 0.353 to 0.624 ns |
| the same: `input_rise_ps` | 118 to 145 | 127 to 147 |
| the same: trimmed skew, both orders | 9.983 to 10.005 ps | 9.995 to 10.005 ps |

The `signoff run` rows are those of the cells with the window trims and the rails over the whole width. The 300-sample runs were made on the cells just before those changes and have not been repeated on them.

The wide output pfet of the present stage halves the edge into the arbiter. With the 0.84/0.84 um and 0.30/0.30 um output inverters of the sizing before, the same 300-sample runs gave 300 of 300 right senses on SKY130 (0.284 to 0.358 ns, input rise 222 to 248 ps) and 297 of 300 on SG13G2 (input rise 249 to 296 ps). The three wrong SG13G2 samples (77, 224 and 274) decided for the later input, and one right one resolved in 1.021 ns, over the row's 1 ns.

## Arbiter offset

The arbiter's offset is the skew at its inputs, taken at half the supply, at which it balances. `tclsh study/balance.tcl --kit KIT --samples 50` bisects it for 50 mismatch samples of the extracted chain end of the bench at ss, 100 C and 10 % low supply (chunks of 10 copies, seed 1, bracket 0.15 ps). `tclsh study/arbiter_parts.tcl --kit KIT` switches mismatch off, shifts the threshold of one device at a time by 20 mV in the extracted netlist, and takes each device's share of the sigma from the shift of the balance point and the device's threshold sigma. It covers the arbiter's devices and the last stage's output pair, whose errors change the shape of the edge that the buffer decides on, and leaves out every other source of mismatch.

| Figure at ss (ps) | SKY130 | SG13G2 |
|---|---|---|
| Hand, with junctions and extracted wiring (`wired_arbiter_offset_ps`) | 1.62 | 1.53 |
| Threshold shifts in the extracted netlist, all terms | 1.65 | 2.30 |
| of which the sense nfet | 0.90 | 1.54 |
| of which the drive pfet | 0.52 | 0.65 |
| of which the latch's two nfets, each | 0.86 | 1.08 |
| of which the last stage's output pfet | 0.26 | 0.35 |
| of which the last stage's output nfet | 0.24 | 0.00 |
| Monte Carlo of the extracted chain end, 50 samples: sigma | 1.78 | 3.31 |
| the same: mean, least and greatest balance point | 0.01, -3.22, 4.74 | 0.13, -6.86, 8.84 |

The runs are on the present sizes (stage output 0.42/2.52 um on SKY130 and 0.15/0.90 um on SG13G2, 2026-12-23), before the window trims and the rails over the whole width. With them, the same Monte Carlo (`tclsh study/balance.tcl --kit KIT --samples 50 --jobs 3`) gave a sigma of 1.79 ps on SKY130 (mean 0.06, least -3.17, greatest 4.91 ps) and 3.31 ps on SG13G2 (mean 0.21, least -6.82, greatest 8.93 ps), so the trims moved neither figure beyond the runs' noise. On the cells with the trim pair (commit 43294f1, the same command with `--jobs 2`) it gave 2.17 ps on SKY130 (mean -0.02, least -5.80, greatest 4.26 ps) and 3.30 ps on SG13G2 (mean 0.22, least -6.79, greatest 8.98 ps). Fifty samples tell a sigma to about 10 %, so the SKY130 rise of 21 % lies at about two of those steps, and whether it comes from the longer arbiter trim (0.52 against 0.345 um) or from the sampling was not run. SKY130 still meets the 3 ps aim. The hand figure meets the 3 ps aim on both kits. On SKY130 the Monte Carlo (1.78 ps) lies 10 % over the hand figure and 8 % over the sum of the threshold terms. On SG13G2 it is 2.2 times the hand figure and 1.44 times the sum of the threshold terms, so SG13G2 misses the 3 ps aim in simulation by 0.31 ps. The rest is mismatch that neither counts: the SG13G2 models also draw a mobility factor and width and length offsets for every device, and every other device of the two stages varies too. Which of these makes up the difference was not run. The wide output pfet cut the last stage's terms by a factor of four against the first sizing (1.05 to 0.26 ps on SKY130, 1.20 to 0.35 ps on SG13G2) and the sense nfet's by 1.5 and 1.8 times, since both follow the slope of the edge that the stage gives the buffer. The SG13G2 arbiter meets its sign-off rows with all 300 bench samples right (section "Arbiter bench"), but a sigma of 3.31 ps leaves a 10 ps skew at 3.0 sigma. The sense nfet's term is the largest on both kits, and a steeper edge from the last stage, which the compaction of the stage's wiring did not give, is where it can be sharpened further.

Behind the compact stage the final arbiter keeps the sizes of the stage choice, and its aim is 0.04 of the extracted chain sigma at ss, 100 C and 10 % low supply (run N of the note *Sizing of the switch stage and the arbiter*). `tclsh study/balance.tcl --kit KIT --samples 300 --jobs 2` on the cells of commit 5ede457 (2026-12-24) gave:

| Figure at ss (ps) | SKY130 | SG13G2 |
|---|---|---|
| extracted chain sigma, run N | 101.6 | 66.7 |
| aim, 0.04 of it | 4.06 | 2.67 |
| hand final target, 0.04 of the hand chain sigma times `extracted_sigma_ratio` | 4.11 | 2.09 |
| hand offset with junctions and extracted wiring | 1.59 | 1.45 |
| Monte Carlo of the extracted chain end, 300 samples: sigma | 2.02 | 2.71 |
| the same: mean, least and greatest balance point | 0.17, -6.72, 6.18 | 0.28, -8.26, 8.75 |

SKY130 meets its aim with the sigma at half of it. SG13G2 misses it by 0.04 ps (2.71 against 2.67 ps), within the 4 % that 300 samples tell a sigma to, while its hand offset meets the hand target. The compact stage's lower wiring took SG13G2's extracted chain sigma from 86.6 to 66.7 ps and so tightened its aim from 3.46 ps, and its faster edge took the balance sigma from 3.30 ps (50 samples, stage of two ground rails) to 2.71 ps. The sense nfet's term is the largest, and the mismatch that the SG13G2 models draw besides the threshold (mobility, width and length) is what the hand figure leaves out. The run took about 170 minutes on SG13G2 and 140 on SKY130 with two jobs each, sharing the machine with run T.

The buffer was chosen by these runs. The first sizing's plain 1.30/0.15 um SKY130 latch, driven by the extracted stage, balanced with a sigma of 6.84 ps (`tclsh study/balance.tcl --kit sky130 --samples 50` on the cells of that sizing, 2026-12-23). With the sense and drive inverters but the stage's 0.42 um output inverter (`study/arbiter_trials/sky130_output_0.42.tcl`) it was 3.83 ps, and in 300 samples one sensed wrongly and one stopped with ngspice's "timestep too small" at the bench's former 0.5 ps step. On SG13G2 the same buffer behind the stage's 0.15 um output inverter (`study/arbiter_trials/ihp_output_0.15.tcl`) gave the wrong sense in 1 of the 10 sign-off samples. A trial run copies such a file to `design/KIT/sizes.tcl` and runs `make` before the study or `signoff sim`.

## History

The first arbiter was a plain NAND latch, sized by hand for a stage's schematic edge, and its bench drove it with ideal ramps of 142 ps. It met both arbiter rows on SKY130, and 300 of 300 slow-corner samples sensed right. Driven by the extracted stage, whose edge is two to three times slower, the same latch was far off (above). The SG13G2 minimum latch gave the wrong sense in 6 of 10 slow-corner samples even with the ideal ramps. Before the latch got the shortest channel, the extracted 0.80/0.30 latch gave the wrong sense in one of the ten sign-off samples: both latch nodes hung near 0.8 V for a nanosecond and the losing output rose to 0.93 V.
