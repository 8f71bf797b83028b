# Matched delay and launch buffer

The matched delay `topsal_delay` sits between stages 7 and 8 of every block and holds back the race until the intermediate arbiter's decision has set stage 8's select through the XOR. The launch buffer `topsal_launch` drives both path inputs of stage 1 from the one input `launch` of the macro. Both are drawn in the stage's frame on both kits, so that they abut a stage on either side, and both are exact mirror images about the axis.

## Matched delay

Each path is a chain of inverters, restore and carry in turn, ending in a short output inverter:

| Inverter | SKY130 n / p (um) | SG13G2 n / p (um) | Role |
|---|---|---|---|
| restore | 0.42/0.15, 1.26/0.15 | 0.30/0.13, 0.45/0.13 | its wide pfet pulls up on the falling race edge out of stage 7 |
| carry | 0.42/8.00, 0.42/0.15 | 0.30/10.50, 0.30/0.13 | its long nfet pulls down on the rising edge and carries almost the whole delay |
| restore | as above | as above | switches on the carry's slow edge |
| output | 0.42/0.15, 1.26/0.15 | 0.30/0.13, 0.45/0.13 | its short nfet hands stage 8 a falling edge as sharp as a stage's |

The race edge is carried by nfets in every inverter but the first, whose wide pfet carries little of the spread, as the note *Reliability over temperature and supply* asks. On SG13G2 the restore pfet is 1.5 times its nfet, the pair of the stage choice as it was studied. The count of inverters a path (`inverters` in the sizes' `delay` entry, from the kit table's `delay_inverters`) and the carry's length are read from the sizes. Both the schematic writer and the generator refuse an odd count, since an odd count would hand stage 8 and every later block the other edge, and a count that is missing, below two or not whole. With four inverters a path there is one carry, whose length holds the feed-forward margin at slow and cold (note *Feed-forward margin*).

The first drawing had two restore-carry pairs, so the second carry drove stage 8 directly. Its slow edge turned the 0.67 aF (SKY130) and 2.76 aF (SG13G2) by which stage 8's inputs differ into a skew of -0.070 ps at ss on SKY130 and 0.171 ps at ss, -40 C on SG13G2, over the cell's own rows. With the output inverter the slow edge stays inside the cell, where both paths load it alike, and the skew is under 0.03 ps at every corner.

The cell holds its inverters in pairs. The nMOS of a pair share the ground diffusion, a stage pitch apart whatever the gates' length, and the carry pMOS stands over the right end of its long gate. The last pair, a restore and the output inverter, shares its supply diffusion in the pMOS row as well. `in_*` enter and `out_*` leave on metal3 at the stage's port level (`p_via`), and metal3 ground bridges at the stage's `stage_bridge` height cross both edges.

## Launch buffer

In each half a first inverter drives the shared node `launch_b`, which crosses the axis on metal2 as `launch` does, and a drive inverter of the stage's output size drives `out_t` or `out_b`. Stage 1 thus gets a stage's edge, and both first inverters see the same `launch`. The drive pfet takes the stage's output fingers (two on SKY130).

| Inverter | SKY130 n / p (um) | SG13G2 n / p (um) |
|---|---|---|
| first | 0.42/0.15, 0.84/0.15 | 0.15/0.13, 0.30/0.13 |
| drive | 0.42/0.15, 2.52/0.15 in two fingers | 0.15/0.13, 0.90/0.13 |

## Ports

| Cell | Port | Direction | Meaning |
|---|---|---|---|
| `topsal_delay` | `in_t`, `in_b` | input | stage 7's outputs, on metal3 at the left edge |
| | `out_t`, `out_b` | output | stage 8's inputs, on metal3 at the right edge |
| `topsal_launch` | `launch` | input | the controller's launch, on metal2 across the axis |
| | `out_t`, `out_b` | output | stage 1's inputs, on metal3 at the right edge |
| both | `vdd`, `vss` | supply | |

## Sign-off

| Figure | SKY130 | SG13G2 |
|---|---|---|
| `topsal_delay` width by height (um) | 11.385 by 9.290 | 14.590 by 7.980 |
| `topsal_delay.area_um2` | 105.8 | 116.4 |
| `topsal_launch` width by height (um) | 3.555 by 9.290 | 3.710 by 7.980 |
| `topsal_launch.area_um2` | 33.0 | 29.6 |

`signoff run signoff/topsal_KIT.toml` passes both cells in drc, lvs and pex on both kits, and `tclsh check/symmetry.tcl KIT topsal_delay topsal_launch` passes them with no difference on any layer (2026-12-24, with the carry lengths above).

The benches `delay` and `launch` drive each cell with the edges it has in the core, judged after extraction. Two extracted stages shape the launch ramps into stage 7's outputs for the delay, and the controller's ramp drives the launch buffer. An extracted stage and a further one load the outputs, as stage 8 or stage 1 does. The skew rows hold each cell's path difference at +/-0.05 ps at every corner. From that sign-off run (the launch buffer's own delay from `signoff sim signoff/topsal_KIT.toml launch`, the same day):

| Figure (ps) | SKY130 tt | ss | ff | sf | fs | SG13G2 tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|---|---|---|
| delay, falling input (`delay_time`) | 1579 | 2466 | 1013 | 1678 | 1512 | 1953 | 3286 | 1234 | 1805 | 2113 |
| delay skew, falling input | -0.005 | -0.007 | -0.004 | -0.005 | -0.004 | 0.027 | 0.046 | 0.018 | 0.027 | 0.029 |
| delay skew, rising input | -0.002 | -0.002 | -0.002 | -0.002 | -0.002 | 0.010 | 0.012 | 0.007 | 0.008 | 0.012 |
| launch, rising | 97.7 | 140.4 | 73.5 | 92.9 | 105.2 | 86.2 | 129.1 | 61.4 | 89.4 | 84.7 |
| launch skew, rising | -0.002 | -0.002 | -0.001 | -0.002 | -0.002 | 0.010 | 0.015 | 0.006 | 0.009 | 0.010 |
| launch skew, falling | -0.004 | -0.006 | -0.003 | -0.003 | -0.004 | 0.020 | 0.032 | 0.014 | 0.022 | 0.019 |

Every skew row is met. The SG13G2 delay's skew on its race edge at ss, 0.046 ps, lies near the bound: it grew from 0.027 ps when the carry was lengthened from 5.00 to 10.50 um, and its cause has not been traced.

The cells themselves are exact mirrors, and the extracted loads of each pair of their nets are equal (`tclsh study/net_load.tcl`). The skews that remain come from the lone stages that load them, whose inputs differ by the amounts above.
