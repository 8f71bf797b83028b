package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study arbiter_mc.tcl]
set cases [file join $root tests cases arbiter_mc]

# ngspice stand-in: what one chunk prints at condition 0 for copies given as the input skews
# (ps) at the last upper and lower bound and the counts of decisions each way
proc printed {copies {leave ""}} {
    set lines {}
    set copy 0
    foreach {high low highs lows} $copies {
        foreach name {high_skew low_skew highs lows} value [list [expr {$high * 1e-12}] [expr {$low * 1e-12}] $highs $lows] {
            if {"c0_$name$copy" ne $leave} {
                lappend lines "c0_$name$copy = $value"
            }
        }
        incr copy
    }
    return [spice::values [join $lines \n]]
}

# BALANCE POINTS
test arbiter_mc-1.1 {the balance point lies halfway between the skews of the last two bounds, either sign} -body {
    lmap point [arbiter_mc::points [printed {1.10 0.94 3 4 -2.30 -2.46 5 2}] 2 0] {format %.3f $point}
} -result {1.020 -2.380}

test arbiter_mc-1.2 {a copy that never decided for in_t has its balance point outside the bracket} -body {
    arbiter_mc::points [printed {0 -9.9 0 7}] 1 0
} -returnCodes error -result {copy 0 at condition 0 never decided for in_t, so its balance point lies outside the bracket}

test arbiter_mc-1.3 {a copy that never decided for in_b fails the same way} -body {
    arbiter_mc::points [printed {9.9 0 7 0}] 1 0
} -returnCodes error -result {copy 0 at condition 0 never decided for in_b, so its balance point lies outside the bracket}

test arbiter_mc-1.4 {bounds whose skews are in the wrong order fail} -body {
    arbiter_mc::points [printed {0.90 1.10 3 4}] 1 0
} -returnCodes error -result {copy 0 at condition 0: the input skew is 0.9 ps at the upper bound and 1.1 ps at the lower}

test arbiter_mc-1.5 {a missing measure fails} -body {
    arbiter_mc::points [printed {1.10 0.94 3 4} c0_lows0] 1 0
} -returnCodes error -result {copy 0 printed no c0_lows0}

test arbiter_mc-1.6 {a garbled value is not read} -body {
    arbiter_mc::points [spice::values "c0_high_skew0 = 1e-12\nc0_low_skew0 = x\nc0_highs0 = 3\nc0_lows0 = 4"] 1 0
} -returnCodes error -result {copy 0 printed no c0_low_skew0}

test arbiter_mc-1.7 {another condition's values do not stand in} -body {
    arbiter_mc::points [printed {1.10 0.94 3 4}] 1 1
} -returnCodes error -result {copy 0 printed no c1_high_skew0}

# CONTROL
test arbiter_mc-2.1 {each condition sets its supply and temperature and takes one centring and every bisection transient} -body {
    set text [arbiter_mc::control 2 {{25 1.8} {-40 1.62}}]
    list [llength [regexp -all -inline -line {^tran } $text]] \
        [regexp -all -inline -line {^alterparam vdd=.*$} $text] \
        [lsort -unique [regexp -all -inline -line {^option temp=.*$} $text]]
} -result [list [expr {2 * (1 + $arbiter_mc::steps)}] {{alterparam vdd=1.8} {alterparam vdd=1.62}} {{option temp=-40} {option temp=25}}]

test arbiter_mc-2.2 {every measure name is printed once} -body {
    set names [regexp -all -inline -line {^meas tran (\S+)} [arbiter_mc::control 3 {{25 1.8} {-40 1.62} {100 1.98}}]]
    set names [lmap {line name} $names {set name}]
    expr {[llength $names] == [llength [lsort -unique $names]]}
} -result 1

test arbiter_mc-2.3 {the bracket is centred on the launch skew that levels the inputs} -body {
    set text [arbiter_mc::control 1 {{25 1.8}}]
    list [regexp -line {^let const\.centre\[0\] = c0_zero_t0 - c0_zero_b0$} $text] \
        [regexp -line "^let const.low = const.centre - [expr {$arbiter_mc::span_ps * 1e-12}]$" $text]
} -result {1 1}

# CELLS AND OPTIONS
test arbiter_mc-3.1 {a netlist without the arbiter fails} -body {
    arbiter_mc::cells sky130 "" [file join $cases stage_only.spice]
} -returnCodes error -match glob -result {netlist */stage_only.spice: no topsal_arbiter subcircuit}

test arbiter_mc-3.2 {a missing netlist fails} -body {
    arbiter_mc::cells sky130 "" [file join $cases missing.spice]
} -returnCodes error -match glob -result {netlist */missing.spice: no such file}

test arbiter_mc-3.3 {a netlist with both cells gives each subcircuit whole} -body {
    lmap part [arbiter_mc::cells sky130 "" [file join $cases both.spice]] {
        list [lindex [split $part \n] 0] [lindex [split $part \n] end]
    }
} -result {{{.subckt topsal_stage in_t in_b c out_t out_b vdd vss} .ends} {{.subckt topsal_arbiter in_t in_b r rb vdd vss} .ends}}

test arbiter_mc-3.4 {conditions must come in pairs} -body {
    arbiter_mc::main {--kit sky130 --conditions {-40 1.62 100} --out x%d.csv --folder runs}
} -returnCodes error -result {--conditions takes pairs of a temperature and a supply, at least one}

test arbiter_mc-3.5 {one copy fails} -body {
    arbiter_mc::simulate sky130 tt 1 101 {{25 1.8}} "" runs 1
} -returnCodes error -result {the arbiter Monte Carlo needs at least 2 copies, not 1}

test arbiter_mc-3.6 {an unknown kit fails} -body {
    arbiter_mc::main {--kit nokit --conditions {-40 1.62} --out x%d.csv --folder runs}
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

# TABLES
test arbiter_mc-4.1 {a table holds the reference and one condition's column, with the hashes, and the model reads it} -body {
    set path [file join [tcltest::temporaryDirectory] arbiter_mc_[pid] arbiters.csv]
    arbiter_mc::write $path sky130 tt 101 {25 1.8} {100 1.98} {{0 0.5 0.1 0.7} {1 -0.25 -0.3 -0.2}} 3 \
        {netlist_hash aaa stage_hash bbb}
    source [file join $root model additive.tcl]
    set table [additive::read_arbiter_table $path]
    list [dict get $table rows] [dict get $table metadata stage_hash] [dict get $table metadata condition]
} -result {{{0.5 0.7} {-0.25 -0.2}} bbb {100 1.98}}

file delete -force [file join [tcltest::temporaryDirectory] arbiter_mc_[pid]]
cleanupTests
