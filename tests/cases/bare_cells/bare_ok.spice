.subckt bare_ok vss
.ends bare_ok
