package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study spice.tcl]
set folder [file join [tcltest::temporaryDirectory] spice_[pid]]

# A deck that prints one number, after a transient whose length makes the decks finish out of order
proc printing {value stop} {
    return "* prints $value\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n $stop\necho figure = $value\n.endc\n.end"
}

test spice-1.1 {parallel runs return what each deck printed, in the order of the decks} -body {
    set decks [list [list [file join $folder one] [printing 1 20u]] [list [file join $folder two] [printing 2 1u]] \
        [list [file join $folder three] [printing 3 5u]]]
    lmap output [spice::run_parallel sky130 order 2 $decks] {dict get [spice::values $output] figure}
} -result {1 2 3}

test spice-1.2 {a deck with an error fails the runs, naming its folder} -body {
    spice::run_parallel sky130 broken 2 [list [list [file join $folder good] [printing 1 1u]] \
        [list [file join $folder bad] "* bad\nv1 a 0 1\nx1 a nosuchcell\n.control\nop\n.endc\n.end"]]
} -returnCodes error -match glob -result {*bad*}

test spice-1.3 {no decks give no outputs} -body {
    spice::run_parallel sky130 none 2 {}
} -result {}

file delete -force $folder
cleanupTests
