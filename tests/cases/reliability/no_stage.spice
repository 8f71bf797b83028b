* a netlist holding only the arbiter
.subckt topsal_arbiter in_t in_b r rb vdd vss
Rt in_t r 1k
Rb in_b rb 1k
.ends topsal_arbiter
