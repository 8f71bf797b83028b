.subckt bare_split vdd
.ends bare_split
