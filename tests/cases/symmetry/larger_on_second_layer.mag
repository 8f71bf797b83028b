magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 10 100 30
rect 0 -30 100 -10
rect 400 50 402 60
<< metal2 >>
rect 500 50 520 70
<< properties >>
string topsal_axis 0
<< end >>
