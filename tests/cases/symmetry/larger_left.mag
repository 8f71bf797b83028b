magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 10 100 30
rect 0 -30 100 -10
rect 400 50 420 70
rect 600 50 602 60
<< properties >>
string topsal_axis 0
<< end >>
