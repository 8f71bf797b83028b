TOPSAL stage: delay, path difference, polarity and skew gain for both edges and both select states

* DRIVER, STAGE UNDER TEST, LOAD
* The stage under test is the second stage of the extracted topsal_row, and the row's first
* stage drives it, so it has its drawn neighbours on both sides (the first stage and the end
* dummy) and its inputs are the row's nets middle_t and middle_b. Each input of the driver has
* its own launch, and skew delays the b path's launch. At skew 0 both inputs of the stage see
* one real edge. The launch starts high, so the stage's inputs rise first and fall later.
.param csel=0 skew=0 start=100p ramp=50p back=1.5n
Vdd vdd 0 {vdd}
Vc c 0 {csel*vdd}
Vlaunch_t launch_t 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0 {back} 0 {back+ramp} {vdd})
Vlaunch_b launch_b 0 pwl(0 {vdd} {start+skew} {vdd} {start+ramp+skew} 0 {back+skew} 0 {back+ramp+skew} {vdd})
Xrow launch_t launch_b 0 c out_t out_b vdd 0 topsal_row
Xload out_t out_b 0 load_t load_b vdd 0 topsal_stage

.control
set num_threads=1
let straight = vector(4)*0
let crossed = vector(4)*0

* A measure that finds nothing keeps the -1 set before it, and ngspice goes on. Every measure
* is therefore counted before its figures are printed.
let found = vector(10)*0
let balanced = vector(8)*0
let race = vector(32)*0
let right = vector(8)*0
let finished = 0
set straight_names = ( st_in_t_rise st_in_b_rise st_in_t_fall st_in_b_fall st_out_t_fall st_out_b_fall st_out_t_rise st_out_b_rise )
set crossed_names = ( cr_in_t_rise cr_in_b_rise cr_in_t_fall cr_in_b_fall cr_out_t_fall cr_out_b_fall cr_out_t_rise cr_out_b_rise )
set race_names = ( race_in_t_rise race_in_b_rise race_in_t_fall race_in_b_fall race_out_t_fall race_out_b_fall race_out_t_rise race_out_b_rise )

* STRAIGHT: OUT_T FROM IN_T, OUT_B FROM IN_B
tran 1p 3n
foreach name $straight_names
  let $name = -1
end
meas tran st_in_t_rise when v(xrow.middle_t)={vdd/2} rise=1
meas tran st_in_b_rise when v(xrow.middle_b)={vdd/2} rise=1
meas tran st_in_t_fall when v(xrow.middle_t)={vdd/2} fall=1
meas tran st_in_b_fall when v(xrow.middle_b)={vdd/2} fall=1
meas tran st_out_t_fall when v(out_t)={vdd/2} fall=1
meas tran st_out_b_fall when v(out_b)={vdd/2} fall=1
meas tran st_out_t_rise when v(out_t)={vdd/2} rise=1
meas tran st_out_b_rise when v(out_b)={vdd/2} rise=1
let const.found[0] = 1
foreach name $straight_names
  if $name < 0
    let const.found[0] = 0
  end
end
let const.straight[0] = (st_out_t_fall - st_in_t_rise)*1e12
let const.straight[1] = (st_out_b_fall - st_in_b_rise)*1e12
let const.straight[2] = (st_out_t_rise - st_in_t_fall)*1e12
let const.straight[3] = (st_out_b_rise - st_in_b_fall)*1e12
let const.balanced[0] = st_in_b_rise - st_in_t_rise
let const.balanced[1] = st_out_b_fall - st_out_t_fall
let const.balanced[2] = st_in_b_fall - st_in_t_fall
let const.balanced[3] = st_out_b_rise - st_out_t_rise

* CROSSED: OUT_T FROM IN_B, OUT_B FROM IN_T
alterparam csel=1
reset
tran 1p 3n
foreach name $crossed_names
  let $name = -1
end
meas tran cr_in_t_rise when v(xrow.middle_t)={vdd/2} rise=1
meas tran cr_in_b_rise when v(xrow.middle_b)={vdd/2} rise=1
meas tran cr_in_t_fall when v(xrow.middle_t)={vdd/2} fall=1
meas tran cr_in_b_fall when v(xrow.middle_b)={vdd/2} fall=1
meas tran cr_out_t_fall when v(out_t)={vdd/2} fall=1
meas tran cr_out_b_fall when v(out_b)={vdd/2} fall=1
meas tran cr_out_t_rise when v(out_t)={vdd/2} rise=1
meas tran cr_out_b_rise when v(out_b)={vdd/2} rise=1
let const.found[1] = 1
foreach name $crossed_names
  if $name < 0
    let const.found[1] = 0
  end
end
let const.crossed[0] = (cr_out_t_fall - cr_in_b_rise)*1e12
let const.crossed[1] = (cr_out_b_fall - cr_in_t_rise)*1e12
let const.crossed[2] = (cr_out_t_rise - cr_in_b_fall)*1e12
let const.crossed[3] = (cr_out_b_rise - cr_in_t_fall)*1e12
let const.balanced[4] = cr_in_b_rise - cr_in_t_rise
let const.balanced[5] = cr_out_t_fall - cr_out_b_fall
let const.balanced[6] = cr_in_b_fall - cr_in_t_fall
let const.balanced[7] = cr_out_t_rise - cr_out_b_rise

* RACES
* Four runs for each select state: in_t first by 1, 10 and 50 ps, then in_b first by 50 ps.
* Input skew is in_b less in_t at the stage's inputs. Output skew is taken in the sense of the
* select state, so it has the input skew's sign when the stage passes the race on correctly.
foreach select 0 1
  alterparam csel=$select
  foreach injected 1e-12 10e-12 50e-12 -50e-12
    alterparam skew=$injected
    reset
    tran 1p 3n
    foreach name $race_names
      let $name = -1
    end
    meas tran race_in_t_rise when v(xrow.middle_t)={vdd/2} rise=1
    meas tran race_in_b_rise when v(xrow.middle_b)={vdd/2} rise=1
    meas tran race_in_t_fall when v(xrow.middle_t)={vdd/2} fall=1
    meas tran race_in_b_fall when v(xrow.middle_b)={vdd/2} fall=1
    meas tran race_out_t_fall when v(out_t)={vdd/2} fall=1
    meas tran race_out_b_fall when v(out_b)={vdd/2} fall=1
    meas tran race_out_t_rise when v(out_t)={vdd/2} rise=1
    meas tran race_out_b_rise when v(out_b)={vdd/2} rise=1
    let run = const.finished
    let const.found[run+2] = 1
    foreach name $race_names
      if $name < 0
        let const.found[run+2] = 0
      end
    end
    let sense = 1 - 2*$select
    let slot = 4*run
    let const.race[slot] = race_in_b_rise - race_in_t_rise
    let const.race[slot+1] = sense*(race_out_b_fall - race_out_t_fall)
    let const.race[slot+2] = race_in_b_fall - race_in_t_fall
    let const.race[slot+3] = sense*(race_out_b_rise - race_out_t_rise)
    let pair = const.race[slot,slot+3]
    let raced = (pair[0]/($injected) gt 0.5)*(pair[2]/($injected) gt 0.5)
    let passed = (pair[1]/pair[0] gt 0.5)*(pair[3]/pair[2] gt 0.5)
    let const.right[run] = raced*passed
    let const.finished = run + 1
  end
end

* FIGURES IN PS
if found[0]*found[1] > 0.5
  let s = const.straight
  let x = const.crossed
  let tpd_straight_rise_t_ps = s[0]
  let tpd_straight_rise_b_ps = s[1]
  let tpd_straight_fall_t_ps = s[2]
  let tpd_straight_fall_b_ps = s[3]
  let tpd_crossed_rise_t_ps = x[0]
  let tpd_crossed_rise_b_ps = x[1]
  let tpd_crossed_fall_t_ps = x[2]
  let tpd_crossed_fall_b_ps = x[3]
  let tpd_ps = (s[0] + s[1] + s[2] + s[3] + x[0] + x[1] + x[2] + x[3])/8
  let skew_straight_rise_ps = s[0] - s[1]
  let skew_straight_fall_ps = s[2] - s[3]
  let skew_crossed_rise_ps = x[0] - x[1]
  let skew_crossed_fall_ps = x[2] - x[3]
  print tpd_straight_rise_t_ps tpd_straight_rise_b_ps tpd_straight_fall_t_ps tpd_straight_fall_b_ps
  print tpd_crossed_rise_t_ps tpd_crossed_rise_b_ps tpd_crossed_fall_t_ps tpd_crossed_fall_b_ps
  print tpd_ps
  print skew_straight_rise_ps skew_straight_fall_ps skew_crossed_rise_ps skew_crossed_fall_ps
else
  echo no delay or skew figures: a balanced run missed an edge
end

* POLARITY
* A state passes when the stage's inputs are at least 25 ps apart and the output skew is more
* than half the input skew, for both orders and both edges.
if found[4]*found[5] > 0.5
  let follows_straight = right[2]*right[3]
  print follows_straight
else
  echo no straight polarity figure: a race missed an edge
end
if found[8]*found[9] > 0.5
  let follows_crossed = right[6]*right[7]
  print follows_crossed
else
  echo no crossed polarity figure: a race missed an edge
end

* SKEW GAIN
* Change in output skew over change in input skew, against the balanced run of the same state,
* so the stage's own path difference drops out.
if found[0]*found[2]*found[3] > 0.5
  let skew_gain_straight_rise_1ps = (race[1] - balanced[1])/(race[0] - balanced[0])
  let skew_gain_straight_fall_1ps = (race[3] - balanced[3])/(race[2] - balanced[2])
  let skew_gain_straight_rise_10ps = (race[5] - balanced[1])/(race[4] - balanced[0])
  let skew_gain_straight_fall_10ps = (race[7] - balanced[3])/(race[6] - balanced[2])
  print skew_gain_straight_rise_1ps skew_gain_straight_fall_1ps skew_gain_straight_rise_10ps skew_gain_straight_fall_10ps
else
  echo no straight skew gain: a run missed an edge
end
if found[1]*found[6]*found[7] > 0.5
  let skew_gain_crossed_rise_1ps = (race[17] - balanced[5])/(race[16] - balanced[4])
  let skew_gain_crossed_fall_1ps = (race[19] - balanced[7])/(race[18] - balanced[6])
  let skew_gain_crossed_rise_10ps = (race[21] - balanced[5])/(race[20] - balanced[4])
  let skew_gain_crossed_fall_10ps = (race[23] - balanced[7])/(race[22] - balanced[6])
  print skew_gain_crossed_rise_1ps skew_gain_crossed_fall_1ps skew_gain_crossed_rise_10ps skew_gain_crossed_fall_10ps
else
  echo no crossed skew gain: a run missed an edge
end
.endc
.end
