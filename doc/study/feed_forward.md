# Feed-forward and uniqueness

The core is a chain of 32 switch stages in four blocks of eight. In each block an intermediate arbiter judges the race after the 6th stage, and its decision, XORed with the block's 8th challenge bit, selects the 8th stage. This note asks, with the additive delay model at schematic level, whether that structure can give an inter-die Hamming distance inside the specification's band of 40 to 60 %. It cannot: the best figure of three recorded attempts that keep the structure is 27.5 % on SKY130 and 27.8 % on SG13G2, and the band is out of reach.

## Method

- Stage tables: `study/stage_mc.tcl` simulates 64 copies of the `topsal_stage` schematic (minimum devices on both kits, from `design/<kit>/sizes.tcl`), each driven by its own inverter on both inputs and loaded by a further stage, in chunks of eight copies with a seed each. It takes a rising and a falling input edge in both select states at the reference (25 C, nominal supply) and at the point's condition in one ngspice process, and writes the delay differences of every copy. Process tt, seed 101.
- Model: `model/additive.tcl` fits a joint normal distribution to the table, draws 1000 instances of 32 stages from model seed 1, and evaluates them on 256 consecutive challenges of the controller's LFSR (x^32 + x^22 + x^2 + x + 1, seed 0x9E3779B9). Intermediate arbiters are comparators.
- The condition for the BER figures is -40 C at 10 % low supply (`VDDLOW` 1.62 V on SKY130, 1.08 V on SG13G2). The one BER figure at 100 C takes 10 % high supply (`VDDHIGH` 1.98 and 1.32 V). Every figure below comes from runs with these commands, where `TABLE` is the kit's table and `OPTIONS` the attempt's options:

```
tclsh study/stage_mc.tcl --kit KIT --corner tt --copies 64 --seed 101 --condition "-40 VDDLOW" \
    --out build/study/KIT_tt_cold_low.csv --folder build/study/run_KIT_tt_cold_low
tclsh study/stage_mc.tcl --kit KIT --corner tt --copies 64 --seed 101 --condition "100 VDDHIGH" \
    --out build/study/KIT_tt_hot_high.csv --folder build/study/run_KIT_tt_hot_high
tclsh model/additive.tcl --table TABLE --instances 1000 --challenges 256 OPTIONS
```

The cold tables and the model runs are of 2026-12-22. The hot tables were run on 2026-12-23, together with the cold tables again, which gave the same delay differences. The header of each table gives its mean delays (`delay_rise_ref_ps`, `delay_fall_ref_ps`), the sigma of the delay differences as the rms of straight and crossed (`sigma_rise_ref_ps`, `sigma_fall_ref_ps`) and their drift to the condition (`drift_rise`, `drift_fall`). The drift is the sigma of each copy's change from the reference to the condition over the sigma at the reference. The cold tables gave these stage figures, where the stage sigma is the rms of the two edges and the race at the 6th stage has sqrt 6 times that sigma:

| Kit | Stage delay, rising / falling input (ps) | Sigma of the delay difference, rising / falling (ps) | Stage sigma, rms (ps) | Sigma of the race at the 6th stage (ps) |
|---|---|---|---|---|
| SKY130 | 55.7 / 64.5 | 8.31 / 3.22 | 6.30 | 15.4 |
| SG13G2 | 56.5 / 60.1 | 5.03 / 3.45 | 4.31 | 10.6 |

## With and without feed-forward

| Kit | Feed-forward | Inter-die distance, mean (%) | 5th / 50th / 95th percentile of pairs (%) | Uniformity, mean / figure (%) | BER at -40 C, low supply (%) | Chain sigma (ps) |
|---|---|---|---|---|---|---|
| SKY130 | off | 49.5 | 37.1 / 49.6 / 61.7 | 50.2 / 42.6 | 5.80 | 35.7 |
| SKY130 | on | 14.6 | 5.9 / 13.7 / 26.6 | 50.2 / 56.3 | 7.98 | 35.7 |
| SG13G2 | off | 50.0 | 39.1 / 50.0 / 60.9 | 50.0 / 39.5 | 4.74 | 24.3 |
| SG13G2 | on | 14.9 | 6.6 / 14.5 / 25.0 | 50.1 / 40.2 | 6.85 | 24.3 |

The uniformity figure is the 5th or 95th percentile of the instances' own uniformity, whichever lies farther from 50 %. The chain sigma is that of the plain chain.

## Why the distance collapses

After the 8th stage of a block the race is s8 s7 Δ6 + s8 d7 + d8, where Δ6 is the race after the 6th stage, d7 and d8 are the delay differences of stages 7 and 8, and s7 and s8 are +1 for a straight and -1 for a crossed stage. The select s8 follows the sign of Δ6 through the intermediate arbiter, so s8 Δ6 = ±|Δ6| with a sign set by the 8th challenge bit alone. The die sets the magnitude of the block's largest term but not its sign. In the last block the final arbiter sees this term almost directly, so most responses equal c[30] xor c[31] xor a constant, and two dies differ on about 15 % of challenges.

A die-specific term can win only where it is larger than |Δ6|, which is half-normal with the sigma of a 6-stage race. Where it wins, the response becomes c[31] xor a3 xor the sign of that term, and a3, the last intermediate decision, is itself the output of a 30-stage chain that the lower blocks have rectified in the same way. So even a die-specific term far larger than the race only brings the distance to that of the lower decisions, which the model puts near 27 %.

## Attempts

Each attempt keeps the structure. Each has a record of its own with its analysis and its runs:

1. Die-specific delay in the matched delay between stages 7 and 8 (*Attempt 1: random matched delay*).
2. More mismatch in stages 7 and 8 of every block (*Attempt 2: stages around the tap*).
3. A random offset of the intermediate arbiters, no larger than the sigma of the race they judge (*Attempt 3: intermediate arbiter offset*).

| Attempt | Options | SKY130 distance, mean (p5 / p95) (%) | SKY130 BER (%) | SG13G2 distance, mean (p5 / p95) (%) | SG13G2 BER (%) |
|---|---|---|---|---|---|
| none | `--feed-forward on` | 14.6 (5.9 / 26.6) | 7.98 | 14.9 (6.6 / 25.0) | 6.85 |
| 1 | `--delay-sigma 16 --delay-drift-sigma 8` | 22.1 (7.0 / 38.7) | 14.2 | 24.5 (7.8 / 42.6) | 16.3 |
| 1 | `--delay-sigma 64 --delay-drift-sigma 32` | 27.5 (5.9 / 50.0) | 19.7 | 27.8 (4.7 / 51.6) | 20.2 |
| 2 | `--tap-scale 2` | 21.3 (9.0 / 36.3) | 9.76 | 21.8 (10.5 / 35.2) | 8.06 |
| 2 | `--tap-scale 8` | 27.0 (10.5 / 45.7) | 11.1 | 27.0 (12.9 / 43.0) | 8.84 |
| 3 | `--arbiter-sigma 8` | 19.0 (9.0 / 30.9) | 9.36 | 22.6 (11.3 / 35.9) | 9.57 |
| 3 | `--arbiter-sigma 16` | 26.5 (12.1 / 42.2) | 11.5 | 32.6 (15.2 / 49.2) | 12.5 |
| 1 and 2 | `--delay-sigma 32 --delay-drift-sigma 16 --tap-scale 4` | 27.1 (9.0 / 45.7) | 16.0 | 27.5 (10.2 / 46.1) | 17.2 |

The arbiter offset of 16 ps is 1.5 sigmas of the SG13G2 race at the 6th stage. There the offset, not the race, sets the decision of most evaluations, which turns the decision into a constant of the die and removes the feed-forward, so its 32.6 % is recorded but not counted as an attempt's figure.

## Result

The best figure of the attempts is 27.5 % on SKY130 and 27.8 % on SG13G2 (attempt 1, a matched delay whose mismatch sigma is 4 to 6 race sigmas), far below 40 %, and it costs a BER of about 20 % at -40 C. The analysis above shows why no term added after the tap can do much better while the tap stays at the 6th stage and its decision selects the 8th. The `interdie_hd` rows of both kits therefore stay unmet with this best figure, and the three attempt records are kept for the `out_of_reach` list of those rows.

Two more findings of this study bear on other rows:

- The BER of the plain chain at -40 C and low supply is 5.8 % on SKY130 and 4.7 % on SG13G2, and feed-forward raises it to 8.0 and 6.9 %, against a limit of 5 %. At 100 C and high supply feed-forward gives 4.96 % on SKY130 and 7.15 % on SG13G2 (the hot tables with `--feed-forward on`). Between 25 C and -40 C at low supply the delay difference of a stage drifts by 0.35 of its sigma on the rising input and 0.63 on the falling input on SKY130, and by 0.48 on both on SG13G2 (`drift_rise` and `drift_fall` of the cold tables).
- The uniformity figure, taken from the instances' own uniformity, is 39.5 to 42.6 % for the plain chain with 256 challenges, because the last stage gives every die a constant bias. It lies at the band's edge even before any attempt.

Not simulated here: the extracted stage, mismatch of the matched delay and of the intermediate arbiters from their own cells (the attempts give them as sigmas), the systematic offsets of the layout, and any corner other than tt.
