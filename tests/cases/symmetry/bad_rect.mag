magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 10 x 30
rect 0 -30 100 -10
<< properties >>
string topsal_axis 0
<< end >>
