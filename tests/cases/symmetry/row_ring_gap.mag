magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -100 200 600 220
rect -100 -220 600 -200
rect -100 -200 -80 200
rect 580 -200 600 -101
rect 580 -100 600 100
rect 580 101 600 200
use topsal_dummy  topsal_dummy_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -50 100 50
use topsal_stage  topsal_stage_0
timestamp 0
transform 1 0 100 0 1 0
box 0 -50 100 50
use topsal_stage  topsal_stage_1
timestamp 0
transform 1 0 200 0 1 0
box 0 -50 100 50
use topsal_dummy  topsal_dummy_1
timestamp 0
transform 1 0 300 0 1 0
box 0 -50 100 50
<< properties >>
string topsal_array 1
string topsal_axis 0
<< end >>
