* written by hand for tests/arbiter_mc.test
.subckt topsal_stage in_t in_b c out_t out_b vdd vss
Xa out_t in_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt topsal_arbiter in_t in_b r rb vdd vss
Xb r in_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
