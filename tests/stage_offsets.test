package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study stage_offsets.tcl]
source [file join $root model additive.tcl]

set printed "stage tt: tpd_ps=148.8, skew_straight_rise_ps=-0.1814 and 17 more
row stage_skew_straight_rise, met: -0.1814 ps (at least -0.05, at most 0.05) at tt
row stage_skew_straight_fall, missed: -0.108 ps (at least -0.05, at most 0.05) at tt
row stage_skew_crossed_rise, met: -0.1387 ps (at least -0.05, at most 0.05) at tt
row stage_skew_crossed_fall, met: -0.047 ps (at least -0.05, at most 0.05) at tt
row stage_skew_straight_rise, met: -0.2756 ps (at least -0.05, at most 0.05) at ss
row stage_skew_straight_fall, met: -0.173 ps (at least -0.05, at most 0.05) at ss
row stage_skew_crossed_rise, met: -0.2145 ps (at least -0.05, at most 0.05) at ss
row stage_skew_crossed_fall, met: -0.049 ps (at least -0.05, at most 0.05) at ss"

# SKEWS
test stage_offsets-1.1 {the skews of one corner are taken from its rows} -body {
    stage_offsets::skews $printed ss
} -result {s_rise -0.2756 s_fall -0.173 c_rise -0.2145 c_fall -0.049}

test stage_offsets-1.2 {a corner that was not printed fails} -body {
    stage_offsets::skews $printed ff
} -returnCodes error -result {signoff sim printed 0 lines for row stage_skew_straight_rise at ff, expected one}

test stage_offsets-1.3 {a missing skew fails} -body {
    stage_offsets::skews [lindex [split $printed \n] 1] tt
} -returnCodes error -result {signoff sim printed 0 lines for row stage_skew_straight_fall at tt, expected one}

test stage_offsets-1.4 {a garbled row fails} -body {
    stage_offsets::skews "row stage_skew_straight_rise, met -0.18 at tt" tt
} -returnCodes error -result {stage at tt: 'row stage_skew_straight_rise, met -0.18 at tt' does not parse}

test stage_offsets-1.5 {a failed figure fails} -body {
    stage_offsets::skews "row stage_skew_straight_rise, missed: failed ps (at least -0.05, at most 0.05) at tt" tt
} -returnCodes error -result {stage at tt: stage_skew_straight_rise is 'failed', not a number}

test stage_offsets-1.6 {a row printed twice for one corner fails} -body {
    stage_offsets::skews "[lindex [split $printed \n] 1]\n[lindex [split $printed \n] 1]" tt
} -returnCodes error -result {signoff sim printed 2 lines for row stage_skew_straight_rise at tt, expected one}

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
