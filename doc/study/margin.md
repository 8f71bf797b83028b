# Feed-forward margin

The select of a block's 8th stage must settle before the first edge reaches that stage. With both sides measured from the first edge at the 6th stage's outputs, the budget of *TOPSAL architecture*, section "Feed-forward timing budget", is

t(intermediate arbiter, 0.03 ps race) + t(XOR) + t(select buffer) < t(stage 7) + t(matched delay).

`bench/margin.tcl` measures every term on the schematics with mismatch off and chooses the even number of inverters a path of the matched delay. The arbiter is `topsal_arbiter` (the intermediate arbiters use the same cell for now), driven by ideal ramps and loaded by the XOR. The XOR is a transmission-gate XOR of the challenge bit and the arbiter's `r`, drawn in the deck since `topsal_ffxor` is a later step, followed by a select buffer of two inverters that drives one `topsal_stage`'s `c`. The matched delay is a chain of the stage's output inverters, each loaded like a stage input.

Each race is applied from the arbiter's balance point, found first by bisection on the input skew with a fixed count of steps, because the latch's own offset would otherwise make a 0.03 ps race act as a larger one (second review of the plan, case 3). The select term is the worst of both values of the challenge bit, since the select rises through one arc of the XOR and falls through the other (case 5). Resolve times come from transients with a time step of at most 0.2 ps and a relative tolerance of 1e-6, and are checked against a run at half that step.

## SKY130

Run: `tclsh bench/margin.tcl --kit sky130`, finished 2026-12-23 00:48. Slow is ss at 100 C and 1.62 V, slow-cold ss at -40 C and 1.62 V.

| Figure | Slow | Slow-cold |
|---|---|---|
| Balance point of the input skew (ps) | -0.265 | -0.048 |
| Resolve time at a 10 ps race, top first / bottom first (ps) | 145.1 / 101.7 | 152.4 / 112.3 |
| at 1 ps | 213.1 / 120.8 | 394 / 251.5 |
| at 0.1 ps | 288.3 / 129.2 | 813.3 / 407 |
| at 0.03 ps | 325.4 / 130.2 | 1037 / 441 |
| Change of the 0.03 ps resolve time at half the time step (ps) | 0.0009 | 0.014 |
| XOR and select buffer, worst of both challenge-bit values (ps) | 205.8 | 238.7 |
| the same to the stage's own transmission-gate select (ps) | 301.1 | 341.1 |
| Stage 7, the faster edge (ps) | 96.9 | 104.1 |

The top-first race resolves more slowly at every size of race, and below 1 ps it is the one that sets the budget. Between races of 1 and 0.1 ps the top-first resolve time grows by 75 ps at the slow corner and by 419 ps at slow-cold. At 0.03 ps the losing output rises to 1.39 V at the slow corner and 1.02 V at slow-cold before it falls back, so an intermediate arbiter's select glitches for the sign that leaves it at rest, which the glitch figure of the `ffblock` bench must hold.

| Inverters a path | Right side, slow (ps) | Right side, slow-cold (ps) |
|---|---|---|
| 10 | 948 | 984 |
| 12 | 1129 | 1170 |
| 14 | 1309 | 1356 |
| 16 | 1490 | 1542 |

The left side for a 0.03 ps race is 531 ps at the slow corner and 1275 ps at slow-cold, so slow-cold sets the length. Fourteen inverters a path meet the budget with a margin of 778 ps (slow) and 81 ps (slow-cold). Counted to the stage's own transmission-gate select, after its internal buffer, the slow-cold margin with 14 inverters is -22 ps, so we take **16 inverters a path**, which leaves 164 ps at slow-cold by that stricter count. For the larger races the margin with 14 inverters is 965, 723 and 304 ps at slow-cold for 10, 1 and 0.1 ps.

## SG13G2

The same run for SG13G2 (`tclsh bench/margin.tcl --kit ihp`) had not finished when this note was written: near balance its minimum latch stayed undecided at slow-cold for more than 4 ns, and the run lengthens the transient each time. Its figures and its inverter count are still open.

## Not simulated

Layout parasitics (the extracted stage is three times slower than its schematic, which lengthens both sides), the real `topsal_ffxor` and `topsal_delay` cells, and mismatch. Mismatch moves each intermediate arbiter's balance point by a few ps, but the bench measures every race from the balance point, so the margin is a property of the drawn cells and must be held again on the extracted block by the `ffblock` bench.
