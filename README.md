# TOPSAL

TOPSAL (Tiled Open PUF Symmetric Array Library) is a delay-based device fingerprint that can be dropped into a die on SKY130 or on SG13G2 without redrawing it. Its centre is a 32-stage feed-forward arbiter PUF built only from symmetric layout primitives, which Magic Tcl generators draw for either kit from one kit table.

## Flow

The kit table `kits/kits.tcl` holds everything that differs between the kits: device names, supply, minimum sizes, model sections, layout rules and the parameters of the hand analysis. `design/sizing.tcl` sizes the stage and the arbiter by hand analysis from that table and writes the sizes with their hand figures to `design/KIT/sizes.tcl`, which is committed. From the table and the sizes, `netlist/cells.tcl` writes the SPICE schematics and the Magic generators in `layout/` draw the layouts, both into `build/KIT/`. The sign-off configuration of a kit, `signoff/topsal_KIT.toml`, names the cells, their views and our benches in `bench/`, and includes the kit's copy of the locked limits. Rows of the specification that are not met yet stand in `signoff/pending`, and rows met so far in `signoff/met`. Each `signoff run` writes its verdict, figures and checks to `build/signoff/NAME/report.json`.

In file names, `ihp` is the short name of SG13G2.

## Building and testing

```
make          # SPICE schematics and layouts of every kit in KITS, in build/KIT/
make test     # make, then our own checks and tests (make check), then sign-off of every kit in KITS
```

`make check` runs the geometric check `check/symmetry.tcl` on every drawn cell of each kit and the bare-cell check `check/bare_cells.tcl` on the tap strap and the guard ring, then the tests. The geometric check flattens each cell in Magic and compares every layer with its mirror image about the cell's axis, exactly outside the crossover windows and with the two crossover metals exchanged inside them. In an array cell it also proves that the guard ring encloses every gate, closed, and that each row of stages starts and ends with `topsal_dummy`. The bare-cell check stands in for lvs on the two cells that hold no device, which sign-off does not judge (the `tool:` rows of the pending list). Both print a line for each cell and exit non-zero on any failure.

```
tclsh check/symmetry.tcl KIT ?-mag FOLDER? ?CELL ...?
tclsh check/bare_cells.tcl KIT ?-mag FOLDER? ?-spice FOLDER? ?CELL ...?
```

`KITS` holds both kits, and `make KITS=ihp` builds and tests one. `make sizes` regenerates the committed `design/KIT/sizes.tcl` from the hand analysis in `design/sizing.tcl`. It is not part of `make`. `make clean` removes `build/`.

`make test` prints the wall time of each of its stages (`stage check: N s`). CI runs `.ci/run`, which installs the Debian packages it needs, runs `make test` and prints the pending list.

## Studies

The studies run outside `make test`, since their simulations take minutes. Their drivers are in `study/`, and their notes, with the command that made every figure, in `doc/study/`.

```
tclsh study/stage_mc.tcl --kit KIT --condition "TEMP VDD" --out TABLE --folder RUNS ?--corner tt? ?--copies 32? ?--seed 1?
tclsh model/additive.tcl --table TABLE ?--instances 1000? ?--challenges 256? ?--feed-forward on|off? ?--seed 1?
tclsh study/widening.tcl --kit KIT --table TABLE --folder RUNS ?--factors "1 2 4 8 16"? ?--instances 500? ?--challenges 256?
tclsh study/margin.tcl --kit KIT ?--sizes SIZES? ?--part all|left|cells? ?--netlist CELLS? ?--jobs 1? ?--folder RUNS?
tclsh study/balance.tcl --kit KIT ?--samples 50? ?--jobs 1? ?--netlist extracted|schematic|trial? ?--sizes SIZES? ?--folder RUNS?
tclsh study/arbiter_parts.tcl --kit KIT ?--netlist NETLIST? ?--sizes SIZES? ?--folder RUNS?
tclsh study/length_law.tcl --kit KIT --length L --gates "VGS ..." ?--type n|p? ?--width 1.0? ?--folder RUNS?
tclsh study/reliability.tcl --kit KIT ?--sizes SIZES? ?--netlist STAGE? ?--copies 64? ?--seed 101? ?--challenges 256? ?--jobs 4? ?--folder RUNS?
    ?--arbiter-copies 0? ?--delay-elements 0? ?--delay-element pair|stage|drawn? ?--cells FOLDER?
tclsh study/arbiter_mc.tcl --kit KIT --conditions "TEMP VDD ..." --out TABLE_%d.csv --folder RUNS ?--corner tt? ?--copies 32? ?--seed 101?
    ?--sizes SIZES? ?--netlist CELLS? ?--method balance|buffer|trip? ?--jobs 1?
tclsh study/delay_mc.tcl --kit KIT --condition "TEMP VDD" --sizes SIZES --out TABLE --folder RUNS ?--corner tt? ?--copies 32? ?--seed 1?
    ?--cell element|topsal_delay|topsal_launch --netlist CELLS? ?--jobs 1?
tclsh study/stage_parts.tcl --kit KIT ?--sizes SIZES? ?--compare TABLE? ?--conditions "TEMP VDD ..."? ?--folder RUNS?
tclsh study/stage_cost.tcl --kit KIT ?--sizes SIZES?
tclsh design/sizing.tcl KIT --energy SIZES ELEMENTS ?pair|stage|drawn?
tclsh study/net_load.tcl NETLIST FIRST SECOND ?FIRST SECOND ...?
tclsh study/stage_offsets.tcl --kit KIT ?--corner tt?
```

`study/stage_mc.tcl` simulates mismatched copies of the stage at 25 C and nominal supply and at the condition given, and writes a table of their delay differences whose header holds the mean delays, the sigma of the differences and their drift to the condition. `model/additive.tcl` draws chains from such a table and prints the PUF's figures. Its further options (`--offsets`, `--arbiter-sigma`, `--delay-sigma`, `--delay-drift-sigma`, `--tap-scale`) serve the model study's attempts. `study/widening.tcl` sizes the planted widening of a mux transistor, and `study/margin.tcl` the matched delay of the feed-forward tap, with its runs in `build/study/margin/KIT/`. With `--part cells` it takes the same budget with `topsal_ffxor` and `topsal_delay` in place of the stand-in select path and inverter chain, for both values of stage 7's select and of the XOR's bit, from the schematic writer or from a netlist file that holds the four cells (`--netlist`, which implies `--part cells`), each case and corner in a process of its own with `--jobs` above 1, and its runs in `build/study/margin_cells/KIT/`. `study/balance.tcl` finds the balance point of mismatched arbiters behind two extracted stages at the slow corner by bisection and prints their sigma, and `study/arbiter_parts.tcl` shifts the threshold of each device of the extracted arbiter and of the last stage's output pair in turn and prints its share of that sigma. `study/length_law.tcl` fits the kit table's length law of a device type to op currents of the kit's models. `study/reliability.tcl` makes a stage table at each of the four points of the `ber` row (-40 and 100 C, supply 10 % low and high) and prints the model's BER at each, with and without feed-forward, and the other figures of the chain. With `--arbiter-copies` it also runs `study/arbiter_mc.tcl`, which bisects the balance points of mismatched arbiters behind two stages at the reference and at the four points in one process a chunk, and the model draws every arbiter from those tables. With `--delay-elements` the model draws each block's matched delay as that many elements, either the pair of inverters of the sizes' `delay` entry, whose tables `study/delay_mc.tcl` makes, or stages with the select tied low, taken from the stage tables, or with `--delay-element drawn --cells FOLDER` the drawn delay and launch buffer from their own tables in FOLDER (`topsal_delay_POINT.csv`, `topsal_launch_POINT.csv`), which `study/delay_mc.tcl --cell` makes from an extracted netlist of the cell and `topsal_stage`. Tables already in the run folder are used again when their header names the same corner, seed, condition and netlist hash. `study/arbiter_mc.tcl --method buffer` takes each copy's offset from the delays of its two input buffers in one transient a condition, and `--method trip` from one dc sweep, both without the latch's own offset. `tclsh design/sizing.tcl KIT --energy SIZES ELEMENTS` prints the energy of one evaluation of the whole core by part, and `study/margin.tcl --part left` the left side of the feed-forward budget alone, for the sizes given. `study/stage_parts.tcl` shifts the threshold and current factor of each device of the stage in turn, at the reference and at those points, and predicts from the kit's mismatch sigmas how each delay difference correlates between them, and `study/stage_cost.tcl` sums a stage's switched capacitance, energy and device area from its netlist. `study/net_load.tcl` sums the capacitance of each net of an extracted netlist and prints the difference of each pair of nets given, by which the window trims are sized. `study/stage_offsets.tcl` writes the extracted stage's own skews from the stage bench at a corner to every stage of an offsets file for the model, in `study/extracted_offsets/`. The trial sizes of the reliability study are in `study/stage_trials/`, and a sizes file may set the stage's `topology` to `tg` (the drawn stage), `tristate` or `tg_buffered` for the study.


## Tools

| Tool | Used for |
|---|---|
| Magic | layout generators, and extraction and DRC in sign-off |
| Netgen | LVS in sign-off |
| ngspice | benches |
| KLayout | the kit's DRC deck in sign-off |
| tclsh 8.6 with tcllib | generators, netlister, model, tests |
| GNU make | the commands above |
| Icarus Verilog, Verilator | the controller, once it is written |
| `signoff` | sign-off of each configuration |

The kit table reads the process kits from `$PDK_ROOT`, which must hold `sky130A` and `ihp-sg13g2`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, and it exits 0.

## Open and met rows

A met row must never return to the pending list. The check `check/met_guard.tcl` fails when a pending row equals or, as a glob, covers a met row, and `tests/met_guard.test` runs it on the project's own lists, so `make check` fails in that case.

The limits files in `signoff/` are copies of the locked specification and are never edited here. The pending list may only drop or narrow the locked rows, or add a row whose reason starts with `tool:`.

## Own tests

`tests/all.tcl` runs every `tests/*.test` file in its own tclsh and ends with the line `N passed, N failed, N listed misses`. A file that stops before its totals, a file with no test, and a test skipped by a constraint all fail the run. A test that needs a missing tool fails. Inputs that we write are in `tests/cases/`.

A test case that fails and stays in is a listed miss. `tests/misses` names it on a line of its own with the reason, and the runner prints it as a miss without failing the run. A case leaves the list once it passes. The runner prints a listed miss that did not fail, so the list can be kept short.
