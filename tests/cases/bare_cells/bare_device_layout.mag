magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiffcont >>
rect -34 100 0 134
<< viali >>
rect -34 100 0 134
<< ndiff >>
rect 0 0 20 40
rect 40 0 60 40
<< nmos >>
rect 20 0 40 40
<< poly >>
rect 20 40 40 60
rect 20 -20 40 0
<< metal1 >>
rect 0 100 100 120
<< labels >>
rlabel metal1 40 105 60 115 0 vss
port 1 nsew
<< end >>
