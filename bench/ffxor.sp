TOPSAL feed-forward XOR: arcs from r to stage 8's select, and the loads on r and rb

* BLOCK AROUND THE XOR
* Launch ramps pass stages 5 and 6 into the intermediate arbiter and stage 7, as in the block.
* The top path leads by 10 ps, so r rises after the launch and falls when the launch falls and
* the arbiter resets. The XOR drives the select of stage 8.
.param bit=0 skew=10p start=200p ramp=100p back=3n
Vdd vdd 0 {vdd}
Vbit bit 0 {bit*vdd}
Vt launch_t 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {back} {vdd} {back+ramp} 0)
Vb launch_b 0 pwl(0 0 {start+skew} 0 {start+skew+ramp} {vdd} {back+skew} {vdd} {back+skew+ramp} 0)
Xfive launch_t launch_b 0 p_t p_b vdd 0 topsal_stage
Xsix p_t p_b 0 a_t a_b vdd 0 topsal_stage
Xarbiter a_t a_b r rb vdd 0 topsal_arbiter
Xseven a_t a_b 0 d_t d_b vdd 0 topsal_stage
Xxor r rb bit sel vdd 0 topsal_ffxor
Xeight d_t d_b sel o_t o_b vdd 0 topsal_stage

* LOAD OF EACH INPUT
* A second XOR, its sel on a stage's select as above, takes a ramp on r and later one on rb, each
* from its own source, so the charge that each source delivers on its rising ramp is that input's
* load.
* the measures below take the charge over each rising ramp at 6 and 8 ns
.param load_r=6n load_rb=8n
Vload_r load_r 0 pwl(0 0 {load_r} 0 {load_r+ramp} {vdd} {load_r+1n} {vdd} {load_r+1n+ramp} 0)
Vload_rb load_rb 0 pwl(0 0 {load_rb} 0 {load_rb+ramp} {vdd} {load_rb+1n} {vdd} {load_rb+1n+ramp} 0)
Xload load_r load_rb 0 load_sel vdd 0 topsal_ffxor
Xload_stage 0 0 load_sel load_t load_b vdd 0 topsal_stage

.control
set num_threads=1
let arcs = vector(4)*0
let loads = vector(2)*0
let found = vector(3)*0
set names = ( r_rise r_fall sel_after_rise sel_after_fall )

* BIT LOW: SEL FOLLOWS R
tran 1p 10n
foreach name $names
  let $name = -1
end
meas tran r_rise when v(r)={vdd/2} rise=1
meas tran r_fall when v(r)={vdd/2} fall=1
meas tran sel_after_rise when v(sel)={vdd/2} rise=1
meas tran sel_after_fall when v(sel)={vdd/2} fall=1
let const.found[0] = 1
foreach name $names
  if $name < 0
    let const.found[0] = 0
  end
end
let const.arcs[0] = (sel_after_rise - r_rise)*1e12
let const.arcs[1] = (sel_after_fall - r_fall)*1e12

* the sources' currents flow into their positive nodes, so a charged load reads negative
let charge_r = -1
let charge_rb = -1
meas tran charge_r integ i(vload_r) from=5.95n to=6.7n
meas tran charge_rb integ i(vload_rb) from=7.95n to=8.7n
if charge_r < 0
  if charge_rb < 0
    let const.found[2] = 1
  end
end
let const.loads[0] = -charge_r/v(vdd)[0]*1e15
let const.loads[1] = -charge_rb/v(vdd)[0]*1e15

* BIT HIGH: SEL IS R INVERTED, RESTING HIGH
alterparam bit=1
reset
tran 1p 10n
foreach name $names
  let $name = -1
end
meas tran r_rise when v(r)={vdd/2} rise=1
meas tran r_fall when v(r)={vdd/2} fall=1
meas tran sel_after_rise when v(sel)={vdd/2} fall=1
meas tran sel_after_fall when v(sel)={vdd/2} rise=1
let const.found[1] = 1
foreach name $names
  if $name < 0
    let const.found[1] = 0
  end
end
let const.arcs[2] = (sel_after_rise - r_rise)*1e12
let const.arcs[3] = (sel_after_fall - r_fall)*1e12

* FIGURES
if found[0]*found[1] > 0.5
  let arc_rise_bit0_ps = arcs[0]
  let arc_fall_bit0_ps = arcs[1]
  let arc_rise_bit1_ps = arcs[2]
  let arc_fall_bit1_ps = arcs[3]
  let arc_worst_ps = vecmax(arcs)
  print arc_rise_bit0_ps arc_fall_bit0_ps arc_rise_bit1_ps arc_fall_bit1_ps arc_worst_ps
else
  echo no arc figures: an edge of r or sel was not found
end
if found[2] > 0.5
  let load_r_ff = loads[0]
  let load_rb_ff = loads[1]
  let load_difference_ff = loads[0] - loads[1]
  print load_r_ff load_rb_ff load_difference_ff
else
  echo no load figures: a source delivered no charge
end
.endc
.end
