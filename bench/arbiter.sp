TOPSAL arbiter: resolve time for a 10 ps input skew in both orders

* INPUTS
* Ideal ramps, so the skew at the inputs is exactly the one intended: driver transistors would add
* their own mismatch to it. 142 ps from 0 to vdd gives the slope at half supply of a stage's rising
* output into this arbiter at the slow corner (ss, 100 C, 1.62 V: 11.4 mV/ps, schematic).
.param ramp=142p start=200p skew=10p
Vdd vdd 0 {vdd}
Vt in_t 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
Vb in_b 0 pwl(0 0 {start+skew} 0 {start+skew+ramp} {vdd})
Xarbiter in_t in_b r rb vdd 0 topsal_arbiter

* LOAD
* An XOR input of the standard cells (sky130_fd_sc_hd__xor2_1, pin A, 4.4 fF) and a short wire.
Cr r 0 5f
Crb rb 0 5f

.control
set num_threads=1
* resolve times of the two orders, and how many of them gave the right sense
let store = vector(3)*0

* IN_T FIRST, R MUST RISE
tran 1p 3n
let half = v(vdd)[0]/2
meas tran late_first when v(in_b)={vdd/2} rise=1
meas tran right_first when v(r)={vdd/2} rise=1
meas tran wrong_first max v(rb)
meas tran end_first find v(r) at=2.9n
if end_first > half
  if wrong_first < half
    let const.store[0] = right_first - late_first
    let const.store[2] = const.store[2] + 1
  end
end

* IN_B FIRST, RB MUST RISE
alterparam skew=-10p
reset
tran 1p 3n
let half = v(vdd)[0]/2
meas tran late_second when v(in_t)={vdd/2} rise=1
meas tran right_second when v(rb)={vdd/2} rise=1
meas tran wrong_second max v(r)
meas tran end_second find v(rb) at=2.9n
if end_second > half
  if wrong_second < half
    let const.store[1] = right_second - late_second
    let const.store[2] = const.store[2] + 1
  end
end

* WORSE ORDER, ONLY WHEN BOTH SENSES ARE RIGHT
if const.store[2] > 1.5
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
