# Sizing of the switch stage and the arbiter

A stage is two mirrored halves. Each half has a select buffer of two inverters (`c` to `sb` to `s`), a transmission-gate 2:1 mux into node `m` and an output inverter from `m` to the half's output, so the stage inverts and the edge direction alternates along the chain. The arbiter is a cross-coupled NAND latch with the input device next to the latch node and an inverter on each latch node (`r` high when `in_t` rose first). The sizes are chosen by `tclsh design/sizing.tcl sky130`, which writes `design/sky130/sizes.tcl` with the sizes and the hand figures below. The generator reads only the kit table, so SG13G2 follows once its entry has the same hand parameters.

## Sizes

| Cell | Devices | W/L (um) | Reason |
|---|---|---|---|
| `topsal_stage` | `tg_n`, `tg_p` | 0.42/0.15 | The mux devices give about a fifth of the stage's mismatch variance. At minimum size their threshold sigma is largest (55 mV for the nfet, 23 mV for the pfet) and they load the path least. |
| | `out_n` | 0.42/0.15 | The output nfet sets the rising-input edge and is its largest mismatch term (0.078 ps/mV in the hand model). |
| | `out_p` | 0.42/0.15 | A minimum pfet keeps the mux node light and makes the falling-input edge slower than the rising one, which does no harm since both paths carry the same edge. Its rising output is the edge that reaches the arbiters. |
| | `sel_n`, `sel_p` | 0.42/0.15 | The select buffer is static during a race and drives four gates. |
| `topsal_arbiter` | `latch_n`, `latch_p` | 1.30/0.15 | Least time offset at the slow corner among latches of the shortest channel, see below. |
| | `out_n`, `out_p` | 0.42/0.15, 0.84/0.15 | The decision is a rising edge on `r` or `rb`, so the pfet is the wider one. |

The arbiter's time offset is its voltage offset divided by the slope of the stage's rising output at half supply. A larger latch lowers the voltage offset, but its input capacitance slows the edge that a minimum stage drives into it at about the same rate. The hand time offset is therefore flat, between 2.6 and 2.9 ps for widths of 0.8 to 1.3 um at lengths of 0.15 to 0.30 um, and rises on both sides. The generator searches widths of 0.42 to 2.0 um at the shortest length with equal nfet and pfet sizes, and takes the least offset (2.70 ps at 1.30/0.15 um). It fails when the least one is over 3 ps. Longer channels are no longer searched. The hand model ranked 0.80/0.30 um first (2.59 ps), but that latch regenerates slowly: extracted at the slow corner it left both latch nodes near 0.8 V for about a nanosecond in one of ten mismatch samples of the sign-off bench, so the wrong output rose to 0.93 V and the bench printed no resolve time. A latch of the same area with the shortest channel (1.60/0.15 um) resolved in 0.2 ns in all ten.

## Hand model

- **Delay.** One path of four stages and a load is integrated in 0.25 ps steps from a 60 ps launch ramp. Each device follows the alpha-power law of Sakurai and Newton, with the overdrive smoothed over the subthreshold swing and a body effect for the pass devices. Each node has one lumped capacitance. The mux node holds the output inverter's switching gate charge and the on transmission gate's terminal. The output node holds the inverter's gate-drain capacitance at twice the swing and the next stage's input. The delay is taken at the third stage.
- **Mismatch.** Each device of the third stage and of its two neighbours is shifted by 20 mV in turn. The change of the third stage's delay times the device's threshold sigma gives its term, and the two paths are independent, which gives a factor of sqrt 2. The threshold sigma follows the kit's models: `avt/sqrt(wl)`, and for the nfet also the `delvto` factors that scale its mismatch. The per-stage sigma is the rms of the two edges, since the edges alternate along the chain.
- **Energy.** Every node of both paths is charged once per launch and reset, so a stage takes `2 C vdd^2` with `C` the output, input and mux node capacitances of one path. The short-circuit current is left out.
- **Arbiter.** At the decision the inputs and both latch nodes sit near one switching threshold, so each of the four latch devices of a half refers its threshold error to the input with unit weight. The input capacitance is the mean of each input device's on and off gate capacitance, since the latch nodes hold still until the decision. The slope comes from the path model at the slow corner with the arbiter as the last load.
- **Drawn estimate.** The same figures with the zero-bias junction capacitance of a contacted diffusion added on every source and drain. Wiring is left out. The schematic has no diffusion areas, so it has no junction capacitance.

## Hand figures against simulation

The simulated figures were printed by `tclsh tests/sizing.test` on 2026-12-22 (ngspice-45, one thread). The stage runs used tt at 25 C and 1.8 V, the arbiter runs ss at 100 C and 1.62 V, and the mismatch runs seed 11 with 32 copies. The test fails when a ratio is outside 1/(1+t) to 1+t, with t = 0.20 for delay, energy and slope and t = 0.35 for the sigmas, which carry about 13 % of sampling error at 32 copies. The two delays differ by 33 % by hand and by 27 % in simulation, more than the delay tolerance, so a swapped edge fails.

| Figure | Hand | Simulated | Ratio | Simulated by |
|---|---|---|---|---|
| Stage delay, rising input (ps) | 49.6 | 56.2 | 1.13 | source, driver, stage and load stages, both halves averaged |
| Stage delay, falling input (ps) | 66.1 | 71.6 | 1.08 | the same run |
| Energy per evaluation of a stage (fJ) | 19.2 | 21.1 | 1.10 | the stage's own supply over launch and reset |
| Threshold sigma, 0.42/0.15 nfet (mV) | 55.4 | 51.7 | 0.93 | op `vth` of 32 output nfets, all different |
| Threshold sigma, 0.42/0.15 pfet (mV) | 23.3 | 24.0 | 1.03 | the same for the pfets |
| Per-stage sigma of the path difference (ps) | 5.22 | 6.59 | 1.26 | 32 copies of driver, stage and load |
| of which rising input (ps) | 6.87 | 8.88 | 1.29 | not compared alone |
| of which falling input (ps) | 2.71 | 2.83 | 1.05 | not compared alone |
| Slope into the arbiter at ss (mV/ps) | 15.4 | 11.4 | 0.74, a listed miss | a stage's rising output into the arbiter |
| Arbiter voltage offset sigma at ss (mV) | 41.6 | 26.8 | 0.64, a listed miss | 32 arbiters, eight bisection steps on the skew of 105 ps ramps |

The simulated voltage offset is the time offset sigma (1.74 ps) times the ramp's slope. The two arbiter comparisons fail their tolerance for the 1.30/0.15 latch and stay in as listed misses (`tests/misses`): the hand model was made with a 0.80/0.30 latch, where both ratios were 0.88, and it overestimates the short-channel latch's offset and the edge into it. Both errors lie on the safe side, so the hand time offset (2.70 ps) is above the simulated one (1.74 ps). The arbiter rows are judged by simulation of the extracted cell, below and in the note on the stage and the arbiter. A last transient at every arbiter's upper skew bound gave the right sense in all 32, so the mismatch stayed the same across `alterparam` and `reset`.

Figures by hand only:

| Figure | Hand |
|---|---|
| Chain sigma, sqrt(32) times the stage sigma (ps) | 29.5 |
| Energy of a 32-stage chain per evaluation (pJ) | 0.615 |
| Arbiter input capacitance (fF) | 2.06 |
| Arbiter time offset at ss (ps) | 2.70 |
| Drawn estimate: delay, rising and falling input (ps) | 90.4, 116.6 |
| Drawn estimate: energy of a stage (fJ) | 35.1 |
| Drawn estimate: arbiter time offset at ss (ps) | 3.38 |

## Sign-off benches

`bench/stage.sp` drives the stage from a stage with tied inputs and loads it with a third, and takes a rising and then a falling input edge in one transient for each select state. `bench/arbiter.sp` drives the arbiter with ideal ramps of 142 ps, the slope at half supply of a stage's rising output into this arbiter at ss (11.4 mV/ps in the run above, schematic), because driver transistors would add a mismatch skew of their own. Each output carries 5 fF, about one input of `sky130_fd_sc_hd__xor2_1` and a short wire. The bench prints `resolve_ns` only when both orders of the 10 ps skew give the right sense.

| Run (schematic, 2026-12-22) | Figure |
|---|---|
| `signoff sim signoff/topsal_sky130.toml stage --schematic`, tt | `tpd_ps` 62.1, rising 56.0 to 56.1, falling 67.8 to 68.3, every skew 0 |
| the same, ss | `tpd_ps` 100.6 |
| `signoff sim signoff/topsal_sky130.toml arbiter --schematic`, tt | `resolve_ns` 0.091 |
| the same, ss | `resolve_ns` 0.133 |
| the same with `--corner ss --samples 10` | `resolve_ns` 0.135 to 0.144 |

A copy of the ss deck with the arbiter's inputs exchanged, and one with `in_t` 25 ps late, each printed no `resolve_ns`.

## Not simulated

- The drawn estimates. The extracted views are simulated by the sign-off benches (see the note on the stage and the arbiter): their wiring makes the stage three times slower than the schematic at tt.
- A chain. The chain sigma and the chain energy are the stage figures times sqrt(32) and 32.
- The arbiter driven by a real stage under mismatch. Its offset was simulated with ideal ramps only.
- The sizing search itself. Of the latch sizes only 0.80/0.30, 1.60/0.15 and 1.30/0.15 um were simulated, and the hand time offset is too flat to rank nearby sizes.

## Unit device runs

The hand parameters of the kit table come from these ngspice runs of 2026-12-22 with `sky130.lib.spice`, section tt at 25 C and 1.8 V unless named, and one 0.42/0.15 um device of each type unless named.

- **Device law** (`law_tt`, `law_ss`, the latter with section ss at 100 C and 1.62 V). `dc` sweeps of the gate at |vds| = vdd and of the drain at |vgs| = vdd. `id0` is the current at |vgs| = |vds| = vdd. `vt` and `alpha` are a least-squares fit of the log current at 0.6, 0.7, 0.8, 0.9 and 1.0 vdd. `lambda` is the rise of the current from 0.6 vdd to vdd. `vd0` solves the linear-region law at 0.1 V. `swing` is the inverse slope of the log current 0.2 V below `vt`.
- **Body effect** (`gamma_n`, `gamma_p`). `op` `vth` at 0 and 0.9 V source-bulk: the nfet rises 0.129 V and the pfet 0.094 V. `phi` is 2 phiF for the models' `ndep` of 1.7e17 cm-3.
- **Gate capacitance** (`cgg_on`, `cgg_off`, `cox`, `cdep`, `cov`). `op` `cgg` and `cgso` of 1 um wide devices at l 0.15 and 0.30 um, on (|vgs| = vdd) and off, with vds = 0.
- **Switching charge** (`cgate`, `cpass`). The deck below integrates the gate current of an inverter through a 50 ps input ramp and the current into one terminal of a transmission gate whose other terminal follows it.

```
* switching input charge: inverter 0.42/0.15 with 0.84 fF load, and a transmission gate
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8
Vdd vdd 0 {vdd}
Vi a 0 pwl(0 0 100p 0 150p {vdd} 1n {vdd} 1.05n 0)
Vgn a gn 0
Vgp a gp 0
Xn y gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp y gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cl y 0 0.84f
Vt2 a t2 0
Xtn t2 vdd t3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtp t2 0 t3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Et3 t3 0 a 0 1
.control
tran 0.1p 2n
meas tran qn integ i(vgn) from=50p to=900p
meas tran qp integ i(vgp) from=50p to=900p
meas tran qt integ i(vt2) from=50p to=900p
.endc
.end
```

It gave 1.135, 0.858 and 1.014 fC, which are 1.50 and 1.135 fF/um for the nfet and pfet gates and 0.67 fF/um for each device of the gate. The mismatch constants and the junction capacitances are read from the models, as the kit table's comments say.
