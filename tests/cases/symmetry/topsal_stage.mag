magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 40 -10 60 10
<< properties >>
string topsal_axis 0
<< end >>
