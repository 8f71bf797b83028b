TOPSAL launch buffer: systematic skew between its two outputs for both launch edges

* LAUNCH INTO STAGE 1
* The controller's launch ramp drives the buffer, and stage 1 with a further stage loads its
* outputs as in the macro.
.param start=200p ramp=100p back=3n
Vdd vdd 0 {vdd}
Vlaunch launch 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {back} {vdd} {back+ramp} 0)
Xlaunch launch out_t out_b vdd 0 topsal_launch
Xone out_t out_b 0 a_t a_b vdd 0 topsal_stage
Xtwo a_t a_b 0 b_t b_b vdd 0 topsal_stage

.control
set num_threads=1
let found = 1
set names = ( launch_rise out_t_rise out_b_rise launch_fall out_t_fall out_b_fall )
tran 1p 6n
foreach name $names
  let $name = -1
end
meas tran launch_rise when v(launch)={vdd/2} rise=1
meas tran out_t_rise when v(out_t)={vdd/2} rise=1
meas tran out_b_rise when v(out_b)={vdd/2} rise=1
meas tran launch_fall when v(launch)={vdd/2} fall=1
meas tran out_t_fall when v(out_t)={vdd/2} fall=1
meas tran out_b_fall when v(out_b)={vdd/2} fall=1
foreach name $names
  if $name < 0
    let found = 0
  end
end

* FIGURES IN PS
if found > 0.5
  let tpd_rise_ps = ((out_t_rise + out_b_rise)*0.5 - launch_rise)*1e12
  let tpd_fall_ps = ((out_t_fall + out_b_fall)*0.5 - launch_fall)*1e12
  let skew_rise_ps = (out_t_rise - out_b_rise)*1e12
  let skew_fall_ps = (out_t_fall - out_b_fall)*1e12
  print tpd_rise_ps tpd_fall_ps skew_rise_ps skew_fall_ps
else
  echo no launch figures: an edge was not found
end
.endc
.end
