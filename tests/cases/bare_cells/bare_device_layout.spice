.subckt bare_device_layout vss
.ends bare_device_layout
