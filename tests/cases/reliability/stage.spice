* topsal_stage stand-in for the option tests, never simulated
.subckt topsal_stage in_t in_b c out_t out_b vdd vss
Rt in_t out_t 1k
Rb in_b out_b 1k
.ends topsal_stage
