package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study length_law.tcl]

# Ratios that the hand law itself gives for a factor and a shift
proc made {kit type gates factor shift} {
    set vdd [sizing::use_law $kit ss]
    set lmin [kits::value $kit lmin]
    lmap gate $gates {
        expr {$factor * [sizing::current $type 1.0 $lmin $gate [expr {$vdd / 2.0}] $shift] \
            / [sizing::current $type 1.0 $lmin $gate [expr {$vdd / 2.0}] 0.0]}
    }
}

test length_law-1.1 {a known factor and a negative shift come back} -body {
    set gates {0.85 1.0 1.2 1.62}
    lassign [length_law::fit sky130 n $gates [made sky130 n $gates 0.70 -0.02]] factor shift error
    list [format %.2f $factor] [format %.3f $shift] [expr {$error < 1e-6}]
} -result {0.70 -0.020 1}

test length_law-1.2 {a known factor above 1 and a positive shift come back} -body {
    set gates {0.55 0.70 0.90 1.08}
    lassign [length_law::fit ihp n $gates [made ihp n $gates 1.10 0.03]] factor shift error
    list [format %.2f $factor] [format %.3f $shift]
} -result {1.10 0.030}

test length_law-1.3 {gates and ratios of unequal counts fail} -body {
    length_law::fit sky130 n {0.85 1.0} {0.7}
} -returnCodes error -result {a fit needs two or more gate voltages, each with its ratio}

test length_law-1.4 {a ratio that is not positive fails} -body {
    length_law::fit sky130 n {0.85 1.0} {0.7 -0.1}
} -returnCodes error -result {'-0.1' is not a positive current ratio}

test length_law-1.5 {a garbled ratio fails} -body {
    length_law::fit sky130 n {0.85 1.0} {0.7 nan}
} -returnCodes error -result {'nan' is not a positive current ratio}

test length_law-2.1 {the deck holds a short and a long device of one width, and one ratio a gate} -body {
    set deck [length_law::deck sky130 n 0.30 {0.85 1.0} 2.1]
    list [regexp {\nXshort d g s b sky130_fd_pr__nfet_01v8 w=2.1 l=0.15\n} $deck] \
        [regexp {\nXlong dl g s b sky130_fd_pr__nfet_01v8 w=2.1 l=0.30\n} $deck] [regexp -all {\nprint ratio\d} $deck]
} -result {1 1 2}

test length_law-2.2 {a pmos gate is taken below its source at the supply} -body {
    regexp {\nalter vg 0.58} [length_law::deck ihp p 0.26 {0.5} 1.0]
} -result 1

test length_law-3.1 {a type other than n or p fails} -body {
    length_law::main {--kit sky130 --type q --length 0.30 --gates 1.0}
} -returnCodes error -result {--type is n or p, not 'q'}

test length_law-3.2 {a missing length fails} -body {
    length_law::main {--kit sky130 --gates 1.0}
} -returnCodes error -result {--kit, --length and --gates are required}

cleanupTests
