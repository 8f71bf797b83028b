# Sizing of the switch stage and the arbiter

A stage is two mirrored halves. Each half has a select buffer of two inverters (`c` to `sb` to `s`), a transmission-gate 2:1 mux into node `m` and an output inverter from `m` to the half's output, so the stage inverts and the edge direction alternates along the chain. The arbiter is a cross-coupled NAND latch with the input device next to the latch node and an inverter on each latch node (`r` high when `in_t` rose first). The sizes are chosen by `tclsh design/sizing.tcl sky130`, which writes `design/sky130/sizes.tcl` with the sizes and the hand figures below. The generator reads only the kit table, and `tclsh design/sizing.tcl ihp` writes `design/ihp/sizes.tcl` in the same way (see SG13G2 below).

## Sizes

| Cell | Devices | W/L (um) | Reason |
|---|---|---|---|
| `topsal_stage` | `tg_n`, `tg_p` | 0.42/0.15 | The mux devices give about a fifth of the stage's mismatch variance. At minimum size their threshold sigma is largest (55 mV for the nfet, 23 mV for the pfet) and they load the path least. |
| | `out_n` | 0.42/0.15 | The output nfet sets the rising-input edge and is its largest mismatch term (0.078 ps/mV in the hand model). |
| | `out_p` | 0.42/0.15 | A minimum pfet keeps the mux node light and makes the falling-input edge slower than the rising one, which does no harm since both paths carry the same edge. Its rising output is the edge that reaches the arbiters. |
| | `sel_n`, `sel_p` | 0.42/0.15 | The select buffer is static during a race and drives four gates. |
| `topsal_arbiter` | `latch_n`, `latch_p` | 1.30/0.15 | Least time offset at the slow corner among latches of the shortest channel, see below. |
| | `out_n`, `out_p` | 0.42/0.15, 0.84/0.15 | The decision is a rising edge on `r` or `rb`, so the pfet is the wider one. |

The arbiter's time offset is its voltage offset divided by the slope of the stage's rising output at half supply. A larger latch lowers the voltage offset, but its input capacitance slows the edge that a minimum stage drives into it at about the same rate. The hand time offset is therefore flat, between 2.6 and 2.9 ps for widths of 0.8 to 1.3 um at lengths of 0.15 to 0.30 um, and rises on both sides. The generator searches the kit table's latch widths (`arbiter_widths`, 0.42 to 2.0 um) at the shortest length with equal nfet and pfet sizes, and takes the least offset (2.70 ps at 1.30/0.15 um). It fails when the least one is over 3 ps. Longer channels are no longer searched. The hand model ranked 0.80/0.30 um first (2.59 ps), but that latch regenerates slowly: extracted at the slow corner it left both latch nodes near 0.8 V for about a nanosecond in one of ten mismatch samples of the sign-off bench, so the wrong output rose to 0.93 V and the bench printed no resolve time. A latch of the same area with the shortest channel (1.60/0.15 um) resolved in 0.2 ns in all ten.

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
| Arbiter voltage offset sigma at ss (mV) | 41.6 | 26.8 | 0.64, a listed miss | 32 arbiters, eight bisection steps on the skew of 105 ps ramps, time step at most 1 ps |

The simulated voltage offset is the time offset sigma (1.74 ps) times the ramp's slope, and it is the same with the arbiter runs' time step capped at 1 ps (2026-12-23). The two arbiter comparisons fail their tolerance for the 1.30/0.15 latch and stay in as listed misses (`tests/misses`): the hand model was made with a 0.80/0.30 latch, where both ratios were 0.88, and it overestimates the short-channel latch's offset and the edge into it. Both errors lie on the safe side, so the hand time offset (2.70 ps) is above the simulated one (1.74 ps). The arbiter rows are judged by simulation of the extracted cell, below and in the note on the stage and the arbiter. A last transient at every arbiter's upper skew bound gave the right sense in all 32, so the mismatch stayed the same across `alterparam` and `reset`.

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

The bench prints no `resolve_ns` when a sense is wrong. Two altered copies of the ss deck that `signoff sim signoff/topsal_sky130.toml arbiter --schematic --corner ss` leaves in its run folder show this, one with the arbiter's inputs exchanged and one with `in_t` 25 ps late. Neither printed `resolve_ns` (2026-12-23):

```
cd build/signoff/topsal_sky130.sim.arbiter/spec/arbiter/ss
sed 's/^Xarbiter in_t in_b /Xarbiter in_b in_t /' run.sp > swapped.sp && ngspice -b swapped.sp
sed 's/{start} 0 {start+ramp}/{start+25p} 0 {start+25p+ramp}/' run.sp > late.sp && ngspice -b late.sp
```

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

## SG13G2

The SG13G2 sizes come from the same generator and the kit table's SG13G2 hand parameters, measured as listed under the unit device runs below. The models give every device without `as` and `ad` a contacted diffusion of their own, so the SG13G2 schematic simulates with junction capacitance. Its hand figures are therefore the ones with junctions (the `drawn_` figures of `design/ihp/sizes.tcl`), while the generator still ranks latches by the figures without junctions, as for SKY130.

### Sizes

| Cell | Devices | W/L (um) | Reason |
|---|---|---|---|
| `topsal_stage` | all | 0.15/0.13 | The kit's minimum, as for SKY130. The threshold sigma is 27.9 mV for the nmos and 15.8 mV for the pmos. |
| `topsal_arbiter` | `latch_n`, `latch_p` | 0.15/0.13 | Least hand time offset among the searched widths (0.15 to 0.80 um) at the shortest channel. |
| | `out_n`, `out_p` | 0.15/0.13, 0.30/0.13 | As for SKY130, the pmos is the wider one. |

By hand the least time offset at the slow corner (ss, 100 C, 1.08 V) is 2.25 ps without junctions and 2.79 ps with them, so the final arbiter meets 3 ps by hand in both views. The curve is flat. With junctions it lies between 2.76 and 2.82 ps for widths of 0.15 to 0.30 um, and its least value is at 0.20 um. A minimum latch comes out best here because the stage into it is fast (a 47 ps ramp at ss with junctions, against 132 ps on SKY130), so the slope it loses to a wider latch outweighs the lower voltage offset.

Note that simulation puts the offset above 3 ps. With ideal ramps of the hand slope, 32 latches of 0.15/0.13 um gave a time offset sigma of 3.33 ps (table below). Copies of `tests/sizing.test` pointed at other latch widths gave 3.87 ps for 0.20/0.13 um and 3.41 ps for 0.30/0.13 um (2026-12-22, seed 11, 32 copies each, at ngspice's default time step of 10 ps, where the 0.15/0.13 um latches gave 3.39 ps). The differences are near the 13 % sampling error of 32 copies, and none of the three meets 3 ps. The arbiter rows must therefore be judged by the extracted cell on the sign-off bench.

### Hand figures against simulation

The simulated figures were printed by `tclsh tests/sizing.test` on 2026-12-22, and the arbiter's offset on 2026-12-23 after its time step was capped (ngspice-45 with PSP 103 from the kit's OSDI files, one thread). The stage runs used `mos_tt` at 25 C and 1.2 V, the arbiter runs `mos_ss` at 100 C and 1.08 V, and the mismatch runs `_mismatch` sections with seed 11 and 32 copies. The tolerances are those of SKY130, except for delay. The two SG13G2 delays differ by 13 % by hand and by 14 % in simulation, so the delay tolerance is t = 0.10, and a swapped edge then fails.

| Figure | Hand | Simulated | Ratio | Simulated by |
|---|---|---|---|---|
| Stage delay, rising input (ps) | 51.8 | 49.6 | 0.96 | source, driver, stage and load stages, both halves averaged |
| Stage delay, falling input (ps) | 58.7 | 56.5 | 0.96 | the same run |
| Energy per evaluation of a stage (fJ) | 6.97 | 6.53 | 0.94 | the stage's own supply over launch and reset |
| Threshold sigma, 0.15/0.13 nmos (mV) | 27.9 | 28.0 | 1.00 | op `vth` of 32 output nmos, all different |
| Threshold sigma, 0.15/0.13 pmos (mV) | 15.8 | 15.9 | 1.01 | the same for the pmos |
| Per-stage sigma of the path difference (ps) | 3.41 | 3.79 | 1.11 | 32 copies of driver, stage and load |
| of which rising input (ps) | 4.13 | 4.48 | 1.08 | not compared alone |
| of which falling input (ps) | 2.48 | 2.93 | 1.18 | not compared alone |
| Slope into the arbiter at ss (mV/ps) | 23.0 | 23.4 | 1.02 | a stage's rising output into the arbiter |
| Arbiter voltage offset sigma at ss (mV) | 64.1 | 76.7 | 1.20 | 32 arbiters, eight bisection steps on the skew of 47 ps ramps, time step at most 1 ps |

The stage sigma with junctions is not among the written figures, so the test computes it with the generator's own procedure. The simulated voltage offset is the time offset sigma (3.33 ps) times the hand slope. Every comparison in the table passes its tolerance. The 32 arbiters share one transient, whose time points follow every copy's skew, so the time step of the arbiter runs is capped at 1 ps. At ngspice's default of 10 ps, 2 of the 32 latches decided for `in_b` when repeated at their upper bound (`sizing-4.9`). With the cap all 32 repeat their decision, and 1 ps past the bound all 32 decide for `in_t` (`sizing-4.11`). A separate run with three devices printed the same op currents before and after two rounds of `alterparam` and `reset`, so the kit's mismatch is kept.

Figures by hand only:

| Figure | Hand |
|---|---|
| Chain sigma, sqrt(32) times the stage sigma, with junctions (ps) | 19.3 |
| Energy of a 32-stage chain per evaluation, with junctions (pJ) | 0.223 |
| Arbiter input capacitance (fF) | 0.453 |
| Arbiter time offset at ss, with and without junctions (ps) | 2.79, 2.25 |
| Without junctions: delay, rising and falling input (ps) | 38.3, 43.9 |
| Without junctions: stage sigma (ps), stage energy (fJ) | 2.59, 5.10 |

Wiring is left out of every SG13G2 figure, and none was simulated on an extracted view.

### Unit device runs

The SG13G2 hand parameters of the kit table come from these ngspice runs of 2026-12-22 with `cornerMOSlv.lib`, section `mos_tt` at 25 C and 1.2 V unless named, and one 0.15/0.13 um device of each type unless named. The unit is the kit's minimum width, as SKY130's 0.42 um is, because every stage device has that size.

- **Device law** (`law_tt`, `law_ss`, the latter with `mos_ss` at 100 C and 1.08 V). The same sweeps and fits as for SKY130, in 2.5 mV steps. `vt` and `alpha` are fitted to the log current through the point at vdd. Refitting the SKY130 sweeps in this way gives its table back within 3 mV in `vt` and 0.003 in `alpha`, and at the table's precision in the other entries.
- **Body effect** (`gamma_n`, `gamma_p`). `op` `vth` at 0 and 0.6 V source-bulk: the nmos rises 0.065 V and the pmos 0.066 V. `phi` is 2 phiF for the nmos model's `nsubo` of 1.05e17 cm-3.
- **Gate capacitance** (`cgg_on`, `cgg_off`, `cox`, `cdep`). The ac gate current at 1 MHz of 1 um wide devices at l 0.13 and 0.26 um, on (|vgs| = vdd) and off, with vds = 0. PSP's `op` `cgg` leaves out the overlaps, and `cgg` plus `cgsol` plus `cgdol` equals the ac figure. `cov` is the `op` `cgsol` of an off device.
- **Switching charge** (`cgate`, `cpass`, `cmiller`). The SKY130 deck with devices `Xn y gn 0 0 sg13_lv_nmos w=0.15u l=0.13u` (and the like), a 0.30 fF load, `vdd` 1.2 V and `.lib` of `cornerMOSlv.lib mos_tt`. It gave 0.419, 0.315 and 0.424 fC, which are 2.327 and 1.749 fF/um for the nmos and pmos gates and 1.177 fF/um for each device of the transmission gate. `cmiller` is `cgate` less `cgg_on` for both devices, as for SKY130's nfet. A first table with the overlap alone (`op` `cgdol`, 0.618 and 0.457 fF/um) put the hand delays 11 to 12 % above simulation and the slope into the arbiter 17 % below it.
- **Junctions** (`cj_n`, `cj_p`). `op` `cjs` of a device with the models' own diffusion (z1 = 0.34 um), from 0 to 1.2 V reverse bias in 0.15 V steps. Its mean is 0.431 fF/um for the nmos and 0.435 fF/um for the pmos, against 0.513 and 0.510 fF/um at 0 V. The mean is used because the SG13G2 schematic simulates with these junctions over the full swing.
- **Mismatch** (`avt_n`, `avt_p`). Read from the models. `sg13g2_moslv_mod_mismatch.lib` draws `delvto` of each device with sigma `delvto_mm/sqrt(wl)`, and `sg13g2_moslv_mismatch.lib` sets `delvto_mm` to 3.9 mV um for the nmos and 2.2 mV um for the pmos. The shape is flat. The models also draw a mobility factor (0.5 % um over sqrt(wl)) and w and l offsets (4 and 2 nm, not scaled with area), which the hand model leaves out. A Monte Carlo of 200 devices of each type at each gate voltage (`mos_tt_mismatch`, seed 11) gave an `op` `vth` sigma of 26.2 mV for the nmos at vgs = vds = 1.2 V and 30.1 mV at vgs = 0.6 V, against 27.9 mV from `delvto` alone, and 14.3 and 15.1 mV for the pmos against 15.8 mV. The drain current sigma over `gm` at vgs = vdd was 32.6 mV and 20.4 mV.
