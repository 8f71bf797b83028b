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
rect 0 100 100 120
<< labels >>
rlabel metal1 40 5 60 15 0 vdd
port 1 nsew
rlabel metal1 40 105 60 115 0 vdd
port 1 nsew
<< end >>
