package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study delay_mc.tcl]
set cases [file join $root tests cases delay_mc]

proc element {name} {
    netlist::delay_element sky130 [netlist::load_sizes sky130 [file join $::cases $name]]
}

# Drain, gate and source of a device line
proc terminals {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return [lrange $line 1 3]
        }
    }
    return "no $name"
}

# ELEMENT
test delay_mc-1.1 {after a non-inverting stage the carry inverter takes the rising race edge first} -body {
    set text [element sky130_element.tcl]
    list [terminals $text Xcarry_t_n] [terminals $text Xrestore_t_p] [terminals $text Xcarry_b_n]
} -result {{mid_t in_t vss} {out_t mid_t vdd} {mid_b in_b vss}}

test delay_mc-1.2 {after an inverting stage the restore inverter takes the falling race edge first} -body {
    set text [element sky130_element_inverting.tcl]
    list [terminals $text Xrestore_t_p] [terminals $text Xcarry_t_n]
} -result {{mid_t in_t vdd} {out_t mid_t vss}}

test delay_mc-1.3 {the two halves are images of each other, device for device} -body {
    set text [element sky130_element.tcl]
    set top {}
    set bottom {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)_([tb])_([np])\s+(.*)$} $line -> role half type rest]} {
            lappend [expr {$half eq "t" ? "top" : "bottom"}] [list $role $type [string map {_t _b} $rest]]
        }
    }
    expr {$top eq $bottom && [llength $top] == 4}
} -result 1

test delay_mc-1.4 {sizes without a delay element fail} -body {
    delay_mc::main [list --kit sky130 --condition {-40 1.62} --sizes [file join $cases sky130_no_element.tcl] \
        --out x.csv --folder runs]
} -returnCodes error -result {the sizes have no delay element}

# DECK AND OPTIONS
test delay_mc-2.1 {every copy has its driver, the element under test and a loading element} -body {
    set sizes [netlist::load_sizes sky130 [file join $cases sky130_element.tcl]]
    set deck [delay_mc::deck sky130 $sizes 3 "* header" [netlist::delay_element sky130 $sizes]]
    list [regexp -all -line {^xelement\d+ d(\d+) d\1 top\1 bottom\1 vdd 0 topsal_delay_element$} $deck] \
        [regexp -all -line {^xload\d+ top(\d+) bottom\1 } $deck] \
        [regexp -all -line {^Xdriver_[np]\d+ } $deck]
} -result {3 3 6}

test delay_mc-2.2 {each run measures the input and both outputs on both edges, the same way as the input} -body {
    set lines [delay_mc::run_lines ref 1 25 1.8]
    list [lsearch -inline $lines {meas tran ref_rise_top_0 *}] [lsearch -inline $lines {meas tran ref_fall_bottom_0 *}]
} -result {{meas tran ref_rise_top_0 when v(top0)=0.9 rise=1} {meas tran ref_fall_bottom_0 when v(bottom0)=0.9 fall=1}}

test delay_mc-2.3 {two copies fail} -body {
    delay_mc::simulate sky130 tt 2 1 {25 1.8} {-40 1.62} runs {} {}
} -returnCodes error -result {the delay element Monte Carlo needs at least 3 copies, not 2}

test delay_mc-2.4 {a condition without its supply fails} -body {
    delay_mc::main {--kit sky130 --condition -40 --out x.csv --folder runs}
} -returnCodes error -result {--reference and --condition each take a temperature and a supply}

test delay_mc-2.5 {an unknown kit fails} -body {
    delay_mc::main {--kit nokit --condition {-40 1.62} --out x.csv --folder runs}
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

# TABLE
test delay_mc-3.1 {a table names the element non-inverting, and the model draws a delay from it} -body {
    set path [file join [tcltest::temporaryDirectory] delay_mc_[pid] element.csv]
    set rows {{0 1.0 -0.5 1.1 -0.6} {1 -1.0 0.5 -1.2 0.4} {2 0.5 0.0 0.6 0.1}}
    set delays {rise_ref {100 101 102} fall_ref {90 91 92} rise_cond {120 121 122} fall_cond {95 96 97}}
    delay_mc::write $path sky130 tt 1 {25 1.8} {-40 1.62} $rows $delays "element text"
    source [file join $root model additive.tcl]
    set table [additive::read_delay_table $path]
    list [dict get $table metadata element] [dict get $table metadata delay_rise_ref_ps] [llength [dict get $table rows]] \
        [dict exists [additive::delay_fit $table 3] lower]
} -result {non-inverting 101.000 3 1}

file delete -force [file join [tcltest::temporaryDirectory] delay_mc_[pid]]
cleanupTests
