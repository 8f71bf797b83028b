# Widening for the planted uniformity fault

The planted fault for the uniformity row widens one mux transistor of the stage next to the final arbiter. The earlier stages' systematic offsets are multiplied by challenge-dependent signs and average out over challenges, so only the last stage and the final arbiter bias the response. The fault must move the uniformity out of its band without any change to the design, so its width is sized here with the model.

The widened device is the nMOS of the top half's straight transmission gate (`straight_n_t` in the schematic). `study/widening.tcl` multiplies its width in the `topsal_stage` schematic, simulates the stage with mismatch off at tt and 25 C, and takes the delay differences on the falling input edge, which stage 32 sees. These become the systematic offsets of position 32 in the model, which then gives the uniformity of 1000 instances over 256 challenges, with feed-forward on, from the stage tables of the note *Feed-forward and uniqueness*. The runs of 2026-12-22:

```
tclsh study/widening.tcl --kit KIT --table build/study/KIT_tt_cold_low.csv --folder build/study/widening_KIT \
    --factors "1 2 3 4 6 8" --instances 1000 --challenges 256
```

| Kit | Width factor | Offset of stage 32, straight / crossed (ps) | Uniformity, mean (%) | Uniformity figure (%) |
|---|---|---|---|---|
| SKY130 | 1 | 0 / 0 | 50.2 | 56.3 |
| SKY130 | 2 | 8.3 / 13.7 | 38.3 | 30.9 |
| SKY130 | 4 | 27.7 / 36.2 | 19.3 | 11.3 |
| SKY130 | 8 | 65.8 / 76.0 | 2.7 | 0.0 |
| SG13G2 | 1 | 0 / 0 | 50.1 | 40.2 |
| SG13G2 | 2 | 7.0 / 6.6 | 39.2 | 28.9 |
| SG13G2 | 4 | 17.2 / 21.1 | 21.6 | 12.9 |
| SG13G2 | 8 | 40.3 / 47.9 | 3.6 | 0.4 |

The widened device slows the top path in both select states: it adds gate and diffusion load to `in_t` and to the top mux node whether it conducts or not.

On the schematic a doubled width already leaves the band on both kits. The extracted stage is about three times slower than its schematic because of its wiring (note on the switch stage and the arbiter), and the same added device capacitance then moves the stage by a smaller share. So the fault is planted with a width factor of 8 on both kits, which the model puts far out of the band on the schematic and which stays out even if extraction cuts the offset to a third (a third of the factor-8 offsets lies near the factor-3 row). Whether it fails `spec:uniformity` after extraction is checked when the fault is built with the `puf_model` bench.
