.subckt bare_device_schematic vss
M1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends bare_device_schematic
