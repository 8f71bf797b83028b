# Attempt 1: random matched delay

The matched delay between stages 7 and 8 of each block is a chain of an even number of inverters on each path. Its mismatch is a delay difference D that the die fixes and that enters after the feed-forward tap. This attempt asks how large D must be to bring the inter-die distance into the band, for example by drawing the delay as current-starved inverters with large mismatch.

## Analysis

After the 8th stage the race is s8 (s7 Δ6 + d7 + D) + d8. The term s8 s7 Δ6 has the sign of the 8th challenge bit, and only where |d7 + D| exceeds |Δ6| does the die choose the sign. Where D dominates, the response of the last block becomes c[31] xor a3 xor sign(D), and a3 is the decision of the lower 30 stages, which the lower blocks rectify in the same way. The distance therefore rises with D but cannot pass that of a3 between dies. The cost is the drift of D with temperature and supply, which adds to the BER in proportion to D.

## Runs

Model options `--delay-sigma S --delay-drift-sigma S/2` (one draw a block of every instance), with the tables and settings of the note *Feed-forward and uniqueness* (2026-12-22). The drift is half the sigma, between the stage's own drift ratios at -40 C and low supply (0.35 and 0.63 on SKY130, 0.48 on SG13G2).

| Kit | S (ps) | S over the 6th-stage race sigma | Distance, mean (p5 / p50 / p95) (%) | Uniformity, mean / figure (%) | BER (%) |
|---|---|---|---|---|---|
| SKY130 | 8 | 0.5 | 17.8 (6.3 / 17.2 / 31.6) | 50.1 / 44.1 | 10.6 |
| SKY130 | 16 | 1.0 | 22.1 (7.0 / 21.5 / 38.7) | 50.1 / 44.5 | 14.2 |
| SKY130 | 32 | 2.1 | 26.0 (7.4 / 25.4 / 45.7) | 50.2 / 54.7 | 17.8 |
| SKY130 | 64 | 4.1 | 27.5 (5.9 / 27.0 / 50.0) | 50.1 / 54.3 | 19.7 |
| SG13G2 | 8 | 0.8 | 20.3 (7.8 / 19.5 / 35.2) | 50.1 / 41.4 | 12.0 |
| SG13G2 | 16 | 1.5 | 24.5 (7.8 / 23.8 / 42.6) | 50.0 / 43.4 | 16.3 |
| SG13G2 | 32 | 3.0 | 26.9 (7.0 / 26.6 / 48.4) | 50.0 / 44.9 | 19.0 |
| SG13G2 | 64 | 6.1 | 27.8 (4.7 / 27.3 / 51.6) | 50.0 / 54.7 | 20.2 |

## Result

The distance saturates near 27.5 to 27.8 % while the BER grows to 20 %. The best figure of this attempt is 27.5 % (SKY130) and 27.8 % (SG13G2), both out of the band.
