# Attempt 2: stages around the tap

Stages 7 and 8 of each block follow the feed-forward tap, so their delay differences d7 and d8 are the die's own contribution after the tap. This attempt gives those two stages more mismatch than the others, as smaller or longer-channel devices would, and asks whether that brings the inter-die distance into the band.

## Analysis

The race after the 8th stage is s8 s7 Δ6 + s8 d7 + d8. Scaling the spread of d7 and d8 by k makes them win over |Δ6| more often, with the same limit as attempt 1: where they win, the last block's response follows the lower blocks' decision a3, which is itself rectified. Unlike a matched delay, a stage's mismatch drifts only by the stage's own ratio, so the BER grows more slowly. The larger spread at the last two positions also gives each die a larger constant bias, which lowers the uniformity figure.

## Runs

Model option `--tap-scale k`, which multiplies the deviation of stages 8j+7 and 8j+8 from the fitted mean by k, with the tables and settings of the note *Feed-forward and uniqueness* (2026-12-22).

| Kit | k | Distance, mean (p5 / p50 / p95) (%) | Uniformity, mean / figure (%) | BER (%) |
|---|---|---|---|---|
| SKY130 | 2 | 21.3 (9.0 / 20.3 / 36.3) | 50.0 / 40.6 | 9.76 |
| SKY130 | 4 | 25.4 (10.5 / 24.6 / 43.0) | 49.8 / 38.3 | 10.7 |
| SKY130 | 8 | 27.0 (10.5 / 26.2 / 45.7) | 49.8 / 37.1 | 11.1 |
| SG13G2 | 2 | 21.8 (10.5 / 21.1 / 35.2) | 49.9 / 35.2 | 8.06 |
| SG13G2 | 4 | 25.6 (12.5 / 25.0 / 41.0) | 49.7 / 31.6 | 8.76 |
| SG13G2 | 8 | 27.0 (12.9 / 26.6 / 43.0) | 49.6 / 30.5 | 8.84 |

Combined with attempt 1 (`--delay-sigma 32 --delay-drift-sigma 16 --tap-scale 4`) it gave 27.1 % on SKY130 and 27.5 % on SG13G2.

## Result

The distance saturates at 27.0 % on both kits, and the uniformity figure leaves its band at k of 4 (SKY130) and 2 (SG13G2). The best figure of this attempt is 27.0 %, out of the band.
