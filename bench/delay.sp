TOPSAL matched delay: systematic skew between its two paths for both input edges

* CHAIN AROUND THE DELAY
* Two stages shape the launch ramps, so the delay gets the edges of stage 7's outputs, and stage 8
* with a further stage loads it as in the block. The launch starts high, so stage 7 hands the
* delay a falling edge first (the race edge) and a rising one later.
.param start=200p ramp=100p back=4n
Vdd vdd 0 {vdd}
Vlaunch launch 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0 {back} 0 {back+ramp} {vdd})
Xsix launch launch 0 a_t a_b vdd 0 topsal_stage
Xseven a_t a_b 0 in_t in_b vdd 0 topsal_stage
Xdelay in_t in_b out_t out_b vdd 0 topsal_delay
Xeight out_t out_b 0 e_t e_b vdd 0 topsal_stage
Xnine e_t e_b 0 n_t n_b vdd 0 topsal_stage

.control
set num_threads=1
let found = 1
set names = ( in_t_fall in_b_fall out_t_fall out_b_fall in_t_rise in_b_rise out_t_rise out_b_rise )
tran 1p 8n
foreach name $names
  let $name = -1
end
* the delay does not invert, so each output follows its input's edge
meas tran in_t_fall when v(in_t)={vdd/2} fall=1
meas tran in_b_fall when v(in_b)={vdd/2} fall=1
meas tran out_t_fall when v(out_t)={vdd/2} fall=1
meas tran out_b_fall when v(out_b)={vdd/2} fall=1
meas tran in_t_rise when v(in_t)={vdd/2} rise=1
meas tran in_b_rise when v(in_b)={vdd/2} rise=1
meas tran out_t_rise when v(out_t)={vdd/2} rise=1
meas tran out_b_rise when v(out_b)={vdd/2} rise=1
foreach name $names
  if $name < 0
    let found = 0
  end
end

* FIGURES IN PS
if found > 0.5
  let tpd_fall_ps = ((out_t_fall - in_t_fall) + (out_b_fall - in_b_fall))*0.5e12
  let tpd_rise_ps = ((out_t_rise - in_t_rise) + (out_b_rise - in_b_rise))*0.5e12
  let skew_fall_ps = ((out_t_fall - in_t_fall) - (out_b_fall - in_b_fall))*1e12
  let skew_rise_ps = ((out_t_rise - in_t_rise) - (out_b_rise - in_b_rise))*1e12
  print tpd_fall_ps tpd_rise_ps skew_fall_ps skew_rise_ps
else
  echo no delay figures: an edge was not found
end
.endc
.end
