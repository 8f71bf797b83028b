# TOPSAL

TOPSAL (Tiled Open PUF Symmetric Array Library) is a delay-based device fingerprint that can be dropped into a die on SKY130 or on SG13G2 without redrawing it. Its centre is a 32-stage feed-forward arbiter PUF built only from symmetric layout primitives, which Magic Tcl generators draw for either kit from one kit table.

## Building and testing

```
make          # every view of every kit: SPICE schematics and layouts in build/KIT/
make test     # make, then our own tests (make check), then sign-off of every kit
```

`make sizes` regenerates the committed `design/KIT/sizes.tcl` from the hand analysis in `design/sizing.tcl`. It is not part of `make`. `make clean` removes `build/`.

`make test` prints the wall time of each of its stages (`stage check: N s`). CI runs `.ci/run`, which installs the Debian packages it needs, runs `make test` and prints the pending list.

## Studies

The model study runs outside `make test`, since its stage tables take minutes. `tclsh study/stage_mc.tcl` simulates mismatched copies of the stage and writes a table of their delay differences, `tclsh model/additive.tcl` draws chains from such a table and prints the PUF's figures, and `tclsh study/widening.tcl` sizes the planted widening. Their notes, with the commands that made every figure, are in `doc/study/`.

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

The rows of the specification that are not met yet are listed in `signoff/pending`, and the rows met so far in `signoff/met`. A met row must never return to the pending list. The check `check/met_guard.tcl` fails when a pending row equals or, as a glob, covers a met row, and `tests/met_guard.test` runs it on the project's own lists, so `make check` fails in that case.

The limits files in `signoff/` are copies of the locked specification and are never edited here. The pending list may only drop or narrow the locked rows, or add a row whose reason starts with `tool:`.

## Own tests

`tests/all.tcl` runs every `tests/*.test` file in its own tclsh and ends with the line `N passed, N failed`. A file that stops before its totals, a file with no test, and a test skipped by a constraint all fail the run. A test that needs a missing tool fails. Inputs that we write are in `tests/cases/`, and files from elsewhere in `tests/fixtures/`.
