# Attempt 3: intermediate arbiter offset

The intermediate arbiters may be smaller than the final one, so each carries a random offset that the die fixes. An offset moves the threshold at which the block's decision flips, so the die, and not only the challenge, decides the sign of the rectified term for races smaller than the offset. This attempt keeps the offset no larger than the sigma of the race at the 6th stage, since a larger one makes the decision a constant of the die and removes the feed-forward.

## Analysis

With an offset o the block's decision is the sign of Δ6 + o. For |Δ6| < |o| the decision is the die's, and s8 s7 Δ6 then takes the die's sign too. The share of such races grows with o over the race sigma, and so does the distance, until the decision is mostly the offset's. The limit of the attempt is therefore set by the rule, not by the model: at one race sigma about half of the races are decided by the offset.

## Runs

Model option `--arbiter-sigma S` (one draw for each intermediate arbiter of every instance; the final arbiter is ideal), with the tables and settings of the note *Feed-forward and uniqueness* (2026-12-22).

| Kit | S (ps) | S over the 6th-stage race sigma | Distance, mean (p5 / p50 / p95) (%) | Uniformity, mean / figure (%) | BER (%) |
|---|---|---|---|---|---|
| SKY130 | 4 | 0.26 | 15.8 (7.0 / 15.2 / 27.0) | 50.3 / 43.8 | 8.35 |
| SKY130 | 8 | 0.52 | 19.0 (9.0 / 18.4 / 30.9) | 50.2 / 56.6 | 9.36 |
| SKY130 | 16 | 1.04 | 26.5 (12.1 / 26.2 / 42.2) | 50.2 / 57.0 | 11.5 |
| SG13G2 | 4 | 0.38 | 17.4 (9.0 / 17.2 / 27.0) | 50.1 / 40.2 | 7.79 |
| SG13G2 | 8 | 0.76 | 22.6 (11.3 / 22.3 / 35.9) | 50.0 / 40.2 | 9.57 |
| SG13G2 | 16 | 1.52 | 32.6 (15.2 / 33.2 / 49.2) | 50.0 / 39.8 | 12.5 |

The last row passes the rule's bound of one race sigma and is recorded only to show the trend.

## Result

Up to about one race sigma the best figure is 26.5 % on SKY130 (1.04 race sigmas) and 22.6 % on SG13G2 (0.76), out of the band.
