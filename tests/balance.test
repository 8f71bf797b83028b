package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study balance.tcl]

# ngspice stand-in: what one chunk prints for copies with the given input skews (ps) at the
# upper and the lower bound, and the decision (r - rb) at each
proc printed {copies {leave ""}} {
    set lines {}
    set copy 0
    foreach {high low decide_high decide_low} $copies {
        foreach bound {high low} skew [list $high $low] decision [list $decide_high $decide_low] {
            set t 700e-12
            set b [expr {$t + $skew * 1e-12}]
            foreach name [list ${bound}_t$copy ${bound}_b$copy ${bound}_decision$copy] \
                    value [list $t $b $decision] {
                if {$name ne $leave} {
                    lappend lines "$name = $value"
                }
            }
        }
        incr copy
    }
    return [spice::values [join $lines \n]]
}

# BALANCE POINTS
test balance-1.1 {the balance point lies halfway between the skews at the two bounds} -body {
    lmap point [balance::points [printed {2.3 1.7 1.62 -1.62 -4.1 -4.5 1.62 -1.62}] 2] {format %.3f $point}
} -result {2.000 -4.300}

test balance-1.2 {a copy that decides for in_b at its upper bound fails} -body {
    balance::points [printed {2.3 1.7 -1.62 -1.62}] 1
} -returnCodes error -result {copy 0 did not decide for in_t at its high bound (r - rb = -1.62 V)}

test balance-1.3 {a copy that decides for in_t at its lower bound fails} -body {
    balance::points [printed {2.3 1.7 1.62 1.62}] 1
} -returnCodes error -result {copy 0 did not decide for in_b at its low bound (r - rb = 1.62 V)}

test balance-1.4 {an undecided copy at a bound fails} -body {
    balance::points [printed {2.3 1.7 0 -1.62}] 1
} -returnCodes error -match glob -result {copy 0 did not decide for in_t at its high bound*}

test balance-1.5 {bounds whose input skews are in the wrong order fail} -body {
    balance::points [printed {1.7 2.3 1.62 -1.62}] 1
} -returnCodes error -match glob -result {copy 0: the skew at the inputs is 1.7 ps at the upper bound*}

test balance-1.6 {a missing measure fails} -body {
    balance::points [printed {2.3 1.7 1.62 -1.62} low_b0] 1
} -returnCodes error -result {copy 0 printed no low_b0}

test balance-1.7 {a missing copy fails} -body {
    balance::points [printed {2.3 1.7 1.62 -1.62}] 2
} -returnCodes error -result {copy 1 printed no high_t1}

test balance-1.8 {a garbled value is not read as a number} -body {
    balance::points [spice::values "high_t0 = 7e-10\nhigh_b0 = x\nhigh_decision0 = 1.62"] 1
} -returnCodes error -result {copy 0 printed no high_b0}

# STATISTICS
test balance-2.1 {the sample sigma of known values} -body {
    format %.4f [balance::sigma {1 2 3 4}]
} -result 1.2910

test balance-2.2 {one value gives no sigma} -body {
    balance::sigma {1.0}
} -returnCodes error -result {a sigma needs two values or more, not 1}

# DECK
test balance-3.1 {every copy has its own skew, stages and arbiter} -body {
    set deck [balance::deck 3 "* header" "* cells"]
    list [regexp -all {\nXarbiter\d } $deck] [regexp -all {\n\.param skew\d=0} $deck] \
        [regexp -all {topsal_stage} $deck]
} -result {3 3 6}

test balance-3.2 {the bounds are checked outside the bracket, on both sides} -body {
    set text [balance::control 1 1.62]
    list [regexp {const\.high\[0\] \+ 3e-13} $text] [regexp {const\.low\[0\] \+ -3e-13} $text]
} -result {1 1}

# OPTIONS
test balance-4.1 {a kit is required} -body {
    balance::main {}
} -returnCodes error -result {--kit is required}

test balance-4.2 {an unknown kit fails} -body {
    balance::main {--kit nokit}
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test balance-4.3 {one sample is too few} -body {
    balance::main {--kit sky130 --samples 1}
} -returnCodes error -result {--samples needs 2 or more for a sigma}

test balance-4.4 {an unknown netlist fails} -body {
    balance::main [list --kit sky130 --samples 2 --netlist drawn --folder [file join [tcltest::temporaryDirectory] balance_[pid]]]
} -returnCodes error -result {--netlist is extracted, schematic or trial, not 'drawn'}

test balance-4.5 {an unknown option fails} -body {
    balance::main {--kit sky130 --copies 3}
} -returnCodes error -result {unknown option --copies}

cleanupTests
