magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiffcont >>
rect -34 0 0 34
<< viali >>
rect -34 0 0 34
<< metal1 >>
rect 0 0 100 20
<< labels >>
rlabel metal1 10 5 20 15 0 vdd
port 1 nsew
rlabel metal1 70 5 80 15 0 vss
port 2 nsew
<< end >>
