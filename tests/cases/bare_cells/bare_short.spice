.subckt bare_short vdd vss
.ends bare_short
