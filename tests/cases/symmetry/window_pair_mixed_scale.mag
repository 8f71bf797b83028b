magic
tech sky130A
magscale 1 1
timestamp 0
use window_exchanged  window_exchanged_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -30 300 30
use window_exchanged  window_exchanged_1
timestamp 0
transform 1 0 200 0 1 0
box 0 -30 300 30
<< properties >>
string topsal_axis 0
<< end >>
