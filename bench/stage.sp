TOPSAL stage: delay and path difference for both edges and both select states

* DRIVER, STAGE UNDER TEST, LOAD
* The driver's inputs are tied, so both inputs of the stage see one real edge. The launch starts
* high, so the stage's inputs rise first and fall later.
.param csel=0
Vdd vdd 0 {vdd}
Vc c 0 {csel*vdd}
Vlaunch launch 0 pwl(0 {vdd} 100p {vdd} 150p 0 1.5n 0 1.55n {vdd})
Xdriver launch launch 0 in_t in_b vdd 0 topsal_stage
Xdut in_t in_b c out_t out_b vdd 0 topsal_stage
Xload out_t out_b 0 load_t load_b vdd 0 topsal_stage

.control
set num_threads=1
let straight = vector(4)*0
let crossed = vector(4)*0

* STRAIGHT: OUT_T FROM IN_T, OUT_B FROM IN_B
tran 1p 3n
meas tran st_in_t_rise when v(in_t)={vdd/2} rise=1
meas tran st_in_b_rise when v(in_b)={vdd/2} rise=1
meas tran st_in_t_fall when v(in_t)={vdd/2} fall=1
meas tran st_in_b_fall when v(in_b)={vdd/2} fall=1
meas tran st_out_t_fall when v(out_t)={vdd/2} fall=1
meas tran st_out_b_fall when v(out_b)={vdd/2} fall=1
meas tran st_out_t_rise when v(out_t)={vdd/2} rise=1
meas tran st_out_b_rise when v(out_b)={vdd/2} rise=1
let const.straight[0] = (st_out_t_fall - st_in_t_rise)*1e12
let const.straight[1] = (st_out_b_fall - st_in_b_rise)*1e12
let const.straight[2] = (st_out_t_rise - st_in_t_fall)*1e12
let const.straight[3] = (st_out_b_rise - st_in_b_fall)*1e12

* CROSSED: OUT_T FROM IN_B, OUT_B FROM IN_T
alterparam csel=1
reset
tran 1p 3n
meas tran cr_in_t_rise when v(in_t)={vdd/2} rise=1
meas tran cr_in_b_rise when v(in_b)={vdd/2} rise=1
meas tran cr_in_t_fall when v(in_t)={vdd/2} fall=1
meas tran cr_in_b_fall when v(in_b)={vdd/2} fall=1
meas tran cr_out_t_fall when v(out_t)={vdd/2} fall=1
meas tran cr_out_b_fall when v(out_b)={vdd/2} fall=1
meas tran cr_out_t_rise when v(out_t)={vdd/2} rise=1
meas tran cr_out_b_rise when v(out_b)={vdd/2} rise=1
let const.crossed[0] = (cr_out_t_fall - cr_in_b_rise)*1e12
let const.crossed[1] = (cr_out_b_fall - cr_in_t_rise)*1e12
let const.crossed[2] = (cr_out_t_rise - cr_in_b_fall)*1e12
let const.crossed[3] = (cr_out_b_rise - cr_in_t_fall)*1e12

* FIGURES IN PS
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
.endc
.end
