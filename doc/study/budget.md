# Budget of the sign-off short form

In sign-off the `puf_model` bench runs 14 times a kit: 8 times for `ber` (tt at -40 and 100 C with the supply 10 % low and high, 2 samples) and 6 times for `uniformity`, `interdie_hd` and `skew_ratio` (tt, ss and ff, 2 samples). Each run simulates P copies of the stage at the reference and at its own condition, fits and draws N instances, and evaluates them on M challenges. The plan gives the 14 runs of a kit at most 15 minutes on 2 cores, so one run may take about a minute of one core.

## Timed runs

Schematic stage, tt, reference 25 C and nominal supply, condition -40 C and 10 % low supply, 2026-12-22, on a machine of 8 cores with a load average of about 3.5 from other work:

| Run | SKY130 (s) | SG13G2 (s) |
|---|---|---|
| `tclsh study/stage_mc.tcl --copies 32` (four chunks of eight) | 56.4 | 60.5 |
| `tclsh model/additive.tcl --instances 1000 --challenges 256` | 8.7 | 8.7 |

A chunk of eight copies takes about 14 s. One ngspice process with 64 copies took 9 s a copy against 1.9 s a copy with eight, which is why the stage Monte Carlo runs in chunks.

The extracted stage of commit 5b252e1 was timed against the schematic on 2026-12-23, at the same reference and condition with seed 101, one of our processes at a time, on the same 8-core machine with a load average of 1.4 to 4.2 (`uptime` before and after each run). The extracted netlist was written by `signoff extract signoff/topsal_KIT.toml topsal_stage` and copied away at once.

| Run | SKY130 schematic (s) | SKY130 extracted (s) | SG13G2 schematic (s) | SG13G2 extracted (s) |
|---|---|---|---|---|
| `tclsh study/stage_mc.tcl --copies 8` (one chunk) | 11.0 | 10.9 | 11.6 | 13.3 |
| `tclsh study/stage_mc.tcl --copies 32` (four chunks) | 41.8 | 41.9 | 44.8 | 46.3 |
| `tclsh model/additive.tcl --instances 1000 --challenges 1024` | | 21.5 | | 22.3 |

The stage runs were `tclsh study/stage_mc.tcl --kit KIT --copies N --seed 101 --condition "-40 VLOW" --out TABLE --folder RUNS`, with `--netlist EXTRACTED` for the extracted stage and VLOW 1.62 V on SKY130 and 1.08 V on SG13G2. The model ran on the extracted 32-copy tables.

The extracted netlist holds the twenty devices with their drawn diffusion and 62 coupling capacitors, but no wiring resistance, so it adds no nodes. Its stage is 1.6 times slower than the schematic on SKY130 and 2.0 times on SG13G2, yet a chunk takes about as long.

## Choice

P = 32, N = 1000, M = 256 at first, with M raised to 1024 below. A run then takes about 65 s of one core on the schematic, and 14 runs about 15 core-minutes, or 8 minutes on 2 cores. With 32 copies the sample sigma of a delay difference is known to about 13 %, and 1000 instances put the sampling error of the mean inter-die distance well under 1 %.

The reliability study (note *Reliability over temperature and supply*, section "Sampling noise") found that at M = 256 the binomial noise of each instance's uniformity, widened to the 5th or 95th percentile, is 5.1 %, which alone takes most of the 7 % between 50 % and the edges of the uniformity aim. M is therefore raised to 1024, where that noise is 2.6 %. A model run of 1000 instances on 1024 challenges took 22 s of one core on 2026-12-23, on the same 8-core machine with a load average of about 16, against 8.7 s for 256 challenges on the lighter machine above. A run then takes about 80 s of one core, and 14 runs about 19 core-minutes, or 10 minutes on 2 cores.

The sign-off bench will simulate the extracted stage. A chunk of it takes 11 to 13 s, well under the 25 s at which P would drop to 24, so P stays 32. A run on the extracted stage then takes 63 to 69 s of one core, and 14 runs 15 to 16 core-minutes, or 8 minutes on 2 cores. The bench will also add the cached systematic runs of the core, which are built in a later step. P must be timed again if the extraction gains wiring resistance, since that multiplies the nodes, and again on the redrawn stage.
