* two nets of a mirrored pair, the first 3 aF heavier than the second
.subckt pair in_t in_b vdd vss
C0 in_t vss 10e-18
C1 in_b vss 12e-18
C2 in_t vdd 5e-18
C3 in_b vdd 6e-18
C4 in_t in_b 2e-18
.ends pair
