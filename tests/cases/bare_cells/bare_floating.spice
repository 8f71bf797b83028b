.subckt bare_floating vss
.ends bare_floating
