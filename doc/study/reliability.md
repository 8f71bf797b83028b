# Reliability over temperature and supply

The switch stage is now sized so that nfets carry its delay difference on both edges. The output inverter's nfet stays at the kit's minimum width and its pfet is six times as wide, 0.42/2.52 um on SKY130 and 0.15/0.90 um on SG13G2, while the mux and select buffer stay at the minimum. This is the sizing that `design/sizing.tcl` now writes, and the cells are drawn with it. It lowers the worst BER of the four points of the `ber` row from 8.1 to 5.4 % on SKY130 and from 7.9 to 6.7 % on SG13G2. Neither kit meets the 5 % limit with it, and SG13G2 also misses the uniformity row. A non-inverting stage with an inverter at each input gives 4.5 % on SKY130 at schematic level with 256 copies on two seeds, but its core needs more energy than the `energy` row allows, and it does not help SG13G2, so the drawn stage stays (section "Stage choice", which also draws every arbiter and the matched delay in the model).

| Figure (schematic with junctions, tt) | SKY130 first sizing | SKY130 now | SG13G2 first sizing | SG13G2 now |
|---|---|---|---|---|
| output inverter n/p (um) | 0.84/0.84 | 0.42/2.52 | 0.30/0.30 | 0.15/0.90 |
| BER, -40 C, VDD 10 % low (%) | 8.07 | 5.38 | 7.23 | 6.50 |
| BER, -40 C, VDD 10 % high (%) | 5.31 | 3.88 | 3.41 | 5.55 |
| BER, 100 C, VDD 10 % low (%) | 5.84 | 3.90 | 4.16 | 3.17 |
| BER, 100 C, VDD 10 % high (%) | 4.64 | 4.42 | 7.92 | 6.69 |
| uniformity figure (%) | 56.6 | 55.5 | 39.8 | 39.5 |
| inter-die distance (%) | 14.4 | 14.6 | 15.1 | 15.3 |
| chain sigma (ps) | 28.7 | 49.7 | 20.2 | 28.1 |
| switched energy of a stage (fJ) | 33.4 | 45.8 | 5.8 | 8.4 |
| device area of a stage (um2) | 7.4 | 9.2 | 2.9 | 3.7 |

## Runs

Every figure of the model comes from one command on both kits:

```
tclsh study/reliability.tcl --kit KIT --sizes study/stage_trials/NAME.tcl --folder RUNS
```

It runs `study/stage_mc.tcl` at each of the four points against 25 C and nominal supply (64 copies, seed 101, tt), and `model/additive.tcl` on each table with feed-forward on and off (1000 instances, 256 challenges, model seed 1). The BER is that of the feed-forward chain. The uniformity figure is the 5th or 95th percentile of the instances' own uniformity, whichever lies farther from 50 %, the inter-die distance is the mean over instance pairs, and both are taken at the reference conditions, which the four tables share, since one seed draws the same copies for each. Intermediate and final arbiters are ideal comparators in these runs. The trial sizes are in `study/stage_trials/`, and the first sizings are `sky130_first.tcl` and `ihp_first.tcl`. The chosen sizes are `sky130_output_0.42_2.52.tcl` and `ihp_output_0.15_0.90.tcl`, the same stage as `design/<kit>/sizes.tcl`. The runs were made on 2026-12-23.

The energy is the stage's switched gate and junction capacitance times VDD squared, one charge and one discharge of every path node in an evaluation, and the area is the sum of w (l + 2 times the contacted diffusion) over the stage's devices. Both come from `tclsh study/stage_cost.tcl --kit KIT --sizes SIZES`. They leave out wiring and the mux's channel charge, so the sizing's own energy figure, which counts that charge, is higher (59.8 fJ for the present SKY130 stage with junctions). The drawn cell is 144.0 um2 on SKY130 and 130.7 um2 on SG13G2 (`signoff run`, 2026-12-23), against 119.4 and 120.3 um2 before.

## Sampling noise

A table of 64 copies gives each column's correlation between the two conditions with a standard error of (1 - rho^2)/8, about 0.0015 at rho 0.994. Through arccos(rho)/pi this moves the plain chain's BER by about 0.5 % and the feed-forward chain's by about 0.9 %, so two designs closer than 1 % are not told apart by these runs. A second seed of the chosen SKY130 stage and of the buffered stage is given at the end of section "Attempts".

The uniformity figure carries the binomial noise of each instance's own uniformity, 0.5/sqrt(M), which is 3.1 % at 256 challenges and 1.6 % at 1024. As a 5th or 95th percentile it is widened by about 1.6 times that, 5.1 % at 256 challenges, which alone eats most of the 7 % between 50 % and the aim's edges of 43 and 57 %. The short form of the `puf_model` bench should therefore use 1024 challenges. A model run of 1000 instances on 1024 challenges took 22 s on one core (`tclsh model/additive.tcl --table TABLE --challenges 1024` on the chosen stages' cold tables), inside the budget's minute a run. With 1024 challenges the figure is 56.2 % on SKY130 and 40.6 % on SG13G2. On SG13G2 the spread is set by a constant of each die, not by the sampling: the 5th percentile lies 9.8 % below the mean, of which the binomial noise explains 2.6 %.

## Mechanism

`study/stage_parts.tcl` takes one stage copy without mismatch and one copy for each device of the top half and each mismatch source, shifted by a step: the threshold by 20 mV (a source in series with the gate) and the current factor by 1 % (the width, with the junctions kept). From the change of each delay difference it gets the sensitivity of the straight and crossed differences, on the rising and falling input, at the reference and at each point. With the mismatch sigma of every device from the kit's models (threshold from the kit table's Avt, current factor on SG13G2 from the mobility, width and length terms of its mismatch library) it predicts each column's sigma and its correlation between the reference and the point, and the part of 1 - rho^2 that each device and source gives. SKY130's library draws only threshold mismatch for these devices, since its oxide term is commented out in the combined models.

```
tclsh study/stage_parts.tcl --kit KIT --sizes SIZES --compare RUNS/POINT.csv
```

On the first SKY130 sizing at -40 C and 1.62 V the rising input's difference comes from the mux nfet's threshold (62 % of its variance) and the output nfet's (31 %), whose sensitivities grow by 1.37 and 1.30 times, and from the mux pfet's (6 %), whose sensitivity grows 2.78 times. The mux pfet alone gives 0.051 of the rising part's 1 - rho^2 of 0.055, so it decorrelates the stage although it carries little of its spread. On a rising input the mux nfet passes the edge's first part, and the pfet takes over as `m` nears the supply less an nfet threshold. At -40 C and low supply that point falls toward the inverter's switching threshold, and the pfet's share of the edge grows. The falling input's difference is carried by the mux nfet (76 %) and the output pfet (23 %), whose sensitivities grow alike, and correlates to 0.998.

On SG13G2 at 100 C and 1.32 V the same pfet decorrelates the rising input through its current factor (0.025 of 1 - rho^2 of 0.051), and at -40 C and 1.08 V through its current factor and the mux nfet's threshold.

The comparison with the stage Monte Carlo of the same sizes, at the point that limits the BER:

| Sizes, point | Column | Predicted rho | Monte Carlo rho | Standard error |
|---|---|---|---|---|
| SKY130 first, -40 C 1.62 V | straight, rising | 0.9719 | 0.9722 | 0.0069 |
| | crossed, rising | 0.9716 | 0.9794 | 0.0051 |
| | straight, falling | 0.9984 | 0.9965 | 0.0009 |
| SKY130 now, -40 C 1.62 V | straight, rising | 0.9915 | 0.9936 | 0.0016 |
| | crossed, rising | 0.9914 | 0.9956 | 0.0011 |
| | straight, falling | 0.9990 | 0.9985 | 0.0004 |
| SG13G2 first, 100 C 1.32 V | straight, rising | 0.9744 | 0.9825 | 0.0043 |
| | straight, falling | 0.9956 | 0.9909 | 0.0023 |
| SG13G2 now, 100 C 1.32 V | straight, rising | 0.9906 | 0.9907 | 0.0023 |
| | straight, falling | 0.9968 | 0.9931 | 0.0017 |

The prediction tells 0.97 from 0.99 and 0.99 from 0.998 on both kits. On SKY130, whose library draws threshold mismatch alone, it agrees within two standard errors. On SG13G2 it puts the falling input 0.004 to 0.005 above the Monte Carlo. The tool models the length offset as a change of current only, while at 0.13 um a length offset also moves the threshold through the short-channel effects, whose size depends on the supply, so part of SG13G2's decorrelation is missing from the prediction.

Two rules follow. A device that carries a small share of the spread but changes its sensitivity much more than the others (the mux pfet on a rising input) decorrelates the stage. And devices of the two types have unequal gains between the conditions (on SKY130 about 1.3 to 1.45 for an nfet-driven edge and 1.9 for a pfet-driven one at -40 C and low supply, and the reverse order at 100 C), so the chain decorrelates when one edge is carried by nfets and the other by pfets, even if each edge alone correlates well. The chosen sizing answers both on SKY130: with a wide output pfet and a narrow output nfet the falling input is 97 % the mux nfet, the rising input 74 % the output nfet and 22 % the mux nfet, and the mux pfet's share drops to 4 %.

## Attempts

Each attempt keeps the structure of the chain and the mirror pairing of the two paths. The BER columns are the four points in the order -40 C low, -40 C high, 100 C low, 100 C high supply. Uniformity and inter-die distance are at 256 challenges.

| Kit | Sizes (`study/stage_trials/`) | BER (%) | Worst | Uniformity | Inter-die | Chain sigma (ps) | Energy (fJ) | Area (um2) |
|---|---|---|---|---|---|---|---|---|
| SKY130 | `sky130_first` | 8.07, 5.31, 5.84, 4.64 | 8.07 | 56.6 | 14.4 | 28.7 | 33.4 | 7.4 |
| SKY130 | `sky130_mux_0.84` | 8.60, 4.67, 5.33, 5.40 | 8.60 | 42.6 | 14.5 | 21.6 | 46.1 | 9.8 |
| SKY130 | `sky130_output_long` | 8.53, 4.81, 5.39, 6.18 | 8.53 | 40.2 | 14.6 | 46.1 | 45.9 | 7.9 |
| SKY130 | `sky130_output_p_1.68` | 7.09, 4.76, 5.11, 3.93 | 7.09 | 56.6 | 14.4 | 29.9 | 42.5 | 8.6 |
| SKY130 | `sky130_output_p_3.36` | 6.62, 4.68, 4.53, 4.41 | 6.62 | 56.6 | 14.4 | 37.7 | 60.7 | 11.0 |
| SKY130 | `sky130_output_0.42_2.52` | 5.38, 3.88, 3.90, 4.42 | 5.38 | 55.5 | 14.6 | 49.7 | 45.8 | 9.2 |
| SKY130 | `sky130_output_0.42_4.20` | 5.30, 3.84, 3.86, 4.90 | 5.30 | 55.5 | 14.5 | 63.4 | 63.9 | 11.7 |
| SKY130 | `sky130_output_0.42_2.52_mux_n_0.84` | 5.58, 2.26, 2.70, 2.96 | 5.58 | 46.5 | 14.4 | 48.2 | 52.7 | 10.4 |
| SKY130 | `sky130_tristate` | 8.25, 7.12, 7.00, 6.11 | 8.25 | 44.1 | 14.7 | 15.3 | 96.6 | 17.2 |
| SKY130 | `sky130_buffered` | 2.70, 0.95, 1.69, 5.07 | 5.07 | 57.4 | 14.5 | 23.2 | 61.9 | 11.3 |
| SKY130 | `sky130_buffered_long_out_n` | 2.18, 0.86, 1.60, 3.65 | 3.65 | 57.8 | 14.5 | 25.2 | 65.1 | 11.4 |
| SG13G2 | `ihp_first` | 7.23, 3.41, 4.16, 7.92 | 7.92 | 39.8 | 15.1 | 20.2 | 5.8 | 2.9 |
| SG13G2 | `ihp_mux_0.30` | 6.91, 2.09, 2.19, 6.66 | 6.91 | 39.5 | 15.1 | 21.0 | 7.3 | 3.9 |
| SG13G2 | `ihp_output_p_0.60` | 6.83, 5.60, 3.67, 7.40 | 7.40 | 40.2 | 15.2 | 21.6 | 7.7 | 3.4 |
| SG13G2 | `ihp_output_0.15_0.60` | 6.55, 4.83, 3.29, 6.72 | 6.72 | 39.5 | 15.2 | 23.6 | 6.5 | 3.2 |
| SG13G2 | `ihp_output_0.15_0.90` | 6.50, 5.55, 3.17, 6.69 | 6.69 | 39.5 | 15.3 | 28.1 | 8.4 | 3.7 |
| SG13G2 | `ihp_output_long_n` | 7.12, 4.31, 5.05, 7.48 | 7.48 | 41.0 | 15.2 | 30.0 | 9.1 | 3.8 |
| SG13G2 | `ihp_tristate` | 6.95, 2.57, 3.17, 6.72 | 6.95 | 56.3 | 15.0 | 23.4 | 16.8 | 6.8 |
| SG13G2 | `ihp_buffered` | 6.37, 3.95, 3.74, 6.47 | 6.47 | 44.1 | 14.8 | 19.6 | 8.6 | 3.7 |
| SG13G2 | `ihp_buffered_long` | 6.38, 3.29, 3.13, 5.99 | 6.38 | 41.4 | 15.0 | 19.6 | 12.4 | 4.5 |
| SG13G2 | `ihp_buffered_long_n` | 6.31, 3.94, 4.18, 6.73 | 6.73 | 40.6 | 15.1 | 15.4 | 13.8 | 4.7 |

**Attempt 1, wider and longer devices.** Doubling the mux devices or the length of the output inverter gives the stage more area to average its mismatch over but keeps the same mix of devices, so the decorrelation stays. SKY130 moves from 8.1 to 8.5 and 8.6 %, SG13G2 from 7.9 to 6.9 %, within the noise of these runs. Longer mux and output nfets on SG13G2 (`ihp_output_long_n`) give 7.5 %.

**Attempt 2, an nfet-dominated stage.** From the mechanism, the output pfet was widened and the output nfet narrowed, so that the mux nfet carries the falling input and the output nfet the rising one, and the rising edge at `m` needs less of the mux pfet. A wider pfet alone helps (7.1 and 6.6 % on SKY130), and with the nfet at the minimum the worst point falls to 5.4 % at 6 times and 5.3 % at 10 times the width. A wider mux nfet on top of it gives 5.6 %. On SG13G2 the same change gives 6.7 %, because its rising input is still decorrelated by the mux pfet's current factor and the mechanism's unmodelled length term. We chose 6 times, the least width that reaches the best figure within the noise, and it also sharpens the edge into the final arbiter (section "Choice").

**Attempt 3, a tristate-inverter mux.** Each half's mux is two tristate inverters, the input devices at the rails and the enable devices next to the output, so no path device passes an edge through its channel. The stage still inverts. Each edge alone correlates to 0.998 at -40 C and 1.62 V on SKY130, but the rising input is carried by nfets with a gain of 1.32 and the falling input by pfets with a gain of 1.91, and the chain of alternating edges decorrelates to 8.3 % on SKY130 and 7.0 % on SG13G2. This is the rule of unequal gains in its plainest form.

**Attempt 4, a non-inverting stage.** An inverter at each half's input turns the race edge around, so every mux passes a falling edge (nfet) and every output inverter pulls up, and all stages carry the same edge. The model then draws every stage from the rising-input columns of the table, which says `# stage non-inverting`. On SKY130 with a long mux pfet (0.42/0.30 um) it reaches 5.1 %, limited at 100 C and high supply by the output nfet, which is off during the race edge but still loads it. With that nfet at 0.42/0.30 um (`sky130_buffered_long_out_n`) it reaches 3.6 %, with 2.2 % at -40 C and low supply, which meets the 4 % aim. On SG13G2 three sizings give 6.0 to 6.7 % at 100 C and high supply, no better than attempt 2. This stage changes the topology. Its review is in the note *Design review findings*, section "Review of the non-inverting stage", and it is not drawn.

The 3.6 % did not repeat. *Design review of the TOPSAL plan*, section "Findings at the third review", records the same trial on the landed netlister, which writes the output pfet as two fingers and so draws the seed's mismatch in another order as well as changing the junctions: 4.93 % at 100 C and high supply and 3.06 % at -40 C and low supply with 64 copies and seed 101, against 3.65 and 2.18 % above, while commit 5b252e1 still gives 3.65 %. That repeat was not run again here. Sixty-four copies leave about 1 % of noise on the feed-forward figure (section "Sampling noise"), so the two runs differ by sampling. With 256 copies and 1024 challenges (run K of section "Stage choice") the stage gives 3.02, 0.92, 1.93 and 4.55 % at the four points with seed 101 and 2.85, 0.95, 1.75 and 4.45 % with seed 202, a worst point of 4.55 % rather than 3.6 %, and a uniformity figure of 58.9 and 41.2 %.

A second seed (202, the same commands with `--seed 202`) checks the two SKY130 results that matter. The buffered stage gave 2.15, 0.85, 1.41 and 3.60 %, worst 3.60 % against 3.65 %. The chosen stage gave 4.99, 4.16, 4.05 and 4.33 %, worst 4.99 % against 5.38 %, so it lies at the limit and not clearly over it. The uniformity figure changed sides, from 55.5 to 44.1 % for the chosen stage and from 57.8 to 41.0 % for the buffered one, which are 5.5 and 5.9 % and 7.8 and 9.0 % from 50 %: the figure takes whichever percentile lies farther out, and with a spread nearly equal on both sides the side follows the sampling.

## Choice

`design/sizing.tcl` keeps the mux and select buffer at the minimum and the output nfet at the minimum, and takes the output pfet from the kit table's `stage_out_p_widths` (SKY130 2.52 and 4.20 um, SG13G2 0.90 and 1.50 um), the least with which the final arbiter meets its 3 ps aim. Both kits take the first width. The wider pfet drives the rising edge into the arbiter about 1.8 times faster by hand (10 to 90 % with wiring, 234.9 to 128.0 ps on SKY130 and 195.8 to 106.2 ps on SG13G2, at ss), so the arbiter's hand time offset with wiring fell from 2.60 to 1.62 ps on SKY130 and from 2.74 to 1.53 ps on SG13G2 with the same arbiter sizes, and `signoff run` meets the four arbiter rows on both kits with the redrawn stage.

The chosen stage does not reach the `ber` row: its best figure at schematic level is 5.4 % on SKY130 (-40 C, 1.62 V) and 6.7 % on SG13G2 (100 C, 1.32 V), and the pending rows carry these figures. Runs of 256 copies (`tclsh study/reliability.tcl --kit KIT --copies 256`, seed 101, on the design's sizes) confirm them:

| Figure, 256 copies | SKY130 | SG13G2 |
|---|---|---|
| BER at the four points (%) | 5.46, 4.29, 4.35, 4.44 | 6.68, 5.45, 3.41, 6.84 |
| worst point | -40 C, 1.62 V | 100 C, 1.32 V |
| uniformity figure (%) | 44.1 | 40.2 |
| inter-die distance (%) | 14.9 | 15.1 |
| chain sigma (ps) | 50.0 | 27.5 |

On SKY130 the non-inverting stage of attempt 4 met the aim with 64 copies. With 256 copies and two seeds it does not, and section "Stage choice" keeps the drawn stage. SG13G2 has no design that reaches 5 % yet. Its decorrelation lies in the rising input's current factor and length mismatch, which this study's tool does not fully model, so the next step there is a length-offset term in `study/stage_parts.tcl` and longer input devices.

The uniformity figure meets its aim of 43 to 57 % on SKY130 (55.5 % at 256 challenges, 56.2 % at 1024) and misses it on SG13G2 (39.5 and 40.6 %). We expect the per-die constant to come mostly from the last stage, whose output inverter is shared by its straight and crossed paths and so adds a difference that no challenge changes, but no run here separates it. A last stage with a larger output pair, or a sized final arbiter, is the remaining candidate and was not tried.

## Extracted stage

We ran the study on the extracted stage of both kits, first on the cell of commit 5b252e1 and then on the cell with the window trims and the rails over the whole width (note *Switch stage and arbiter*, section "Layout"). The extracted netlist takes the place of the schematic stage in `study/stage_mc.tcl` (`--netlist`), so the copy under test and its load are extracted, and the driving inverter is not. The extracted devices are the kit's own models, so the deck's `.option seed` draws their mismatch as on the schematic. Eight extracted copies at -40 C and 10 % low supply without mismatch (the kit's plain model section) were alike to the last printed digit in every column and kept the layout's own skew of -0.07 to -0.27 ps of the untrimmed cell, while with mismatch the columns spread by 4.5 to 21.7 ps on SKY130 and 2.4 to 17.7 ps on SG13G2. Test stage_mc-4.2 repeats this check on three SKY130 copies.

| Figure (tt, 64 copies, seed 101, 1000 instances, 1024 challenges) | Run | SKY130 schematic | SKY130 untrimmed | SKY130 trimmed | SG13G2 schematic | SG13G2 untrimmed | SG13G2 trimmed |
|---|---|---|---|---|---|---|---|
| stage delay at 25 C, rising / falling input (ps) | A, B | 103.9 / 72.4 | 168.5 / 115.3 | | 72.5 / 66.8 | 147.4 / 134.3 | |
| stage sigma at 25 C, rising / falling input (ps) | A, B | 11.3 / 5.2 | 14.9 / 6.2 | | 5.0 / 4.9 | 8.3 / 5.5 | |
| BER, -40 C, VDD 10 % low (%) | A, B, F | 5.51 | 5.78 | 5.76 | 6.47 | 7.84 | 7.85 |
| BER, -40 C, VDD 10 % high (%) | A, B, F | 3.97 | 3.18 | 3.19 | 5.53 | 5.91 | 5.87 |
| BER, 100 C, VDD 10 % low (%) | A, B, F | 4.00 | 3.38 | 3.41 | 3.14 | 4.56 | 4.60 |
| BER, 100 C, VDD 10 % high (%) | A, B, F | 4.50 | 4.32 | 4.29 | 6.68 | 7.82 | 7.83 |
| worst BER (%) | A, B, F | 5.51 | 5.78 | 5.76 | 6.68 | 7.84 | 7.85 |
| uniformity figure (%) | A, B, F | 56.2 | 55.1 | 55.1 | 40.6 | 57.4 | 57.3 |
| inter-die distance (%) | A, B, F | 14.8 | 14.9 | 15.0 | 15.2 | 15.1 | 15.2 |
| chain sigma (ps) | A, B, F | 49.4 | 64.3 | 65.0 | 28.1 | 39.6 | 40.2 |
| worst systematic skew, tt (ps) | C, G | | 4.63 | 0.01 | | 7.96 | 0.01 |
| skew_ratio, tt | C, D, G | | 0.072 | 0.0001 | | 0.201 | 0.0003 |
| worst systematic skew, ss (ps) | C, G | | 7.18 | 0.01 | | 13.46 | 0.03 |
| chain sigma, ss (ps) | E | | 85.2 | 86.1 | | 56.6 | 57.4 |
| skew_ratio, ss | C, E, G | | 0.084 | 0.0001 | | 0.238 | 0.0005 |

The runs, all made on 2026-12-23 with the netlist of `signoff extract signoff/topsal_KIT.toml topsal_stage` copied to EXTRACTED at once:

- A: `tclsh study/reliability.tcl --kit KIT --copies 64 --challenges 1024 --jobs 3 --folder RUNS`, the schematic repeated at the extracted runs' settings.
- B: the same with `--netlist EXTRACTED`, on the cell of commit 5b252e1. It took 324 s on SKY130 and 340 s on SG13G2.
- C: `tclsh study/stage_offsets.tcl --kit KIT --corner tt` and `--corner ss`, which run `signoff sim signoff/topsal_KIT.toml stage --corner CORNER` on the extracted stage and write its four skews (out_t delay less out_b delay, straight and crossed, rising and falling input) to every stage of an offsets file in `study/extracted_offsets/`, with the arbiters at zero.
- D: `tclsh model/additive.tcl --table RUNS/cold_low.csv --instances 1000 --challenges 1024 --offsets study/extracted_offsets/KIT_tt.txt` on the table of run B.
- E: `tclsh study/stage_mc.tcl --kit KIT --corner ss --copies 64 --seed 101 --condition "-40 VLOW" --netlist EXTRACTED --out TABLE --folder RUNS` (VLOW 1.62 V on SKY130, 1.08 V on SG13G2), then run D on that table with the ss offsets.
- F: run B on the trimmed cell (`make all`, then the extract of each kit in turn).
- G: runs C, D and E on the trimmed cell. The offsets files in `study/extracted_offsets/` are those of the trimmed cell. The worst systematic skew is skew_ratio times the chain sigma, as the model prints the ratio to four places.

The compaction of the stage (note *Switch stage and arbiter*, section "Extracted stage": the SKY130 output pfet in two fingers, the ground wire and the supply strap without columns of their own, the trims unchanged) was run again as run H: runs B, C, D and E on the compacted cell of commit c41404e, with the same settings.

| Figure (tt, 64 copies, seed 101, 1000 instances, 1024 challenges) | Run | SKY130 trimmed | SKY130 compacted | SG13G2 trimmed | SG13G2 compacted |
|---|---|---|---|---|---|
| BER, -40 C, VDD 10 % low (%) | F, H | 5.76 | 5.75 | 7.85 | 7.84 |
| BER, -40 C, VDD 10 % high (%) | F, H | 3.19 | 3.64 | 5.87 | 5.86 |
| BER, 100 C, VDD 10 % low (%) | F, H | 3.41 | 3.74 | 4.60 | 4.58 |
| BER, 100 C, VDD 10 % high (%) | F, H | 4.29 | 4.45 | 7.83 | 7.83 |
| worst BER (%) | F, H | 5.76 | 5.75 | 7.85 | 7.84 |
| uniformity figure (%) | F, H | 55.1 | 56.8 | 57.3 | 57.4 |
| inter-die distance (%) | F, H | 15.0 | 14.8 | 15.2 | 15.2 |
| chain sigma (ps) | F, H | 65.0 | 65.5 | 40.2 | 40.1 |
| worst systematic skew, tt (ps) | G, H | 0.01 | 0.09 | 0.01 | 0.04 |
| skew_ratio, tt | G, H | 0.0001 | 0.0013 | 0.0003 | 0.0011 |
| chain sigma, ss (ps) | G, H | 86.1 | 86.9 | 57.4 | 57.3 |
| skew_ratio, ss | G, H | 0.0001 | 0.0017 | 0.0005 | 0.0011 |

The SG13G2 cell changed only in its ground wire and strap, and every figure stayed within the runs' noise. On SKY130 the worst BER and the chain sigma are unchanged, and the other three points moved by up to 0.5 %, within the 1 % that these runs can tell apart. The stage's own skews are now -0.005 to 0.000 ps on SKY130 and -0.003 to 0.001 ps on SG13G2 (residual loads of 0.46 and 0.19 aF with the trims unchanged), so skew_ratio rose from under 0.001 to 0.0011 to 0.0017, still far under the limit of 0.2.

The window trim was then redrawn as a pair of stubs, each the other's image with the metals exchanged (note *Switch stage and arbiter*, section "Layout"), which adds about 50 aF to each path input. Run I repeats runs B, C, D and E on the cell of commit 43294f1 with the same settings (run B took 476 s on SKY130 and 445 s on SG13G2 with 3 jobs).

| Figure (tt, 64 copies, seed 101, 1000 instances, 1024 challenges) | Run | SKY130 | SG13G2 |
|---|---|---|---|
| worst BER (%), at -40 C and VDD 10 % low | I | 5.75 | 7.84 |
| BER at the other three points (%) | I | 3.64, 3.73, 4.45 | 5.86, 4.58, 7.83 |
| uniformity figure (%) | I | 56.8 | 57.4 |
| inter-die distance (%) | I | 14.8 | 15.2 |
| chain sigma (ps) | I | 65.2 | 40.1 |
| skew_ratio, tt | I | 0.0005 | 0.0010 |
| chain sigma, ss (ps) | I | 86.4 | 57.2 |
| skew_ratio, ss | I | 0.0007 | 0.0012 |

Every figure is within the runs' noise of run H. With the stage bench of that commit the stage's own skews were -0.002 to 0.000 ps on both kits at tt and ss.

The stage bench then moved into the extracted row (commit 05a9f53), so that the stage under test has its drawn neighbours (note *Switch stage and arbiter*, section "Extracted stage"). Run J repeats runs C and D, and run D on the table of run E, with that bench and the tables of run I. The offsets files in `study/extracted_offsets/` are those of run J.

| Figure | Run | SKY130 | SG13G2 |
|---|---|---|---|
| the stage's four skews, tt (ps) | J | -0.003 to 0.002 | -0.012 to 0.011 |
| the same, ss (ps) | J | -0.005 to 0.003 | -0.022 to 0.022 |
| skew_ratio, tt | J | 0.0014 | 0.0082 |
| skew_ratio, ss | J | 0.0016 | 0.0106 |

The worst systematic skew over the chain is 0.09 and 0.14 ps on SKY130 and 0.33 and 0.61 ps on SG13G2, against chain sigmas of 65 to 86 and 40 to 57 ps. The chain sigmas are those of run I.

Run A agrees with the schematic figures at the top of this note within their noise: the worst BER is 5.51 % against 5.38 % on SKY130 and 6.68 % against 6.69 % on SG13G2, the uniformity figures are those of section "Sampling noise" at 1024 challenges, and the chain sigmas differ by less than 1 %.

The worst systematic skew is that of `model/additive.tcl`, the largest delta that the offsets alone reach at the final arbiter over every challenge, and skew_ratio divides it by the chain sigma of the same run. The Monte Carlo copies are extracted, so their mean already holds the stage's skew, and runs D and E add it a second time. Only their skew_ratio and chain sigma are used, and a constant offset leaves the chain sigma unchanged (64.34 ps in runs B and D on SKY130).

The extracted stage is 1.6 times slower than the schematic on SKY130 and 2.0 times on SG13G2, and its mismatch sigma grows less than its delay, by 1.3 and 1.7 times on the rising input. On SKY130 the worst BER moves from 5.5 to 5.8 %, within the 1 % that these runs can tell apart (section "Sampling noise"), and the other figures stay close. On SG13G2 the extracted stage is worse. The worst BER rises from 6.7 to 7.8 %, and both points at -40 C and low supply and 100 C and high supply now lie near it.

Before the trim, the stage's own skews were one-signed (-0.05 to -0.29 ps at tt on SG13G2 and up to -0.49 ps at ss), so 32 stages added them to 8.0 ps at tt and 13.5 ps at ss, and SG13G2's skew_ratio was 0.201 and 0.238, over 0.2. With the trim the skews are 0.001 ps or less at every corner, the worst systematic skew over a chain is 0.03 ps or less, and skew_ratio is under 0.001 on both kits. The trim changed none of the other figures beyond the noise of these runs, and SG13G2's uniformity figure stays at 57.3 % (mean 51.1 %), so the stage's skew did not set it. At 1024 challenges the schematic gave 40.6 % and the extracted stage 57.4 %: the figure lies about 7 % from 50 % on either side, whichever side the extraction puts it, and it misses the aim on SG13G2 in both.

## Stage choice

The drawn inverting stage stays on both kits, and the non-inverting stage of attempt 4 is not drawn. On SKY130 the non-inverting stage keeps a lower BER than the drawn one in every form of the model, but its core needs 5.3 pJ a bit with no matched delay at all, over the `energy` row, while the drawn core needs 4.1 pJ before its matched delay. On SG13G2 neither stage nor the third candidate reaches the 5 % of the `ber` row, and the three lie within the runs' noise of each other. The drawn stage is also the one nearer the uniformity aim of 43 to 57 % on SKY130 (56.6 and 56.9 % against 58.9 and 41.2 % with ideal arbiters).

The model now draws every arbiter and the matched delay:

- **Arbiters.** `study/arbiter_mc.tcl` bisects the balance points of 100 mismatched arbiters, each behind two stages of the candidate, at the reference and at the four points of the `ber` row, every chunk of ten copies in one ngspice process so that each copy keeps its mismatch. The model fits the pair of balance points (reference, point) and draws the four intermediate arbiters and the final one of every instance from it, at both conditions, from a stream of its own so that the stages of a seed stay the same. The bisection steps the launch skew about the skew that levels the arbiter's inputs, in 7 steps over +/-10 ps of 2 ns transients at 2 ps. On ten SKY130 copies at tt it gave the balance points of `study/balance.tcl` (11 steps, 5 ns at 1 ps, the same deck and seed) within 0.05 ps rms and 0.10 ps at most, against a spread of 0.72 ps (run R).
- **Arbiters in the sign-off bench.** The bisection took 20 to 58 minutes of wall time for 100 copies at five conditions with two jobs on a loaded machine, about 5 s a transient of ten copies on an idle core, so the `puf_model` bench's short form of 32 copies at two conditions would take about 6 minutes of one core a run, against the minute the budget gives it (note *Budget of the sign-off short form*). Two stand-ins were compared with the bisection on the SKY130 drawn stage, 100 copies, seed 101, at the reference and the four points (run S). `--method buffer` takes from one transient a condition of the same deck the difference of the two input buffers' delays, from the input to the drive output at half the supply, and draws the same copies: its sigma is 0.69 of the bisection's, the two correlate at 0.76 copy by copy, and the sigma of the change to each point is 0.70 to 0.94 of the bisection's. It took 6.5 minutes of one core. The dc trip point of each input buffer over the slope of the stage's edge (`--method trip`), the stand-in that the architecture names, gives 0.37 of the bisection's sigma and 0.25 to 0.61 of its change, outside a factor of two, and took 21 minutes of one core, since the sweep passes the latch's flip. Both leave out the latch's own offset, which the hand model puts at about 1.0 of 1.6 ps at ss on SKY130. So the buffer delay is the stand-in for the bench, within a factor of two of the bisection, and the trip point is not used.
- **Matched delay.** Its length comes from the left side of the feed-forward budget at slow and cold with the candidate's own arbiter (run O), counted to stage 8's internal select as the note *Feed-forward margin* does. Two elements follow the architecture's rule. The pair of `netlist::delay_element` is a carry inverter, whose long nfet (0.42/4.00 um on SKY130, 0.30/4.00 um on SG13G2) carries the race edge, and a restore inverter, whose wide pfet carries little of the spread. Three pairs make the delay of every candidate, and `study/delay_mc.tcl` gives its tables at each point with 256 copies. The other element is a stage with its select tied low, drawn from the stage's own table, 12 to a block for the drawn stage and 15 for the non-inverting SKY130 stage.

| Left side and delay (slow and cold: ss, -40 C, 10 % low supply; schematic) | SKY130 drawn | SKY130 non-inverting | SG13G2 drawn | SG13G2 non-inverting |
|---|---|---|---|---|
| arbiter resolve time at a 0.03 ps race (ps) | 1200 | 1200 | 1206 | 1218 |
| left side to stage 8's input / to its internal select (ps) | 1523 / 1646 | 1576 / 1703 | 1376 / 1453 | 1412 / 1494 |
| stage 7 on its race edge (ps) | 169 | 113 | 129 | 119 |
| one pair on its race edge (ps) | 545 | 763 | 468 | 672 |
| pairs a block, to the internal select | 3 | 3 | 3 | 3 |
| stages with the select tied, a block | 12 | 15 | 12 | 12 |

The left side is longer than the first sizing's at the slow corner (712 against 531 ps on SKY130) and about as long at slow and cold (1523 against 1275 ps), because the present arbiter's input buffer adds its delay while its latch regenerates at about the minimum latch's rate.

### Runs

All at tt, schematic with junctions, 2026-12-23 and 24, one ngspice thread a process:

- K: `tclsh study/reliability.tcl --kit KIT --sizes SIZES --copies 256 --seed SEED --challenges 1024 --jobs 3 --folder RUNS`, seeds 101 and 202: the stage tables at the four points and the model with ideal arbiters and no random part in the delay (1000 instances, 1024 challenges, model seed 1).
- L: `tclsh study/arbiter_mc.tcl --kit KIT --copies 100 --seed SEED --conditions "POINTS" --sizes SIZES --out RUNS/arbiters_%d.csv --folder RUNS/run_arbiters --jobs 2`, each table renamed to its point, then run K with `--arbiter-copies 100`, which uses the tables again.
- M: run L with `--delay-elements 3`, the pair.
- P: run L with `--delay-elements COUNT --delay-element stage`.
- O: `tclsh study/margin.tcl --kit KIT --sizes SIZES --part left --folder RUNS`.
- Q: `tclsh design/sizing.tcl KIT --energy SIZES ELEMENTS ?stage?`.
- R: `tclsh study/arbiter_mc.tcl --kit sky130 --copies 10 --seed 101 --conditions "-40 1.62" ...` against `tclsh study/balance.tcl --kit sky130 --samples 10 --netlist schematic --process tt --temp 25 --vdd 1.8 --seed 601`, which draws the same copies.
- S: run L's command with `--method buffer` and with `--method trip`, `--jobs 3`, on SKY130's drawn stage and seed 101, compared with the tables of run L.

The sizes are `study/stage_trials/sky130_drawn.tcl` and `ihp_drawn.tcl` (the design's sizes with the delay pair), `sky130_buffered_long_out_n.tcl` and `ihp_buffered_long.tcl` (attempt 4) and `ihp_buffered_long_all.tcl`, the third SG13G2 candidate: the non-inverting stage with every race device 0.26 um long and the output pfet 1.80/0.26 um, the lead of longer input devices. It was the best of three sizings screened with 64 copies and seed 101 (run K with `--copies 64`): longer input and mux nfets 6.76 %, also a longer output pfet 6.71 %, wider race devices 6.84 %, against 6.38 % for attempt 4's `ihp_buffered_long` in the same form.

### Figures

Drawn arbiters and a matched delay of stages with the select tied (run P), BER at -40 C low, -40 C high, 100 C low and 100 C high supply:

| Candidate | Seed | BER with feed-forward (%) | BER without (%) | Uniformity figure (%) | Inter-die distance, mean (5th / 50th / 95th) (%) | Chain sigma (ps) | Uniformity figure without the final arbiter (%) | Sigma of the last stage's constant / of the final arbiter (ps) |
|---|---|---|---|---|---|---|---|---|
| SKY130 drawn | 101 | 7.57, 5.68, 5.55, 6.00 | 3.59, 2.49, 2.48, 2.66 | 54.9 | 23.4 (7.8 / 22.7 / 42.0) | 70.6 | 54.6 | 4.44 / 0.80 |
| SKY130 drawn | 202 | 7.26, 5.57, 5.56, 5.76 | 3.35, 2.42, 2.43, 2.51 | 54.9 | 23.4 (7.3 / 22.8 / 41.3) | 77.3 | 55.0 | 4.36 / 0.78 |
| SKY130 non-inverting | 101 | 3.76, 1.16, 2.32, 5.74 | 1.53, 0.44, 0.90, 2.46 | 56.0 | 24.5 (8.5 / 23.7 / 43.3) | 44.5 | 55.8 | 3.25 / 0.86 |
| SKY130 non-inverting | 202 | 3.76, 1.17, 2.13, 5.87 | 1.55, 0.44, 0.83, 2.55 | 55.5 | 24.7 (8.6 / 23.8 / 43.4) | 41.8 | 55.5 | 3.18 / 0.68 |
| SG13G2 drawn | 101 | 9.05, 7.16, 4.30, 9.24 | 4.51, 3.36, 1.84, 4.63 | 57.3 | 23.4 (8.5 / 22.7 / 41.5) | 42.8 | 56.7 | 3.63 / 1.64 |
| SG13G2 drawn | 202 | 9.28, 7.08, 4.42, 9.16 | 4.54, 3.23, 1.88, 4.47 | 56.0 | 24.1 (8.4 / 23.2 / 42.5) | 42.1 | 55.8 | 3.31 / 1.51 |
| SG13G2 non-inverting | 101 | 9.09, 4.58, 4.08, 8.79 | 4.49, 1.94, 1.70, 4.27 | 56.5 | 23.7 (9.1 / 22.9 / 40.8) | 30.0 | 55.6 | 2.12 / 1.36 |
| SG13G2 non-inverting | 202 | 9.03, 4.58, 4.16, 8.83 | 4.42, 1.96, 1.78, 4.30 | 55.9 | 23.5 (9.0 / 22.8 / 40.4) | 32.4 | 55.4 | 2.19 / 1.30 |
| SG13G2 third | 101 | 8.97, 4.64, 4.93, 9.46 | 4.42, 2.00, 2.13, 4.76 | 57.3 | 24.0 (9.3 / 23.1 / 41.1) | 23.3 | 56.0 | 1.80 / 1.48 |
| SG13G2 third | 202 | 9.74, 4.80, 4.95, 10.25 | 4.98, 2.06, 2.15, 5.34 | 56.9 | 23.8 (9.3 / 22.9 / 40.7) | 23.8 | 55.8 | 1.76 / 1.42 |

Every form of the model, worst BER of the four points (%) with its point, and the uniformity figure (%) where the final arbiter changes it:

| Candidate | Seed | Ideal arbiters, no random delay (K) | Drawn arbiters (L) | Drawn arbiters, three pairs (M) | Drawn arbiters, stages with the select tied (P) |
|---|---|---|---|---|---|
| SKY130 drawn | 101 | 5.99 at -40 C low, 56.6 | 5.98 at -40 C low, 56.8 | 6.65 at -40 C low | 7.57 at -40 C low |
| SKY130 drawn | 202 | 5.67 at -40 C low, 56.9 | 5.68 at -40 C low, 56.7 | 6.30 at -40 C low | 7.26 at -40 C low |
| SKY130 non-inverting | 101 | 4.55 at 100 C high, 58.9 | 4.60 at 100 C high, 58.9 | 18.71 at 100 C high | 5.74 at 100 C high |
| SKY130 non-inverting | 202 | 4.45 at 100 C high, 41.2 | 4.49 at 100 C high, 41.3 | 19.16 at 100 C high | 5.87 at 100 C high |
| SG13G2 drawn | 101 | 6.88 at 100 C high, 59.7 | 7.04 at 100 C high, 60.0 | 11.21 at 100 C high | 9.24 at 100 C high |
| SG13G2 drawn | 202 | 7.11 at -40 C low, 58.2 | 7.21 at 100 C high, 41.0 | 11.34 at 100 C high | 9.28 at -40 C low |
| SG13G2 non-inverting | 101 | 6.89 at -40 C low, 58.2 | 7.00 at -40 C low, 59.3 | 15.47 at 100 C high | 9.09 at -40 C low |
| SG13G2 non-inverting | 202 | 7.01 at -40 C low, 58.1 | 7.10 at -40 C low, 58.6 | 14.58 at 100 C high | 9.03 at -40 C low |
| SG13G2 third | 101 | 7.09 at 100 C high, 58.9 | 7.30 at 100 C high, 60.6 | 15.19 at 100 C high | 9.46 at 100 C high |
| SG13G2 third | 202 | 7.50 at 100 C high, 58.5 | 7.79 at 100 C high, 59.9 | 14.13 at 100 C high | 10.25 at 100 C high |

Energy of one evaluation of the whole core by hand (run Q, note *Sizing of the switch stage and the arbiter*, section "Energy of the core"), against the 5 pJ of the `energy` row:

| Candidate | Stages (pJ) | Arbiters (pJ) | Core without the matched delay (pJ) | With three pairs (pJ) | With stages with the select tied (pJ) |
|---|---|---|---|---|---|
| SKY130 drawn | 2.48 | 1.29 | 4.09 | 6.23 | 7.82 (12) |
| SKY130 non-inverting | 3.68 | 1.29 | 5.33 | 7.47 | 12.23 (15) |
| SG13G2 drawn | 0.50 | 0.35 | 0.92 | 1.88 | 1.67 (12) |
| SG13G2 non-inverting | 0.73 | 0.35 | 1.15 | 2.12 | 2.24 (12) |
| SG13G2 third | 1.79 | 0.35 | 2.26 | 3.23 | 4.96 (12) |

What the runs show:

- **Arbiters.** At tt the drawn arbiters balance with a sigma of 0.76 ps on SKY130 and 1.52 ps on SG13G2 behind the drawn stage, and move by 0.16 to 0.30 ps and 0.29 to 0.61 ps (sigma of each copy's change) between the reference and the points. They raise the worst BER by 0.3 % at most, within the runs' noise. The final arbiter moves the uniformity figure by 0.2 % on SKY130 and by up to 1.7 % on SG13G2, where seed 202 of the drawn stage turns to the other tail at 41.0 % and seed 101 of the third candidate reaches 60.6 %, over the row's 60 %.
- **Split of the uniformity figure.** The figure's distance from 50 % is set by the last stage's constant, its mean over the two select states. Its sigma over the instances is 4.4 ps on SKY130 and 3.3 to 3.6 ps on SG13G2 with the drawn stage, against 0.8 and 1.5 to 1.6 ps for the final arbiter, so the last stage holds 97 % of the variance on SKY130 and 83 % on SG13G2. Without the final arbiter's offset the figure moves by -0.1 to 1.3 % toward 50 %.
- **Matched delay.** Its random part raises the BER in every candidate and the mean inter-die distance from 15 % to 23 to 25 % with stages with the select tied, the die-specific term of the model study's first attempt. A delay of stages with the select tied correlates between the conditions as the stage does, 0.990 to 0.999 on each edge, and adds 1.1 to 2.5 % to the worst BER. The pair of inverters correlates 0.976 to 0.993 on its race edge behind the drawn stage, where the restore inverter comes first, and down to 0.85 behind the non-inverting SKY130 stage (256 copies, seed 101), where the restore inverter decides on the slow edge of the long carry nfet, so its own threshold, multiplied by that slope, takes much of the spread. Behind the drawn stage three pairs cost less BER than twelve stages (6.3 to 6.7 % on SKY130), and behind the non-inverting one far more (18.7 and 19.2 %).
- **Energy.** On SKY130 the non-inverting core is over the row with no matched delay, and the drawn one needs 4.09 pJ without it, leaving 0.9 pJ for a delay of about 1.5 ns at slow and cold. Neither element studied here gives that: three pairs cost 2.14 pJ and twelve stages 3.73 pJ. On SG13G2 every candidate keeps at least 0.8 pJ of margin.
- **Noise.** The two seeds of a candidate differ by up to 0.8 % in the worst BER with the delay of stages, so the drawn and the non-inverting SG13G2 stages and the third candidate are not told apart.

No candidate meets the `ber` row on both kits. The drawn stage is taken because the non-inverting one cannot meet the `energy` row on SKY130 with any matched delay, the SG13G2 candidates are equal within the noise, and the drawn stage keeps one topology and one model on both kits. Its best figures in the model of this section are a worst BER of 5.7 to 6.0 % on SKY130 and 7.0 to 7.2 % on SG13G2 with the arbiters drawn and an ideal delay, and 7.3 to 7.6 % and 9.2 to 9.3 % with a delay of stages with the select tied. The matched delay needs an element whose random part is small against the race and correlates as the stage does, at under 0.9 pJ for the core on SKY130; that element is the subject of the issue on the XOR, matched delay and launch buffer.

## Compact stage

The stage was then drawn again in the floorplan of one ground rail on the axis (note *Switch stage and arbiter*, section "Layout", commit 5ede457). Run T repeats the model of the stage choice on the extracted compact stage of both kits, with every arbiter drawn from the extracted arbiter, and run U takes the stage's own skews from the stage bench in the extracted row.

| Figure (extracted compact stage) | Run | SKY130, seed 101 | SKY130, seed 202 | SG13G2, seed 101 | SG13G2, seed 202 |
|---|---|---|---|---|---|
| BER at -40 C low, -40 C high, 100 C low, 100 C high supply (%) | T | 5.39, 3.67, 3.77, 4.33 | 5.58, 3.66, 3.83, 4.48 | 7.32, 5.18, 3.77, 7.39 | 7.10, 4.88, 3.92, 6.95 |
| worst BER (%) | T | 5.39 | 5.58 | 7.39 | 7.10 |
| the same without feed-forward (%) | T | 2.98 | 3.17 | 4.90 | 4.52 |
| uniformity figure (%) | T | 56.2 | 56.2 | 58.3 | 58.2 |
| inter-die distance, mean (5th / 50th / 95th) (%) | T | 15.0 (6.4 / 14.2 / 26.4) | 15.0 (6.5 / 14.3 / 26.2) | 15.5 (7.5 / 14.9 / 25.7) | 15.7 (7.5 / 14.9 / 26.5) |
| chain sigma, tt (ps) | T | 60.9 | 56.1 | 30.6 | 31.6 |
| sigma of the last stage's constant / of the final arbiter (ps) | T | 4.54 / 1.06 | 4.27 / 1.14 | 3.47 / 1.59 | 3.10 / 1.76 |
| skew_ratio, tt | U | 0.0015 | 0.0016 | 0.0052 | 0.0050 |
| chain sigma, ss (ps) | U | 101.8 | 109.6 | 66.6 | 68.1 |
| skew_ratio, ss | U | 0.0015 | 0.0014 | 0.0036 | 0.0035 |

With a matched delay of twelve stages with the select tied in each block (run T's tables, model as run P):

| Figure | SKY130, seed 101 | SKY130, seed 202 | SG13G2, seed 101 | SG13G2, seed 202 |
|---|---|---|---|---|
| BER at the four points (%) | 6.55, 4.43, 4.53, 5.25 | 6.94, 4.47, 4.56, 5.53 | 9.57, 7.02, 4.59, 10.01 | 8.92, 5.95, 4.71, 8.80 |
| uniformity figure (%) | 54.5 | 54.4 | 55.9 | 55.7 |
| inter-die distance, mean (5th / 50th / 95th) (%) | 23.4 (7.1 / 22.7 / 42.6) | 23.3 (7.1 / 22.7 / 41.5) | 23.6 (8.1 / 22.8 / 42.3) | 23.6 (7.8 / 22.8 / 42.4) |
| chain sigma, tt (ps) | 97.0 | 89.7 | 48.3 | 49.0 |

The extracted compact stage does a little better than the schematic of the stage choice (runs L and P): on SKY130 5.39 and 5.58 % against 5.98 and 5.68 %, and with the matched delay 6.55 and 6.94 % against 7.57 and 7.26 %. SG13G2's worst point stays near 7 %, and with the matched delay its 100 C high point rises to 10.0 and 8.8 % against 9.2 %. Neither kit reaches the 5 % of the `ber` row. SG13G2's uniformity figure is 58.3 and 58.2 % on both seeds, where the schematic of the stage choice gave 60.0 and 41.0 %: the final arbiter's sigma is 1.6 to 1.8 ps against a last stage's constant of 3.1 to 3.5 ps. The skew_ratio is under 0.006 at both corners on both kits, against the limit of 0.2. With the matched delay the chain sigma at tt is 97.0 and 89.7 ps on SKY130 and 48.3 and 49.0 ps on SG13G2, against 70.6, 77.3, 42.8 and 42.1 ps for the schematic in run P, the extracted wiring's share.

### Runs

All 2026-12-24 on the compact stage of commit 5ede457, one ngspice thread a process:

- T: `tclsh study/reliability.tcl --kit KIT --netlist CELLS --copies 256 --seed SEED --challenges 1024 --arbiter-copies 100 --jobs 2 --folder RUNS`, seeds 101 and 202, where CELLS holds the extracted `topsal_stage` and `topsal_arbiter` of `signoff extract signoff/topsal_KIT.toml topsal_stage topsal_arbiter`. The second table repeats the command with `--delay-elements 12 --delay-element stage`, which takes the tables again. Each seed took about 70 minutes with four such runs and the arbiter Monte Carlo of the note *Switch stage and arbiter* sharing eight cores.
- U: `tclsh study/stage_offsets.tcl --kit KIT --corner tt` and `--corner ss` (the offsets files in `study/extracted_offsets/`), then `tclsh model/additive.tcl --table TABLE --instances 1000 --challenges 1024 --offsets study/extracted_offsets/KIT_CORNER.txt`, at tt on run T's table at -40 C and low supply, and at ss on the tables of run N of the note *Sizing of the switch stage and the arbiter* (`study/stage_mc.tcl --corner ss`, 100 C and 10 % low supply, 64 copies of the extracted stage, seed 101, and the same with seed 202).

## Drawn delay and launch buffer

The matched delay and the launch buffer are now drawn (note *Matched delay and launch buffer*), and the model draws each block's delay and each instance's launch skew from Monte Carlo tables of the extracted cells, in place of the stage choice's element. `study/delay_mc.tcl --cell` drives the delay with an extracted stage, as stage 7 drives it, times each path from its own input, and loads it with an extracted stage. The launch buffer takes an ideal ramp on `launch` and an extracted stage on each output. Every copy keeps its mismatch from the reference to the point.

| Cell and edge (tt, extracted) | Point | Mean delay at the reference / point (ps) | Sigma of the difference at the reference / point (ps) | Correlation | Sigma of the change (ps) |
|---|---|---|---|---|---|
| SKY130 delay, falling input | -40 C, 1.62 V | 1581 / 1820 | 36.1 / 32.7 | 0.700 | 26.8 |
| | -40 C, 1.98 V | 1581 / 1190 | 36.1 / 22.7 | 0.995 | 13.7 |
| | 100 C, 1.62 V | 1581 / 2050 | 36.1 / 57.8 | 0.994 | 22.2 |
| | 100 C, 1.98 V | 1581 / 1538 | 36.1 / 45.7 | 0.970 | 13.9 |
| SKY130 launch, rising | -40 C, 1.62 V | 87.1 / 101.8 | 0.74 / 1.19 | 0.9997 | 0.46 |
| | -40 C, 1.98 V | 87.1 / 74.9 | 0.74 / 0.62 | 0.999 | 0.12 |
| | 100 C, 1.62 V | 87.1 / 101.8 | 0.74 / 0.88 | 0.999 | 0.15 |
| | 100 C, 1.98 V | 87.1 / 79.3 | 0.74 / 0.54 | 0.992 | 0.22 |
| SG13G2 delay, falling input | -40 C, 1.08 V | 1954 / 1974 | 40.0 / 37.4 | 0.885 | 18.7 |
| | -40 C, 1.32 V | 1954 / 1399 | 40.0 / 23.7 | 0.995 | 16.5 |
| | 100 C, 1.08 V | 1954 / 2802 | 40.0 / 70.4 | 0.995 | 30.9 |
| | 100 C, 1.32 V | 1954 / 2184 | 40.0 / 52.7 | 0.976 | 16.3 |
| SG13G2 launch, rising | -40 C, 1.08 V | 74.4 / 87.6 | 0.92 / 1.13 | 0.987 | 0.27 |
| | -40 C, 1.32 V | 74.4 / 62.3 | 0.92 / 0.68 | 0.999 | 0.24 |
| | 100 C, 1.08 V | 74.4 / 89.5 | 0.92 / 1.24 | 0.9995 | 0.32 |
| | 100 C, 1.32 V | 74.4 / 67.1 | 0.92 / 0.83 | 0.992 | 0.14 |

The figures are those of run W. The launch buffer's skew is under 1.3 ps and follows the conditions closely, and it moved no figure of the model beyond the third digit (SKY130, seed 101, -40 C and low supply: BER 5.37 against 5.39 %, run X). The delay is another matter. Its random part is 36 ps a block at the reference on SKY130, more than half the sigma of the whole extracted chain there (61 ps at tt, run T), and 40 ps on SG13G2, more than the whole chain's 31 ps. It grows and shrinks with the delay itself, by 0.6 to 1.8 times between the points. On SKY130 at -40 C and low supply it also decorrelates (0.70). The long carry and the restore inverter that switches on its slow edge carry it, as the review of the delay predicted (the project's design review, section "Review of the matched delay", finding 2). The carry's length is set by the feed-forward margin at slow and cold, 8.00 um on SKY130 and 10.50 um on SG13G2, so the delay is 1.6 and 2.0 ns long at tt.

With these tables the model of run T (drawn arbiters, 256 stage copies, 1024 challenges) gives, as run V:

| Figure | SKY130, seed 101 | SKY130, seed 202 | SG13G2, seed 101 | SG13G2, seed 202 |
|---|---|---|---|---|
| BER at -40 C low, -40 C high, 100 C low, 100 C high supply (%) | 18.18, 7.79, 8.11, 14.58 | 18.65, 7.92, 8.21, 14.72 | 18.82, 8.52, 8.29, 14.48 | 18.68, 8.40, 8.22, 14.33 |
| the same without feed-forward, worst (%) | 18.49 | 19.26 | 15.09 | 14.91 |
| uniformity figure (%) | 54.4 | 54.3 | 53.9 | 54.1 |
| inter-die distance, mean (5th / 50th / 95th) (%) | 23.0 (7.2 / 22.3 / 41.9) | 23.5 (7.2 / 22.8 / 42.5) | 26.3 (6.2 / 26.0 / 48.3) | 26.2 (6.1 / 25.9 / 48.1) |
| chain sigma, tt (ps) | 93.5 | 90.5 | 84.5 | 84.9 |

The drawn delay more than triples the worst BER of run T (5.4 to 5.6 % on SKY130, 7.1 to 7.4 % on SG13G2), and the plain chain is as bad, since the delay lies in every block whatever the feed-forward. It raises the inter-die distance to 23 and 26 %, the die-specific term of the model study's first attempt, and brings the uniformity figure nearer 50 %. The delay's random part has to fall to a few ps a block, against the race, before the `ber` row is within reach: a larger inverter on the carry's slow edge, the carry split with restore inverters between, and a shorter delay through a faster intermediate arbiter are the leads, none of them tried yet.

### Runs

All 2026-12-24, one ngspice thread a process:

- W: `tclsh study/delay_mc.tcl --kit KIT --cell topsal_delay --netlist CELLS --copies 128 --seed 101 --condition "TEMP VDD"` at the four points, and the same with `--cell topsal_launch --copies 256`, where CELLS holds the cell and `topsal_stage` of `signoff extract signoff/topsal_KIT.toml`, with the carry lengths above.
- X: `tclsh model/additive.tcl --table TABLE --instances 1000 --challenges 1024 --arbiters ARBITERS --final ARBITERS`, with and without `--launch` run W's table, on run T's SKY130 tables of seed 101 at -40 C and low supply.
- V: run T's command with `--delay-elements 1 --delay-element drawn --cells FOLDER`, FOLDER holding run W's tables by point, which uses run T's stage and arbiter tables again.
