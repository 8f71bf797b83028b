package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study stage_offsets.tcl]
source [file join $root model additive.tcl]

set printed "stage tt: tpd_ps=148.8, skew_straight_rise_ps=-0.1814, skew_straight_fall_ps=-0.108, skew_crossed_rise_ps=-0.1387, skew_crossed_fall_ps=-0.047
stage ss: tpd_ps=247.04, skew_straight_rise_ps=-0.2756, skew_straight_fall_ps=-0.173, skew_crossed_rise_ps=-0.2145, skew_crossed_fall_ps=-0.049"

# SKEWS
test stage_offsets-1.1 {the skews of one corner are taken from its line} -body {
    stage_offsets::skews $printed ss
} -result {s_rise -0.2756 s_fall -0.173 c_rise -0.2145 c_fall -0.049}

test stage_offsets-1.2 {a corner that was not printed fails} -body {
    stage_offsets::skews $printed ff
} -returnCodes error -result {signoff sim printed 0 lines for the stage at ff, expected one}

test stage_offsets-1.3 {a missing skew fails} -body {
    stage_offsets::skews "stage tt: tpd_ps=148.8, skew_straight_rise_ps=-0.1814" tt
} -returnCodes error -result {stage at tt: no skew_straight_fall_ps}

test stage_offsets-1.4 {a garbled pair fails} -body {
    stage_offsets::skews "stage tt: tpd_ps=148.8, skew_straight_rise_ps -0.18" tt
} -returnCodes error -result {stage at tt: 'skew_straight_rise_ps -0.18' is not a name=value pair}

test stage_offsets-1.5 {a failed figure fails} -body {
    stage_offsets::skews "stage tt: skew_straight_rise_ps=failed, skew_straight_fall_ps=0, skew_crossed_rise_ps=0, skew_crossed_fall_ps=0" tt
} -returnCodes error -result {stage at tt: skew_straight_rise_ps is 'failed', not a number}

# FILE
test stage_offsets-2.1 {the file is read by the model, with every stage and no arbiter offset} -body {
    set path [file join [tcltest::temporaryDirectory] offsets_[pid].txt]
    set channel [open $path w]
    puts -nonewline $channel [stage_offsets::text [stage_offsets::skews $printed tt] "a test"]
    close $channel
    set offsets [additive::read_offsets $path]
    file delete $path
    list [lsort -unique [dict get $offsets c_rise]] [llength [dict get $offsets s_fall]] [dict get $offsets arbiter] [dict get $offsets final]
} -result {-0.1387 32 {0.0 0.0 0.0 0.0} 0.0}

cleanupTests
