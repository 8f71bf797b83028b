magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string topsal_axis 0
<< end >>
