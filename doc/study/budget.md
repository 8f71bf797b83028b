# Budget of the sign-off short form

In sign-off the `puf_model` bench runs 14 times a kit: 8 times for `ber` (tt at -40 and 100 C with the supply 10 % low and high, 2 samples) and 6 times for `uniformity`, `interdie_hd` and `skew_ratio` (tt, ss and ff, 2 samples). Each run simulates P copies of the stage at the reference and at its own condition, fits and draws N instances, and evaluates them on M challenges. The plan gives the 14 runs of a kit at most 15 minutes on 2 cores, so one run may take about a minute of one core.

## Timed runs

Schematic stage, tt, reference 25 C and nominal supply, condition -40 C and 10 % low supply, 2026-12-22, on a machine of 8 cores with a load average of about 3.5 from other work:

| Run | SKY130 (s) | SG13G2 (s) |
|---|---|---|
| `tclsh study/stage_mc.tcl --copies 32` (four chunks of eight) | 56.4 | 60.5 |
| `tclsh model/additive.tcl --instances 1000 --challenges 256` | 8.7 | 8.7 |

A chunk of eight copies takes about 14 s. One ngspice process with 64 copies took 9 s a copy against 1.9 s a copy with eight, which is why the stage Monte Carlo runs in chunks.

## Choice

P = 32, N = 1000, M = 256 at first, with M raised to 1024 below. A run then takes about 65 s of one core on the schematic, and 14 runs about 15 core-minutes, or 8 minutes on 2 cores. With 32 copies the sample sigma of a delay difference is known to about 13 %, and 1000 instances put the sampling error of the mean inter-die distance well under 1 %.

The reliability study (note *Reliability over temperature and supply*, section "Sampling noise") found that at M = 256 the binomial noise of each instance's uniformity, widened to the 5th or 95th percentile, is 5.1 %, which alone takes most of the 7 % between 50 % and the edges of the uniformity aim. M is therefore raised to 1024, where that noise is 2.6 %. A model run of 1000 instances on 1024 challenges took 22 s of one core on 2026-12-23, on the same 8-core machine with a load average of about 16, against 8.7 s for 256 challenges on the lighter machine above. A run then takes about 80 s of one core, and 14 runs about 19 core-minutes, or 10 minutes on 2 cores.

The sign-off bench will simulate the extracted stage, which has three times the schematic's node capacitance and many more nodes, and will add the cached systematic runs of the core. Both are built in a later step, and P must then be timed again on the extracted netlists: if a chunk of the extracted stage takes more than about 25 s, P drops to 24.
