# Sizing of the switch stage and the arbiter

A stage is two mirrored halves. Each half has a select buffer of two inverters (`c` to `sb` to `s`), a transmission-gate 2:1 mux into node `m` and an output inverter from `m` to the half's output, so the stage inverts and the edge direction alternates along the chain. The arbiter takes each input through a sense inverter and a drive inverter into a cross-coupled NAND latch, whose input device sits next to the latch node, and an inverter on each latch node gives `r` (high when `in_t` rose first) and `rb`. The sizes are chosen by `tclsh design/sizing.tcl KIT`, which writes `design/KIT/sizes.tcl` with the sizes and the hand figures below. The generator reads only the kit table, so both kits are sized by one procedure.

## Sizes

| Cell | Devices | SKY130 W/L (um) | SG13G2 W/L (um) | Reason |
|---|---|---|---|---|
| `topsal_stage` | `tg_n`, `tg_p`, `sel_n`, `sel_p` | 0.42/0.15 | 0.15/0.13 | The mux devices load the path least at the kit's minimum. The select buffer is static during a race. |
| | `out_n` | 0.42/0.15 | 0.15/0.13 | At the minimum, so that with the wide pfet the stage's delay difference is carried by nfets on both edges (note *Reliability over temperature and supply*). |
| | `out_p` | 2.52/0.15 | 0.90/0.13 | Six times the nfet. It also drives the rising edge into the final arbiter, which sets most of the arbiter's offset, and it takes the least width of the kit table's `stage_out_p_widths` with which the arbiter meets its aim, see below. |
| `topsal_arbiter` | `sense_n` | 2.10/0.30 | 1.00/0.26 | The sense nfet carries most of the arbiter's offset. Searched, see below. |
| | `sense_p` | 0.42/0.15 | 0.15/0.13 | It only restores the sense output after the launch falls. |
| | `drive_n`, `drive_p` | 0.84/0.15, 5.04/0.15 | 0.30/0.13, 1.80/0.13 | The drive pfet raises the latch input, so it is the kit table's `drive_ratio` (6) times the drive nfet, whose width is searched. |
| | `latch_n`, `latch_p` | 2.00/0.15, 1.30/0.15 | 1.50/0.13, 0.60/0.13 | From the kit table. The latch's nfet stack takes the sharp edge of the drive inverter, so its threshold errors count in full, and it is the wider half. The shortest channel regenerates fastest. |
| | `out_n`, `out_p` | 0.42/0.15, 0.84/0.15 | 0.15/0.13, 0.30/0.13 | The decision is a rising edge on `r` or `rb`, so the pfet is the wider one. |
| `topsal_delay` | `restore_n`, `restore_p`, `output_n`, `output_p` | 0.42/0.15, 1.26/0.15 | 0.30/0.13, 0.45/0.13 | The pair of the stage choice, whose restore pfet pulls up on the falling race edge. From the kit table's `delay_sizes`. |
| | `carry_n`, `carry_p` | 0.42/4.00, 0.42/0.15 | 0.30/5.00, 0.30/0.13 | The long nfet carries the delay. Its length and the count of inverters a path (`delay_inverters`, 4) hold the feed-forward margin (note *Feed-forward margin*). |
| `topsal_ffxor` | every device but `buffer_p` | 0.42/0.15 | 0.15/0.13 | Off the race, at the minimum (`ffxor_sizes`). |
| | `buffer_p` | 0.84/0.15 | 0.30/0.13 | Drives stage 8's select. |
| `topsal_launch` | `first_n`, `first_p` | 0.42/0.15, 0.84/0.15 | 0.15/0.13, 0.30/0.13 | One a half, on the shared node `launch_b` (`launch_sizes`). |
| | `drive_n`, `drive_p` | 0.42/0.15, 2.52/0.15 | 0.15/0.13, 0.90/0.13 | The stage's output inverter, so stage 1 gets a stage's edge. |

The arbiter's offset is judged as a time: the skew at its inputs, taken at half the supply, at which it balances. Its target is a share of the chain's own spread, both taken at the slow corner (ss, 100 C, supply 10 % low), as *TOPSAL architecture*, section "Reliability over temperature and supply", sets it (section "Arbiter targets" below). The stage's edge into the arbiter is slow, because the stage drives the extracted wiring of the path (about 4.5 fF a node against 1 to 2 fF of devices), so a latch fed by the stage directly could not reach the aim: a larger latch lowers the voltage offset, but its input capacitance slows that edge at about the same rate. The sense inverter refers the offset to a single well-matched nfet, and the drive inverter hands the latch a sharp edge, on which the latch's own errors shrink.

For each width of the stage's output pfet in turn, the generator searches the sense nfet's width (`sense_widths`, at the length `sense_length`) and the drive nfet's width (`drive_widths`) and takes the least hand time offset with junctions and extracted wiring. It keeps the first output width whose worst view of the offset meets the final arbiter's target. If none does, it takes the closest and prints the miss, and `sizing-1.16` fails. Both kits meet it with the first width. With the whole output inverter at the kit's minimum the search reached 4.16 ps on SKY130 and 4.72 ps on SG13G2, both over the aim (the generator run with its former list of inverter widths set to the kit's `wmin`, 2026-12-23).

| Hand time offset at ss (ps) | SKY130 | SG13G2 |
|---|---|---|
| schematic, no junctions (`arbiter_offset_ps`) | 0.92 | 0.90 |
| with junctions (`drawn_arbiter_offset_ps`) | 1.21 | 1.02 |
| with junctions and the extracted wiring (`wired_arbiter_offset_ps`) | 1.59 | 1.45 |
| of which sense inverter | 1.02 | 1.17 |
| of which drive inverter | 0.60 | 0.40 |
| of which latch | 1.01 | 0.70 |
| of which the last stage's edge | 0.36 | 0.31 |

The wiring in the last five rows is that of the compact stage and of the arbiter as drawn (`stage_wiring`, `arbiter_wiring`, note *Switch stage and arbiter*, section "Extracted stage"), 2026-12-24.

The note *Switch stage and arbiter*, section "Arbiter offset", sets these against threshold shifts in the extracted netlist and a 50-sample Monte Carlo of the extracted chain end at the same corner: 1.65 and 1.78 ps on SKY130, within 10 % of the hand figure, and 2.30 and 3.31 ps on SG13G2, where the hand model leaves out the mobility and size mismatch that the SG13G2 models draw.

## Arbiter targets

The final arbiter's balance sigma is held to 0.04 of the extracted chain sigma, and the intermediate arbiters' to 0.1 of the race sigma at stage 6, which is sqrt(6/32) of the chain's, all at the slow corner. The stage is not drawn for every sizing, so the extracted chain sigma is the hand chain sigma at ss with junctions times the kit table's `extracted_sigma_ratio`, the ratio of the drawn stage's extracted chain sigma to its schematic one, both simulated at the slow corner. The intermediate target is 0.043 of the extracted chain sigma and so always the looser of the two, so one arbiter cell that meets the final target serves both. The targets come first from a steeper edge, by the order in which the search takes the output pfet widths, and only then from the arbiter's own area through the sense and drive widths.

| Figure at ss, 100 C, 10 % low supply | SKY130 | SG13G2 | Run |
|---|---|---|---|
| chain sigma of the stage's schematic, by hand (ps) | 78.74 | 45.82 | `tclsh design/sizing.tcl KIT` |
| the same, stage Monte Carlo of the schematic, 64 copies (ps) | 77.79 | 58.60 | N |
| the same of the extracted compact stage (ps) | 101.60 | 66.75 | N |
| `extracted_sigma_ratio` | 1.306 | 1.139 | N |
| final target, by hand (ps) | 4.11 | 2.09 | `tclsh design/sizing.tcl KIT` |
| intermediate target, by hand (ps) | 4.45 | 2.26 | `tclsh design/sizing.tcl KIT` |
| the final arbiter's hand offset with wiring (ps) | 1.59 | 1.45 | `tclsh design/sizing.tcl KIT` |
| its balance sigma behind two extracted stages, 300 samples (ps) | 2.02 | 2.71 | note *Switch stage and arbiter*, section "Arbiter offset" |

Run N is `tclsh study/stage_mc.tcl --kit KIT --corner ss --copies 64 --seed 101 --reference "100 VLOW" --condition "100 VLOW"`, on the schematic and with `--netlist` on the stage of `signoff extract signoff/topsal_KIT.toml topsal_stage`, each followed by `tclsh model/additive.tcl --table TABLE --instances 1000 --challenges 256 --feed-forward off`, whose `chain_sigma_ps` is the figure (2026-12-24, on the compact stage of commit 5ede457, VLOW 1.62 V on SKY130 and 1.08 V on SG13G2). On the stage of two ground rails it gave 85.24 and 121.42 ps on SKY130 and 61.59 and 86.62 ps on SG13G2, ratios of 1.424 and 1.406. The shared diffusions take the schematic's sigma down by 9 % on SKY130 and 5 % on SG13G2, and the compact wiring the extracted one by 16 and 23 %. The hand chain sigma at ss agrees with the Monte Carlo within 1.3 % on SKY130 and lies 22 % low on SG13G2, whose models also draw mobility and width and length offsets that the hand model leaves out (section "Hand figures against simulation"). Both kits' arbiters meet their hand targets. In simulation SKY130's balance sigma is 0.50 of its target taken from the simulated chain sigma, 0.04 x 101.6 = 4.06 ps, and SG13G2's 2.71 ps lies 0.04 ps over its simulated target of 2.67 ps (300 samples, note *Switch stage and arbiter*, section "Arbiter offset").

## Energy of the core

`tclsh design/sizing.tcl KIT --energy SIZES ELEMENTS ?pair|stage|drawn?` states the energy of one evaluation of the whole core, launch and reset, which is the energy per response bit. Every switched node is charged once and discharged once. A device adds its gate capacitance where its gate switches, twice its overlap capacitance (`cmiller`) where its drain switches with it, a junction where a source or drain switches, and, where its gate is held and both terminals switch, the channel charge of a conducting transmission gate (`cpass`) on half of such devices. The parts are:

- 32 stages, their select nets held.
- The matched delays, ELEMENTS to a block: the drawn `topsal_delay` (drawn, one a block), the pair of inverters of the stage choice, or stages with the select tied low.
- Five arbiters, whose input buffers switch on both halves and whose latch node and output switch on the winning half, with their extracted wiring (`arbiter_wiring`).
- Four XORs, of which one half switches in every evaluation, the half on the arbiter's winning output, and stage 8's own select buffer, which switches in half of the evaluations, as the arbiter decides for the top path. Sizes without an XOR entry take the stand-in of the stage choice.
- The launch buffer `topsal_launch`, or for sizes without it an inverter into one inverter a path.

Stages, delays, select paths and launch buffer carry the wiring that the aim of 1.5 between extracted and schematic delay allows, taken as 1.5 times their switched capacitance. The tally was compared with the supply charge of one evaluation of a cell in the middle of a row of three, at tt, in `tests/sizing_energy.test` (2026-12-24):

| Cell (`tests/cases/delay_mc/KIT_element.tcl`) | SKY130 hand / simulated (fJ) | Ratio | SG13G2 hand / simulated (fJ) | Ratio |
|---|---|---|---|---|
| non-inverting stage | 76.7 / 77.3 | 0.99 | 15.2 / 18.5 | 0.82, a listed miss |
| delay pair, carry nfet 2 um long | 76.1 / 78.3 | 0.97 | 17.4 / 20.0 | 0.87 |
| arbiter, in_t 30 ps first | 162.6 / 155.4 | 1.05 | 43.3 / 47.4 | 0.91 |
| drawn `topsal_delay`, the design's sizes (carry 8.00 and 10.50 um long) | 250.8 / 250.5 | 1.00 | 137.0 / 144.6 | 0.95 |

With the drawn delay, XOR and launch buffer the sizes' figures `energy_core_*_pj` give the core's energy per response bit at nominal supply:

| Part (pJ) | SKY130 | SG13G2 |
|---|---|---|
| 32 stages | 2.483 | 0.503 |
| 4 matched delays | 1.505 | 0.822 |
| 5 arbiters | 1.290 | 0.352 |
| 4 XORs with stage 8's select buffer | 0.298 | 0.059 |
| launch buffer | 0.085 | 0.017 |
| total | 5.662 | 1.753 |

SKY130 is over the 5 pJ of the `energy` row before the controller is counted, and the square of the supply takes it to about 6.8 pJ at the ff corner's 1.98 V. The carry's gate, 3.4 um2 a path, is most of the delay's part, and its length is set by the feed-forward margin (note *Feed-forward margin*). SG13G2 keeps 3.2 pJ of margin.

Before the overlap and pass charges were counted the SKY130 stage read 0.84 and the SG13G2 stage 0.67. What SG13G2 still lacks is not found. The energies of the stage choice are in the note *Reliability over temperature and supply*, section "Stage choice".

## Hand model

- **Delay.** One path of four stages and a load is integrated in 0.25 ps steps from a 60 ps launch ramp. Each device follows the alpha-power law of Sakurai and Newton, with the overdrive smoothed over the subthreshold swing and a body effect for the pass devices. Each node has one lumped capacitance. The mux node holds the output inverter's switching gate charge and the on transmission gate's terminal. The output node holds the inverter's gate-drain capacitance at twice the swing and the next stage's input. The delay is taken at the third stage.
- **Channel length.** The law is fitted at the kit's shortest channel. A longer one scales the current by a factor and shifts the threshold, both fitted to op currents of the kit's models at the slow corner (`length_n` in the kit table, see the unit device runs). Neither follows 1/l: a 0.30 um SKY130 nfet carries 0.63 of a 0.15 um one's current, and a 0.26 um SG13G2 nmos has a threshold 70 mV lower than a 0.13 um one.
- **Mismatch.** Each device of the third stage and of its two neighbours is shifted by 20 mV in turn. The change of the third stage's delay times the device's threshold sigma gives its term, and the two paths are independent, which gives a factor of sqrt 2. The threshold sigma follows the kit's models: `avt/sqrt(wl)`, and for the SKY130 nfet also the `delvto` factors that scale its mismatch. The per-stage sigma is the rms of the two edges, since the edges alternate along the chain.
- **Energy.** Every node of both paths is charged once per launch and reset, so a stage takes `2 C vdd^2` with `C` the output, input and mux node capacitances of one path. The short-circuit current is left out.
- **Arbiter.** The path model runs at the slow corner with the sense inverter's gate as the last stage's load, and the last stage's output waveform drives the sense and drive inverters, integrated in the same way. Each of the four buffer devices is shifted by 20 mV in turn, and the shift of the time at which the drive output crosses half the supply, times the device's threshold sigma, gives its term. An inverter whose input edge is fast against its own delay moves by its delay change, not by its switching point over the input slope, so both come from the transient. The latch's inputs and nodes sit near one switching threshold at the decision, so each of its four devices refers its threshold error to the latch input with unit weight, and that voltage over the drive output's slope gives the latch term. The skew is taken where the inputs cross half the supply, while the buffer decides later on the edge, so the last stage's output devices, which change the edge's shape, add a term of their own. Each input has its own buffer and each path its own last stage, hence sqrt 2 on those terms. The terms add in quadrature.
- **Views.** The schematic figures have no junctions. The drawn figures (`drawn_`) add the zero-bias junction capacitance of a contacted diffusion on every source and drain, except on `m`, where the drawn stage's two transmission gates of a row share one diffusion a `stage_pitch` long between their channels. Each keeps half of it there, 0.50 of a contacted diffusion on SKY130 and 0.65 on SG13G2 (`sizing::mux_share`), as the schematic gives it. The wired figures (`wired_`) also add the extracted wiring of the stage's path nodes (`stage_wiring`) and of the arbiter's input, sense and drive nets (`arbiter_wiring`), each summed over every capacitance of the net in the extracted cell with coupling counted to ground. The wiring is that of the cells as drawn with these sizes, so it is measured again whenever the sizes change the layout.

## Hand figures against simulation

The simulated figures were printed by `tclsh tests/sizing.test` on 2026-12-24, with the compact stage's shared junctions in the schematic and in the hand model (ngspice-45, one thread, and PSP 103 from the kit's OSDI files for SG13G2). The stage runs used tt at 25 C and nominal supply, the arbiter runs ss at 100 C and a supply 10 % low, and the mismatch runs seed 11 with 32 copies. The schematics of both kits give every device the diffusion areas of its drawn source and drain, so they simulate with junctions and are compared with the hand figures with junctions. The test fails when a ratio is outside 1/(1+t) to 1+t, with t = 0.20 for delay, energy and slope (0.10 for SG13G2's delay, whose two edges differed by 13 % with the first sizing) and t = 0.35 for the sigmas, which carry about 13 % of sampling error at 32 copies. The arbiter runs take ideal ramps of the hand slope, so they have no last stage, and their offset is compared with the hand figure without the last stage's edge term. The 32 arbiters share one transient, whose time step is capped at 1 ps, and a last transient at every arbiter's upper bound gave the right sense in all 32, so the mismatch stayed the same across `alterparam` and `reset`.

| Figure | SKY130 hand | SKY130 simulated | Ratio | SG13G2 hand | SG13G2 simulated | Ratio |
|---|---|---|---|---|---|---|
| Stage delay, rising input (ps) | 105.3 | 97.1 | 0.92 | 67.3 | 73.2 | 1.09 |
| Stage delay, falling input (ps) | 82.6 | 72.7 | 0.88 | 50.3 | 59.1 | 1.18, a listed miss |
| Energy per evaluation of a stage (fJ) | 56.7 | 50.0 | 0.88 | 11.9 | 12.4 | 1.05 |
| Threshold sigma of the output nfet (mV) | 55.5 | 49.3 | 0.89 | 27.9 | 28.1 | 1.00 |
| Threshold sigma of the output pfet (mV) | 13.5 | 12.4 | 0.92 | 6.43 | 6.11 | 0.95 |
| Per-stage sigma of the path difference (ps) | 7.76 | 8.10 | 1.04 | 3.60 | 4.67 | 1.30 |
| Slope into the arbiter at ss (mV/ps) | 18.3 | 21.2 | 1.16 | 17.0 | 13.6 | 0.80, a listed miss |
| Arbiter voltage offset sigma at ss, without the edge term (mV) | 21.6 | 19.0 | 0.88 | 17.0 | 31.8 | 1.87, a listed miss |

The simulated voltage offset is the time offset sigma times the hand slope: 1.04 ps at an 89 ps ramp on SKY130 and 1.87 ps at a 63 ps ramp on SG13G2. The SKY130 output nfet is at the minimum width, where the `delvto` factors of its models more than double its threshold sigma against the 0.84 um device of the previous sizing. The stage delay comes from source, driver, stage and load stages with both halves averaged, the sigmas from 32 copies of driver, stage and load, and the slope from a stage's rising output into the arbiter.

Five comparisons fail and stay in as listed misses (`tests/misses`):

- SG13G2's falling-input delay and its slope into the arbiter, with causes not yet found.
- The check that the two edges differ by the delay tolerance, on both kits. The case asks for a slower falling input, and with the wide output pfet the rising input is now the slower edge by more than the tolerance (32 % on SKY130 and 24 % on SG13G2 in simulation).
- SG13G2's arbiter offset. The hand model counts threshold mismatch alone, while the SG13G2 models also draw a mobility factor and width and length offsets, and the simulated figure is taken through the hand slope, which is itself 25 % high.

With the previous sizing SKY130's slope, SG13G2's rising-input delay and SG13G2's stage sigma were listed misses too, and they now pass.

The hand offset of the extracted arbiter is compared with two simulations in the note *Switch stage and arbiter*, section "Arbiter offset".

Figures by hand only, from `design/KIT/sizes.tcl`:

| Figure | SKY130 | SG13G2 |
|---|---|---|
| Chain sigma, sqrt(32) times the stage sigma, schematic (ps) | 34.7 | 17.5 |
| Energy of a 32-stage chain per evaluation, with junctions (pJ) | 1.81 | 0.380 |
| Arbiter input capacitance (fF) | 6.10 | 4.24 |
| Stage delay with junctions and wiring, rising and falling input (ps) | 181, 138 | 155, 112 |
| Arbiter input rise at ss, 10 to 90 %, with junctions and wiring (ps) | 121 | 97 |

## Sign-off benches

`bench/stage.sp` measures the second stage of the extracted `topsal_row`, which the row's first stage drives and whose neighbours are the first stage and the end dummy as drawn, and loads it with a further stage. It takes a rising and then a falling input edge in one transient. Each input of the driver has its own launch source. With equal launches it prints the delays and path differences for each select state, and with the b path's launch moved by 1, 10, 50 and -50 ps it prints the polarity of each state and the skew gain (note *Switch stage and arbiter*, section "Polarity and skew gain"). The transients step at most 1 ps. Against a run at 0.1 ps and a relative tolerance of 1e-5, the gains at tt differed by at most 0.001.

`bench/arbiter.sp` drives the arbiter from two stages, as the end of the chain does, so the arbiter sees the edges and loads that the last stage of the core gives it at every corner and mismatch sample. Launch ramps of 100 ps enter the first stage. In each order the injected skew is trimmed with `alterparam`, which keeps the sample's mismatch, until the skew at the arbiter's inputs at half the supply is 10 ps within 0.005 ps, for at most six transients, and the bench prints the skew reached (`skew_first_ps`, `skew_second_ps`), held by rows of our own at 9.9 to 10.1 ps. It also prints the 10 to 90 % rise time of the later input (`input_rise_ps`). `resolve_ns` runs from the later input's crossing of half the supply to the right output's, and is printed only when both senses are right. A sense is wrong when the losing output reaches half the supply at any time or the winning one is low at 4.9 ns. Each output carries 5 fF, a flip-flop input of the controller and a short wire. The transients step at most 1 ps. At 0.5 ps one of 300 SKY130 samples stopped at its last time point with ngspice's "timestep too small", and at 1 ps the same deck ran through.

The bench prints no `resolve_ns` when a sense is wrong. With the first, ideal-ramp bench this was shown on two altered copies of the ss deck (inputs exchanged, and `in_t` 25 ps late), each of which printed no `resolve_ns` (2026-12-23). The present bench's wrong senses are the mismatch samples listed in the note *Switch stage and arbiter*.

## Not simulated

- The sizing search itself. Besides the chosen sizes, a few arbiter designs on each kit were simulated behind the extracted stage (note *Switch stage and arbiter*, section "Arbiter offset"), not every point of the search.
- A chain. The chain sigma and the chain energy are the stage figures times sqrt(32) and 32.
- The stage's reliability over temperature and supply is studied at schematic level in the note *Reliability over temperature and supply*, not by the hand model.

## History

Before the reliability study the stage's output inverter was 0.84/0.84 um on SKY130 and 0.30/0.30 um on SG13G2, the least equal widths with which the arbiter met its aim, and the hand time offsets with wiring were 2.60 and 2.74 ps. The first sizing had every stage device at the kit's minimum and a plain NAND latch: 1.30/0.15 um on SKY130, the least hand offset among latches of the shortest channel, and 0.15/0.13 um on SG13G2. Its bench drove the arbiter with ideal ramps of 142 ps, the schematic stage's edge at the slow corner. Driven by the extracted stage, whose edge is two to three times slower, that latch balanced with a sigma of 6.84 ps on SKY130 (50 samples, `tclsh study/balance.tcl --kit sky130 --samples 50`, 2026-12-23). A 0.80/0.30 um latch, ranked first by an earlier hand model, had left both latch nodes near 0.8 V for about a nanosecond in one of ten mismatch samples, so the latch keeps the shortest channel.

## SKY130 unit device runs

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

- **Channel length** (`length_n`, 2026-12-23). `tclsh study/length_law.tcl --kit sky130 --length 0.30 --width 2.1 --gates "0.85 1.0 1.2 1.62"` takes the `op` drain current of a 0.30 and a 0.15 um nfet of the sense nfet's width at ss, 100 C, with the drain at half the supply. The long device carried 0.704, 0.647, 0.634 and 0.656 of the short one's current at those gate voltages. A least-squares fit of the log ratio with the hand law gave a factor of 0.63 and a threshold shift of -10 mV (rms error 2 %).

## SG13G2 unit device runs

The SG13G2 hand parameters of the kit table come from these ngspice runs of 2026-12-22 with `cornerMOSlv.lib`, section `mos_tt` at 25 C and 1.2 V unless named, and one 0.15/0.13 um device of each type unless named. The unit is the kit's minimum width, as SKY130's 0.42 um is, because most stage devices have that size.

- **Device law** (`law_tt`, `law_ss`, the latter with `mos_ss` at 100 C and 1.08 V). The same sweeps and fits as for SKY130, in 2.5 mV steps. `vt` and `alpha` are fitted to the log current through the point at vdd. Refitting the SKY130 sweeps in this way gives its table back within 3 mV in `vt` and 0.003 in `alpha`, and at the table's precision in the other entries.
- **Body effect** (`gamma_n`, `gamma_p`). `op` `vth` at 0 and 0.6 V source-bulk: the nmos rises 0.065 V and the pmos 0.066 V. `phi` is 2 phiF for the nmos model's `nsubo` of 1.05e17 cm-3.
- **Gate capacitance** (`cgg_on`, `cgg_off`, `cox`, `cdep`). The ac gate current at 1 MHz of 1 um wide devices at l 0.13 and 0.26 um, on (|vgs| = vdd) and off, with vds = 0. PSP's `op` `cgg` leaves out the overlaps, and `cgg` plus `cgsol` plus `cgdol` equals the ac figure. `cov` is the `op` `cgsol` of an off device.
- **Switching charge** (`cgate`, `cpass`, `cmiller`). The SKY130 deck with devices `Xn y gn 0 0 sg13_lv_nmos w=0.15u l=0.13u` (and the like), a 0.30 fF load, `vdd` 1.2 V and `.lib` of `cornerMOSlv.lib mos_tt`. It gave 0.419, 0.315 and 0.424 fC, which are 2.327 and 1.749 fF/um for the nmos and pmos gates and 1.177 fF/um for each device of the transmission gate. `cmiller` is `cgate` less `cgg_on` for both devices, as for SKY130's nfet. A first table with the overlap alone (`op` `cgdol`, 0.618 and 0.457 fF/um) put the hand delays 11 to 12 % above simulation and the slope into the arbiter 17 % below it.
- **Junctions** (`cj_n`, `cj_p`). `op` `cjs` of a device with the models' own diffusion (z1 = 0.34 um), from 0 to 1.2 V reverse bias in 0.15 V steps. Its mean is 0.431 fF/um for the nmos and 0.435 fF/um for the pmos, against 0.513 and 0.510 fF/um at 0 V. The mean is used because the SG13G2 schematic simulates with these junctions over the full swing.
- **Mismatch** (`avt_n`, `avt_p`). Read from the models. `sg13g2_moslv_mod_mismatch.lib` draws `delvto` of each device with sigma `delvto_mm/sqrt(wl)`, and `sg13g2_moslv_mismatch.lib` sets `delvto_mm` to 3.9 mV um for the nmos and 2.2 mV um for the pmos. The shape is flat. The models also draw a mobility factor (0.5 % um over sqrt(wl)) and w and l offsets (4 and 2 nm, not scaled with area), which the hand model leaves out. A Monte Carlo of 200 devices of each type at each gate voltage (`mos_tt_mismatch`, seed 11) gave an `op` `vth` sigma of 26.2 mV for the nmos at vgs = vds = 1.2 V and 30.1 mV at vgs = 0.6 V, against 27.9 mV from `delvto` alone, and 14.3 and 15.1 mV for the pmos against 15.8 mV. The drain current sigma over `gm` at vgs = vdd was 32.6 mV and 20.4 mV.
- **Channel length** (`length_n`, 2026-12-23). `tclsh study/length_law.tcl --kit ihp --length 0.26 --width 1.0 --gates "0.55 0.70 0.90 1.08"`, in the same way with `mos_ss`. The long device carried 2.15, 1.32, 0.96 and 0.84 of the short one's current, since the short one's threshold is higher. The fit gave a factor of 0.77 and a threshold shift of -70 mV (rms error 6 %).
