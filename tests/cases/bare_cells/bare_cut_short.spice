.subckt bare_cut_short vss
.ends bare_cut_short
