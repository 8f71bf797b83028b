.subckt bare_port_missing vdd vss
.ends bare_port_missing
