magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 40 -10 60 10
<< metal1 >>
rect 40 -5 60 5
<< properties >>
string topsal_axis 0
<< end >>
