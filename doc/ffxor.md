# Feed-forward XOR

`topsal_ffxor` drives the select of the 8th stage of a block with the intermediate arbiter's decision XORed with the block's 8th challenge bit. Its top half takes `r` from the arbiter: an inverter makes `inb_t` from `r` and another `bitb_t` from `bit`, two transmission gates that `r` and `inb_t` switch pass `bit` (while `r` is high) or `bitb_t` (while `r` is low) onto `x_t`, and a buffer inverter drives `sel` from `x_t`. The bottom half is the same circuit on `rb`, and its output `spare` is left open. It is there so that the arbiter's two outputs carry equal loads, because an unequal load would move the arbiter's balance point. Both halves share `bit`.

| Port | Direction | Meaning |
|---|---|---|
| `r`, `rb` | input | the intermediate arbiter's two outputs |
| `bit` | input | the block's 8th challenge bit |
| `sel` | output | `r` xor `bit`, to `c` of stage 8 |
| `vdd`, `vss` | supply | |

The sizes are the kit table's `ffxor_sizes`: every device at the kit's minimum except the buffer's pMOS, which is twice as wide.

## Layout

The cell is drawn as its top half, and the bottom half is the same drawing mirrored about the axis y = 0, so it has no crossover window. The ground rail and its p+ tap run on the axis, each half holds one row of nMOS next to it and one row of pMOS above, and the supply rail and the n+ tap close each half at its outer edge. The rows are painted flat from the kit generator's devices at the stage's gate pitch (`stage_pitch`), so neighbouring devices share their diffusion, in three chains that are the same in both rows:

| Chain | Pads and gates, left to right |
|---|---|
| input inverter | supply, gate `r`, `inb` |
| transmission gates and bit inverter | `bit`, high pass gate, `x`, low pass gate, `bitb`, gate `bit`, supply |
| buffer | supply, gate `x`, `sel` |

The buffer has a chain of its own because on SKY130 its wider pMOS diffusion, one pitch from the bit inverter's gate, would come within the poly-to-diffusion spacing of that gate's end cap (poly.4). Both kits keep the same floorplan.

As in the stage, `r` is one poly. It runs up the input inverter's gate and along the middle row of the channel between the rows to the high pass gate's nMOS and the low pass gate's pMOS. `inb` takes a contact on each of the other two pass gates, in the lower and the upper row of the channel, and two metal1 wires join them to the `inb` pads. Pad columns whose nMOS and pMOS carry the same net are strapped on metal2. `bit` crosses the axis on metal2 at its pad column and reaches the bit inverter's gate on metal1 in the middle row. `x` leaves its strap on metal2 over the pMOS row, comes down at the bit inverter's supply column and reaches the buffer's gate on metal1 in the lower row. A metal3 strap joins the two supply rails at the left end.

`r` and `rb` enter on metal1 at the left edge, `sel` leaves on metal2 at the right edge, and `spare` has the same wire in the bottom half without a label. `bit` is labelled on its metal2 where it crosses the axis.

| Port | Layer | SKY130 (um) | SG13G2 (um) |
|---|---|---|---|
| `r` | metal1 | (0.1, 1.665) | (0.1, 1.395) |
| `rb` | metal1 | (0.1, -1.665) | (0.1, -1.395) |
| `sel` | metal2 | (3.87, 1.665) | (4.69, 1.395) |
| `bit` | metal2 | (1.325, 0) | (1.54, 0) |

| Figure | SKY130 | SG13G2 |
|---|---|---|
| width by height (um) | 3.97 by 8.45 | 4.79 by 6.80 |
| `area_um2` | 33.5 | 32.6 |

The schematic (`netlist::ffxor`) gives the sides that the rows share half of the shared diffusion: `x` on all four pass devices, `bitb` on the low pass gate and the bit inverter. The input inverter, the buffer and the pass gates' `bit` side have contacted diffusions of their own.

## Sign-off

`signoff run signoff/topsal_KIT.toml --only drc,lvs` and `--only pex` passed the cell on both kits (2026-12-24): no error in the kit's KLayout deck or, on SKY130, in Magic's full rules, 20 devices and 6 ports matched, and the extracted netlist written. `tclsh check/symmetry.tcl KIT topsal_ffxor` passed with no difference on any layer (20 layers on SKY130, 18 on SG13G2).

The wiring loads of the extracted cell (`signoff extract signoff/topsal_KIT.toml topsal_ffxor`, then `tclsh study/net_load.tcl build/extracted/topsal_ffxor.spice r rb`) are equal on both inputs, as the mirror gives:

| Net pair, wiring only (aF) | SKY130 | SG13G2 |
|---|---|---|
| `r`, `rb` | 1009.36, 1009.36 | 794.78, 794.78 |
| `x_t`, `x_b` | 2102.99, 2102.99 | 2045.77, 2045.77 |
| `sel`, `spare` | 725.63, 725.63 | 440.27, 440.27 |

Of the 1.01 fF on `r` on SKY130, 0.46 fF goes to ground, 0.22 fF to `inb_t` and 0.11 fF to `bit`, whose metal1 runs over the poly bar.

## Open points

- The cell is signed off alone. Its neighbours in the block, the wires from the arbiter's `r` and `rb` and the wire from `sel` to stage 8's `c` are drawn with the block, where the two inputs' wires must again be mirror images.
- The bench `ffxor` drives the extracted XOR from the extracted intermediate arbiter behind two extracted stages and loads `sel` with stage 8's select. Its arcs from `r` at half supply to `sel` (`signoff run`, 2026-12-24) are:

| Arc (ps) | SKY130 tt | ss | ff | sf | fs | SG13G2 tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|---|---|---|
| `r` rising, bit low (`sel` rises) | 107.1 | 162.2 | 77.1 | 106.8 | 111.1 | 103.8 | 178.8 | 64.6 | 103.6 | 105.5 |
| `r` falling, bit low | 219.7 | 344.1 | 145.8 | 234.4 | 215.3 | 156.2 | 289.6 | 96.5 | 153.6 | 163.1 |
| `r` rising, bit high (`sel` falls) | 156.4 | 256.7 | 100.8 | 143.0 | 172.7 | 136.2 | 248.1 | 84.4 | 144.2 | 131.6 |
| `r` falling, bit high | 192.6 | 291.9 | 135.6 | 213.2 | 181.1 | 166.9 | 297.5 | 106.9 | 159.4 | 178.9 |

  Only the two rising arcs lie in the feed-forward budget, since the select moves when `r` rises whatever the bit; the falling ones come with the reset. The same bench takes the charge into `r` and into `rb` of a second XOR on a rising ramp, and the two differ by less than 0.0001 fF at every corner on both kits (`ffxor_load_difference`). The margin study with the drawn XOR is in the note *Feed-forward margin*.
