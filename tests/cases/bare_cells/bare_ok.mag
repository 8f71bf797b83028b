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
rlabel metal1 40 5 60 15 0 vss
port 1 nsew
<< end >>
