# Feed-forward margin

The intermediate arbiter of a block judges the race at the outputs of its 6th stage. Its output `r`, XORed with the block's 8th challenge bit and buffered, drives the select `c` of the 8th stage, and that select must settle before the first edge reaches stage 8. The budget of *TOPSAL architecture*, section "Feed-forward timing budget", is

t(intermediate arbiter, 0.03 ps race) + t(XOR) + t(select buffer) < t(stage 7) + t(matched delay)

with both sides measured from the first edge at the 6th stage's outputs. We simulated every term on the schematics at the two slow corners and chose from them the number of inverters a path of the matched delay, for both kits. The driver is `study/margin.tcl`, which lay in `bench/` when these runs were made.

## Testbench

The deck holds one path slice of a block:

- Two launch ramps (0 to VDD in 100 ps) with a skew between them drive stages 5 and 6 (`topsal_stage`, select low). The arbiter therefore sees real stage outputs at each corner, not ideal ramps.
- Stage 6 drives `topsal_arbiter` and stage 7, as in the block. The intermediate arbiters use the same cell for now.
- `r` drives the select path, drawn in the deck because `topsal_ffxor` is a later step of the order of work. A transmission-gate XOR passes `r` while the challenge bit is low and `r` inverted while it is high, and two inverters then drive `c` of stage 8. The gates have the stage's `tg` sizes and the inverters its `sel` sizes. `rb` is left unloaded, since only `r` feeds the XOR.
- Stage 7 drives the matched delay, N inverters a path with the stage's output inverter sizes. Every inverter but the last also drives both inputs of a spare `topsal_stage`, so it carries the load of a stage input. The last one drives stage 8, which a further stage loads.
- Mismatch is off (the kits' plain model sections).

| Kit | Corner | Process | Temperature | VDD |
|---|---|---|---|---|
| SKY130 | slow | ss | 100 C | 1.62 V |
| SKY130 | slow-cold | ss | -40 C | 1.62 V |
| SG13G2 | slow | ss | 100 C | 1.08 V |
| SG13G2 | slow-cold | ss | -40 C | 1.08 V |

The sizes are those of the first sizing, with every stage device at the kit's minimum and a plain latch, as committed in `design/sky130/sizes.tcl` and `design/ihp/sizes.tcl` at the time. Each run keeps the sizes it read in `build/study/margin/<kit>/sizes.txt`. The sizes have changed since (wider stage output inverters and an arbiter with an input buffer, note *Sizing of the switch stage and the arbiter*), so these figures are those of the first sizing and not of the present cells.

| Device | SKY130 W/L (um) | SG13G2 W/L (um) |
|---|---|---|
| every stage device | 0.42/0.15 | 0.15/0.13 |
| arbiter latch, n and p | 1.30/0.15 | 0.15/0.13 |
| arbiter output inverter, n / p | 0.42/0.15 / 0.84/0.15 | 0.15/0.13 / 0.30/0.13 |

## Measurement

**Resolve time.** It runs from the first arbiter input crossing VDD/2 to the time both outputs hold their final levels, that is the deciding output's last rising crossing of VDD/2, or the other output's last falling crossing if it rose above VDD/2 and fell back later. Near the balance point both latch nodes hang below the output inverters' switching level, so the unloaded `rb` rises above VDD/2 while the latch is still undecided and falls back if the latch then decides for the top path. The first crossing of the deciding output would miss this.

**Balance point.** The latch is not balanced at zero skew, because only `r` carries the XOR. A bisection on the skew between the two launch ramps finds the skew at which the decision flips, first with 10 steps over ±20 ps at a coarse setting, then with 12 steps over ±0.25 ps around that result, once at the fine setting and once at half its time step. A step at which the latch is still undecided at the end of its longest transient lies at the balance point within the simulator's resolution, and the present driver stops the bisection there. In the runs below every step decided within its doublings, so the rule did not act. Every race is applied from the balance point of its own setting, in both signs. "Top first" means `in_t` leads, which the arbiter reports by raising `r` and which moves the select. The race that reaches the arbiter inputs is printed as a check, for example 0.0298 ps for the 0.03 ps race at SKY130 slow.

**Simulation settings.** Each transient steps at its maximum step throughout (20,000 points in 4 ns at the fine setting), so halving the maximum step halves the step.

| Setting | Maximum step | Options | Used for |
|---|---|---|---|
| coarse | 1 ps | `reltol=1e-5` | first bisection, select path, right side |
| fine | 0.2 ps | `reltol=1e-6` | balance point and resolve times |
| half | 0.1 ps | `reltol=1e-6` | convergence check of the fine setting |

The run fails when the balance points of the fine and half settings differ by more than 0.003 ps (a tenth of the budget's race), or when any resolve time differs by more than 2 ps or 1 %. A race transient is 4 ns long, and the arbiter must have settled in its first 80 %. If it has not, the transient is doubled, at most twice, and then the run fails.

**Select path.** Two transients at a 10 ps race with the top path first, one for each value of the challenge bit. `r` rises after the launch and falls when the launch falls at 4 ns, which gives all four arcs of the XOR and buffer, from `r` crossing VDD/2 to `c` crossing it. The worst arc is the select term. We also record the time to the node `s` inside stage 8, after the stage's own select buffer of two inverters, since the transmission gates switch only then.

**Right side.** One transient for each even count, with zero skew and both launch edges. Stage 7 runs from the first stage 6 output to the first stage 7 output, and the matched delay from there to the first stage 8 input. For each term we take the faster of the two edges.

## SKY130

Run: `tclsh study/margin.tcl --kit sky130`, started 2026-12-22 23:59 and finished 2026-12-23 00:48 UTC, ngspice-45, one thread. Every figure in this section comes from that run.

| Race (ps) | Slow, top first (ps) | Slow, bottom first (ps) | Slow-cold, top first (ps) | Slow-cold, bottom first (ps) |
|---|---|---|---|---|
| 10 | 145.1 | 101.7 | 152.4 | 112.3 |
| 1 | 213.1 | 120.8 | 394.0 | 251.5 |
| 0.1 | 288.3 | 129.2 | 813.3 | 407.0 |
| 0.03 | 325.4 | 130.2 | 1037 | 441.0 |

| Figure | Slow | Slow-cold |
|---|---|---|
| Balance point of the launch skew (ps) | -0.265 | -0.048 |
| Same at half the time step (ps) | -0.265 | -0.048 |
| Largest change of a resolve time at half the time step (ps) | 0.0009 | 0.014 |
| Peak of `rb` at a 0.03 ps race, top first (V) | 1.39 | 1.02 |
| Peak of `r` at a 0.03 ps race, bottom first (V) | 0.42 | 0.24 |
| XOR and buffer, `r` rising, bit 0 / bit 1 (ps) | 141.0 / 151.3 | 162.2 / 145.6 |
| XOR and buffer, `r` falling, bit 0 / bit 1 (ps) | 129.4 / 205.8 | 129.6 / 238.7 |
| Select term, worst arc (ps) | 205.8 | 238.7 |
| Worst arc to `s` inside stage 8 (ps) | 301.1 | 341.1 |
| Stage 7, rising / falling input (ps) | 116.6 / 96.9 | 142.2 / 104.1 |
| Left side at a 0.03 ps race (ps) | 531.1 | 1275 |
| Left side counted to `s` inside stage 8 (ps) | 626.5 | 1378 |

The top-first sign sets the left side at every race, because it is the sign in which `r` moves. Below 1 ps its resolve time grows by about 75 ps a decade at the slow corner but by about 420 ps a decade at slow-cold, so slow-cold sets the length of the matched delay. The slowest arc of the select path is the one that passes `r` through the XOR's inverter, with the bit high and `r` falling.

In the bottom-first sign at the slow corner `rb` rises within 100 to 130 ps whatever the race, so those times show `rb`'s early rise and not the latch's decision. In the top-first sign `rb` rises the same way and falls back when the latch decides, up to 1.39 V at a 0.03 ps race. `rb` drives nothing in the block, but anything later hung on it (the `ff` test outputs) will see that pulse. `r` rises to at most 0.42 V in the sign that leaves the select at rest.

| Inverters a path | Right side, slow (ps) | Right side, slow-cold (ps) |
|---|---|---|
| 2 | 226.5 | 240.4 |
| 8 | 767.7 | 798.0 |
| 12 | 1129 | 1170 |
| 14 | 1309 | 1356 |
| 16 | 1490 | 1542 |

Each loaded inverter adds 90 to 93 ps. Fourteen inverters a path are the least even count that meets the budget as the architecture states it, at both corners:

| Race (ps) | Margin with 14 inverters, slow (ps) | Margin with 14 inverters, slow-cold (ps) |
|---|---|---|
| 10 | 958.7 | 965.0 |
| 1 | 890.7 | 723.4 |
| 0.1 | 815.4 | 304.1 |
| 0.03 | 778.4 | 80.7 |

Counted to `s` inside stage 8, the slow-cold margin at 0.03 ps with 14 inverters is -21.7 ps, and 16 inverters are the least count that holds (the run prints `delay_inverters_to_stage_select = 16`). A select that switches the transmission gates after the first edge has reached stage 8 is the glitch that the budget is meant to prevent, so we propose 16 inverters a path for `topsal_delay`, which leaves about 164 ps at slow-cold by that count (1542 less 1378 ps).

## SG13G2

Run: `tclsh bench/margin.tcl --kit ihp`, started 2026-12-23 02:47 and finished 06:40 UTC, ngspice-45 with PSP 103, one thread, with the first sizing (every device 0.15/0.13 um but the arbiter's 0.30 um output pfet). Every figure in this section comes from that run. Near the balance point the latch stayed undecided for long at slow-cold, and twelve transients were doubled once, to 8 ns, before they settled. None needed a second doubling.

| Race (ps) | Slow, top first (ps) | Slow, bottom first (ps) | Slow-cold, top first (ps) | Slow-cold, bottom first (ps) |
|---|---|---|---|---|
| 10 | 202.3 | 152.9 | 201.1 | 162.2 |
| 1 | 402.9 | 272.2 | 586.3 | 461.4 |
| 0.1 | 655.1 | 395.4 | 1500 | 1012 |
| 0.03 | 783.2 | 441.1 | 2000 | 1286 |

| Figure | Slow | Slow-cold |
|---|---|---|
| Balance point of the launch skew (ps) | -0.388 | -0.113 |
| Same at half the time step (ps) | -0.388 | -0.113 |
| Largest change of a resolve time at half the time step (ps) | 0.015 | 0.015 |
| Race at the arbiter's inputs for a 0.03 ps launch race (ps) | 0.0289 | 0.0285 |
| Peak of `rb` at a 0.03 ps race, top first (V) | 0.49 | 0.32 |
| XOR and buffer, `r` rising, bit 0 / bit 1 (ps) | 129.5 / 144.8 | 127.5 / 137.0 |
| XOR and buffer, `r` falling, bit 0 / bit 1 (ps) | 115.0 / 181.1 | 108.4 / 168.0 |
| Select term, worst arc (ps) | 181.1 | 168.0 |
| Worst arc to `s` inside stage 8 (ps) | 262.7 | 244.8 |
| Stage 7, rising / falling input (ps) | 87.2 / 80.9 | 86.5 / 76.0 |
| Left side at a 0.03 ps race (ps) | 964.3 | 2168 |

As on SKY130 the top-first sign sets the left side at every race, and slow-cold sets the length of the matched delay. Below 1 ps the minimum SG13G2 latch's resolve time grows by about 250 ps a decade at the slow corner and by about 0.9 ns a decade at slow-cold, twice SKY130's rate there.

| Inverters a path | Right side, slow (ps) | Right side, slow-cold (ps) |
|---|---|---|
| 2 | 205.1 | 188.0 |
| 8 | 711.7 | 654.2 |
| 16 | 1387 | 1276 |
| 24 | 2063 | 1898 |
| 28 | 2401 | 2209 |
| 30 | 2570 | 2364 |

Each loaded inverter adds 78 to 85 ps. Twenty-eight inverters a path are the least even count that meets the budget as the architecture states it, with 40.7 ps to spare at slow-cold and a 0.03 ps race (`delay_inverters = 28`). Counted to `s` inside stage 8 that margin is -36.1 ps, and 30 inverters are the least count that holds (`delay_inverters_to_stage_select = 30`). By the same reasoning as for SKY130 we propose 30 inverters a path for the first sizing, which leaves about 119 ps at slow-cold by that count (2364 less 2245 ps). The present arbiter with its input buffer and the wider stage outputs change every term, so the count is taken again with the drawn cells (issue *Feed-forward XOR, matched delay and launch buffer cells*).

A second run of the present driver (`tclsh study/margin.tcl --kit ihp --folder build/study/margin/ihp_second`, started 04:06 UTC) gave the same balance points and left sides as far as it had run when this note was written.

## Not simulated

- **Layout parasitics.** Everything here is schematic. The wiring makes the extracted stage three times slower than its schematic (note "Switch stage and arbiter", section "Extracted figures"), and it will slow the latch, the select path and the matched delay as well. Both sides grow, but not in proportion, so these margins say nothing about the drawn block. The `ffblock` bench must hold the margin again on the extracted `topsal_block`.
- **The XOR cell.** The select path is a stand-in drawn in the deck. The real `topsal_ffxor` and its wire to stage 8 are a later step, and its slowest arc replaces the select term above.
- **The matched delay cell.** Each inverter carried a spare stage input as its load. A `topsal_delay` drawn without that load has faster inverters and needs its count taken again.
- **Mismatch.** It was off. Mismatch moves each arbiter's balance point by a few ps, but the budget is stated from the balance point, so that alone does not change the margin. It also spreads the delays of stage 7, the select path and the matched delay, and the latch's regeneration time, and none of that is in these figures.
- **Other corners and the glitch.** Only the two slow corners were run. The select's excursion in the sign that leaves it at rest (`ffblock.select_glitch_v`) was not measured beyond the peak of `r` given above.

## Drawn XOR and matched delay, extracted

The budget was taken again on the extracted cells: `topsal_stage`, `topsal_arbiter`, the drawn `topsal_ffxor` in place of the stand-in select path and the drawn `topsal_delay` (carry 0.42/8.00 um on SKY130, 0.30/10.50 um on SG13G2, one carry a path) in place of the inverter chain. For each corner and each of the four values of stage 7's select and the XOR's bit, the arbiter's balance point is bisected at the fine setting and checked at the half one, the 0.03 ps race is applied from it in both signs, and the sign that moves the select sets the left side. The select moves when `r` rises, whatever the bit, so that sign is the top path's in every case. Both sides are measured from the first edge at stage 6's outputs, the right side to the first edge at stage 8's inputs.

Runs, 2026-12-24, ngspice-45, one thread a process: the extracted cells of `signoff extract signoff/topsal_KIT.toml topsal_stage topsal_arbiter topsal_ffxor topsal_delay`, concatenated, and `tclsh study/margin.tcl --kit KIT --netlist CELLS --folder build/study/margin_extracted/KIT --jobs 3`. The cases that this run had not reached were run each in a process of its own with `--case "CORNER SELECT7 BIT"` into the same folders, and the SG13G2 slow cases again after the study learned to lengthen a transient in which stage 8's inputs had not moved (the long carry reaches them after 4 ns at ss, 100 C).

| Case | Balance (ps) | Resolve (ps) | Select arc (ps) | Left (ps) | Stage 7 (ps) | Delay (ps) | Right (ps) | Margin (ps) | Margin to `s_t` (ps) |
|---|---|---|---|---|---|---|---|---|---|
| SKY130 slow, select 0, bit 0 | -0.0123 | 648.5 | 265.6 | 914.1 | 247.9 | 2467 | 2715 | 1801 | 1597 |
| SKY130 slow, select 0, bit 1 | -0.0123 | 694.5 | 374.1 | 1069 | 247.9 | 2467 | 2715 | 1646 | 1405 |
| SKY130 slow, select 1, bit 0 | -0.0119 | 650.6 | 265.7 | 916.3 | 246.3 | 2467 | 2713 | 1797 | 1593 |
| SKY130 slow, select 1, bit 1 | -0.0119 | 695.5 | 374.2 | 1070 | 246.3 | 2467 | 2713 | 1644 | 1403 |
| SKY130 cold, select 0, bit 0 | -0.0109 | 1784 | 341.8 | 2126 | 262.3 | 2308 | 2570 | 444.2 | 220.6 |
| SKY130 cold, select 0, bit 1 | -0.0109 | 1745 | 470.1 | 2215 | 262.3 | 2292 | 2554 | 339.5 | 67.5 |
| SKY130 cold, select 1, bit 0 | -0.0103 | 1784 | 342.0 | 2126 | 259.9 | 2307 | 2567 | 440.8 | 217.1 |
| SKY130 cold, select 1, bit 1 | -0.0103 | 1745 | 470.3 | 2216 | 259.9 | 2291 | 2551 | 334.9 | 62.9 |
| SG13G2 slow, select 0, bit 0 | 0.0733 | 840.5 | 371.1 | 1212 | 207.0 | 3288 | 3495 | 2284 | 2074 |
| SG13G2 slow, select 0, bit 1 | 0.0733 | 830.1 | 445.1 | 1275 | 207.0 | 3289 | 3496 | 2221 | 1994 |
| SG13G2 slow, select 1, bit 0 | 0.0744 | 841.6 | 372.4 | 1214 | 204.3 | 3288 | 3493 | 2279 | 2069 |
| SG13G2 slow, select 1, bit 1 | 0.0744 | 831.2 | 446.3 | 1277 | 204.3 | 3289 | 3493 | 2216 | 1989 |
| SG13G2 cold, select 0, bit 0 | 0.0717 | 1987 | 319.3 | 2306 | 209.2 | 2453 | 2662 | 355.9 | 149.9 |
| SG13G2 cold, select 0, bit 1 | 0.0717 | 1981 | 388.5 | 2369 | 209.2 | 2431 | 2640 | 270.5 | 60.7 |
| SG13G2 cold, select 1, bit 0 | 0.0728 | 1994 | 320.1 | 2314 | 207.2 | 2453 | 2660 | 346.6 | 140.2 |
| SG13G2 cold, select 1, bit 1 | 0.0728 | 1987 | 389.4 | 2377 | 207.2 | 2425 | 2633 | 255.7 | 46.0 |

The budget holds in every case. The worst margin is 334.9 ps on SKY130 and 255.7 ps on SG13G2, both at slow and cold with the bit high, whose arc (the select falling) is the XOR's slower one. Counted to `s_t` inside stage 8, after the stage's own select buffer, 62.9 and 46.0 ps are left. Every resolve time agreed with its half-step run within 0.031 ps, and every balance point with its own within the study's 0.003 ps. The select's largest excursion in the sign that leaves it at rest is 5.8 mV or less on both kits.

Slow and cold sets the carry's length. The extracted arbiter resolves the 0.03 ps race in 1.75 to 1.99 ns there, against 0.65 to 0.84 ns at the slow corner, so at 100 C the long carry leaves 1.6 to 2.3 ns of margin. The carry's length was taken from a first probe of one cold case on each kit: with carries of 4.00 and 5.00 um the right side was 1500 and 1438 ps against left sides of 2216 and 2367 ps.

Three points were not run. The budget was not taken at ff or fs, where the review of the delay expects the long carry to gain more than the logic, nor under mismatch; the delay's own random part, 36 to 40 ps a path difference at tt (note *Reliability over temperature and supply*, section "Drawn delay and launch buffer"), moves the first edge at stage 8 by half of it. Both are for the `ffblock` bench of the block. The delay was 2 to 4 ps shorter in the cold cases with the bit high than with it low, which the select's switching about 0.4 ns before the edge may cause; the skew that it puts between the paths was not measured.
