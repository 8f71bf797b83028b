package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study arbiter_parts.tcl]

set arbiter {* extracted
.subckt topsal_arbiter in_t in_b r rb vdd vss
X0 sensed_t in_t vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.3
X1 sensed_t in_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 x_t q_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 q_t driven_t x_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
Cw0 in_t vss 1e-16
.ends}

# VARIANTS
test parts-1.1 {an nfet's gate is lowered behind a source in a renamed copy} -body {
    set text [parts::variant sky130 $arbiter topsal_arbiter_sense_n sense_n 0.02]
    list [regexp {\.subckt topsal_arbiter_sense_n in_t in_b r rb vdd vss} $text] \
        [regexp {\nVshift shifted_gate in_t -0.02\n} $text] \
        [regexp {\nX0 sensed_t shifted_gate vss vss } $text] [regexp {\nX1 sensed_t in_t vdd} $text]
} -result {1 1 1 1}

test parts-1.2 {a pfet's gate is raised} -body {
    regexp {\nVshift shifted_gate in_t 0.02\n} [parts::variant sky130 $arbiter a sense_p 0.02]
} -result 1

test parts-1.3 {a device whose drain sits on its source side is still found} -body {
    regexp {\nX3 q_t shifted_gate x_t vss } [parts::variant sky130 $arbiter a latch_in_n 0.02]
} -result 1

test parts-1.4 {a device that is not in the netlist fails} -body {
    parts::variant sky130 $arbiter a drive_p 0.02
} -returnCodes error -result {no device of topsal_arbiter matches drive_p (drain driven_t, gate sensed_t)}

test parts-1.5 {two devices that match one role fail} -body {
    parts::variant sky130 "$arbiter\nX9 sensed_t in_t vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.3" a sense_n 0.02
} -returnCodes error -result {two devices of topsal_arbiter match sense_n}

test parts-1.6 {a netlist without the arbiter fails} -body {
    parts::cell_text ".subckt topsal_stage a b\n.ends" topsal_arbiter
} -returnCodes error -result {the netlist has no subcircuit topsal_arbiter}

test parts-1.7 {a cell's text ends at its own .ends, before the next cell} -body {
    set text [parts::cell_text ".subckt topsal_stage a b\nX0 a b\n.ends\n$arbiter" topsal_stage]
    list [llength [split $text \n]] [string match *topsal_arbiter* $text]
} -result {3 0}

test parts-1.8 {a stage device is shifted in a renamed copy of the stage} -body {
    set stage ".subckt topsal_stage in_t in_b c out_t out_b vdd vss\nX4 out_t m_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends"
    set text [parts::variant sky130 $stage topsal_stage_last_out_p last_out_p 0.02]
    list [regexp {^\.subckt topsal_stage_last_out_p in_t} $text] [regexp {\nX4 out_t shifted_gate vdd vdd } $text]
} -result {1 1}

# TERMS
proc sizes {} {
    set size {w 1.0 l 0.15}
    set arbiter {}
    foreach device {sense_n sense_p drive_n drive_p latch_n latch_p} {
        dict set arbiter $device $size
    }
    return [dict create arbiter $arbiter stage [dict create out_n $size out_p $size]]
}

test parts-2.1 {a later balance point gives a positive sensitivity, an earlier one a negative} -body {
    set points [list 0.5 4.5 0.5 0.5 0.5 -1.5 0.5 0.5 0.5 0.5 0.5]
    set terms [parts::terms sky130 [sizes] $points]
    list [format %.3f [lindex [dict get $terms sense_n] 0]] [format %.3f [lindex [dict get $terms latch_in_n] 0]]
} -result {0.200 -0.100}

test parts-2.2 {a term is sqrt 2 times the sensitivity times the device's sigma} -body {
    set terms [parts::terms sky130 [sizes] [list 0 2 0 0 0 0 0 0 0 0 0]]
    lassign [dict get $terms sense_n] per_mv sigma part
    expr {abs($part - sqrt(2.0) * 0.1 * $sigma) < 1e-9}
} -result 1

test parts-2.3 {a missing balance point fails} -body {
    parts::terms sky130 [sizes] [list 0 2 0 0 0 0 0 0 0 0]
} -returnCodes error -result {10 balance points for 10 devices and the plain arbiter}

test parts-2.4 {an unknown kit fails} -body {
    parts::main {--kit nokit}
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

cleanupTests
