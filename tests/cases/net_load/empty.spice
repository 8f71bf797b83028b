* a netlist without capacitors
.subckt pair in_t in_b
.ends pair
