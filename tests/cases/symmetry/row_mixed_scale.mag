magic
tech sky130A
magscale 1 1
timestamp 0
<< psubdiff >>
rect -50 100 300 110
rect -50 -110 300 -100
rect -50 -100 -40 100
rect 290 -100 300 100
use topsal_dummy  topsal_dummy_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -50 100 50
use topsal_stage  topsal_stage_0
timestamp 0
transform 1 0 50 0 1 0
box 0 -50 100 50
use topsal_stage  topsal_stage_1
timestamp 0
transform 1 0 100 0 1 0
box 0 -50 100 50
use topsal_dummy  topsal_dummy_1
timestamp 0
transform 1 0 150 0 1 0
box 0 -50 100 50
<< properties >>
string topsal_array 1
string topsal_axis 0
<< end >>
