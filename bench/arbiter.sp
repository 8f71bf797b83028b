TOPSAL arbiter: resolve time for a 10 ps skew at its inputs, driven by the last two stages of a chain

* CHAIN END
* Launch ramps enter two stages, so the arbiter sees the edges and loads that the last stage of the
* core gives it at each corner and sample. The injected skew is trimmed below until the skew at the
* arbiter's inputs is the one asked for.
.param skew=10p start=200p ramp=100p
Vdd vdd 0 {vdd}
Vt launch_t 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
Vb launch_b 0 pwl(0 0 {start+skew} 0 {start+skew+ramp} {vdd})
Xnext launch_t launch_b 0 p_t p_b vdd 0 topsal_stage
Xlast p_t p_b 0 in_t in_b vdd 0 topsal_stage
Xarbiter in_t in_b r rb vdd 0 topsal_arbiter

* LOAD
* A flip-flop's data input of the controller and a short wire on each output.
Cr r 0 5f
Crb rb 0 5f

.control
set num_threads=1
let target = 10e-12
let tolerance = 0.005e-12
let trims = 6
* resolve time of each order, right senses, input skews, rise time of the later input
let store = vector(6)*0

* IN_T FIRST, R MUST RISE
let injected = target
let error = 1
let count = 0
while count < trims
  alterparam skew = $&injected
  reset
  tran 1p 5n
  meas tran early_first when v(in_t)={vdd/2} rise=1
  meas tran late_first when v(in_b)={vdd/2} rise=1
  let error = target - (late_first - early_first)
  let count = count + 1
  if abs(error) < tolerance
    let count = trims
  else
    let injected = injected + error
  end
end
let const.store[2] = (late_first - early_first)*1e12
meas tran low_first when v(in_b)={0.1*vdd} rise=1
meas tran high_first when v(in_b)={0.9*vdd} rise=1
let const.store[5] = (high_first - low_first)*1e12
meas tran right_first when v(r)={vdd/2} rise=1
meas tran wrong_first max v(rb)
meas tran end_first find v(r) at=4.9n
let half = v(vdd)[0]/2
if end_first > half
  if wrong_first < half
    let const.store[0] = right_first - late_first
    let const.store[4] = const.store[4] + 1
  end
end

* IN_B FIRST, RB MUST RISE
let injected = -target
let count = 0
while count < trims
  alterparam skew = $&injected
  reset
  tran 1p 5n
  meas tran early_second when v(in_b)={vdd/2} rise=1
  meas tran late_second when v(in_t)={vdd/2} rise=1
  let error = target - (late_second - early_second)
  let count = count + 1
  if abs(error) < tolerance
    let count = trims
  else
    let injected = injected - error
  end
end
let const.store[3] = (late_second - early_second)*1e12
meas tran right_second when v(rb)={vdd/2} rise=1
meas tran wrong_second max v(r)
meas tran end_second find v(rb) at=4.9n
let half = v(vdd)[0]/2
if end_second > half
  if wrong_second < half
    let const.store[1] = right_second - late_second
    let const.store[4] = const.store[4] + 1
  end
end

* FIGURES
let skew_first_ps = const.store[2]
let skew_second_ps = const.store[3]
let input_rise_ps = const.store[5]
print skew_first_ps skew_second_ps input_rise_ps
if const.store[4] > 1.5
  let resolve = const.store[0]*1e9
  if const.store[1] > const.store[0]
    let resolve = const.store[1]*1e9
  end
  echo resolve_ns = $&resolve
else
  echo wrong sense, no resolve time
end
.endc
.end
