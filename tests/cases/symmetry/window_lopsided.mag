magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 10 10 90 30
<< metal2 >>
rect 10 -30 90 -10
<< properties >>
string topsal_axis 0
string topsal_windows 0.000 -0.200 0.500 0.150
<< end >>
