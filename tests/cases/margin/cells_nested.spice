* written by hand for tests/margin.test: topsal_arbiter opened inside topsal_stage

.subckt topsal_stage in_t in_b c out_t out_b vdd vss
Xsel_t s_t c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xout_t out_t in_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xout_b out_b in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.subckt topsal_arbiter in_t in_b r rb vdd vss
Xr r in_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xrb rb in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends topsal_arbiter
.ends topsal_stage

.subckt topsal_ffxor sel bit r rb vss vdd
Xsel sel r bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xspare spare rb bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends topsal_ffxor

.subckt topsal_delay in_t in_b
+ out_t out_b vdd vss
Xcarry_t out_t in_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
Xcarry_b out_b in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
.ends topsal_delay
.end
