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

# DRAWN CELLS
test delay_mc-4.1 {every copy of the drawn delay has a driving stage, the cell and a loading stage; the launch buffer no driver} -body {
    set delay [delay_mc::cell_deck sky130 topsal_delay 3 "* header" "* cells"]
    set launch [delay_mc::cell_deck sky130 topsal_launch 3 "* header" "* cells"]
    list [regexp -all -line {^xdriver(\d+) launch launch 0 in_top\1 in_bottom\1 vdd 0 topsal_stage$} $delay] \
        [regexp -all -line {^xcell(\d+) in_top\1 in_bottom\1 top\1 bottom\1 vdd 0 topsal_delay$} $delay] \
        [regexp -all -line {^xload(\d+) top\1 bottom\1 0 load_top\1 load_bottom\1 vdd 0 topsal_stage$} $delay] \
        [regexp -all -line {^xdriver} $launch] [regexp -all -line {^xcell(\d+) launch top\1 bottom\1 vdd 0 topsal_launch$} $launch]
} -result {3 3 3 0 3}

# Times in s: the top path's input 1 ps after the bottom's and its output 3 ps after, so the top
# path is 2 ps slower; the same copy with the paths exchanged gives -2 ps.
proc delay_values {top_in bottom_in top_out bottom_out} {
    set values {}
    foreach run {ref cond} {
        foreach edge {rise fall} {
            dict set values ${run}_${edge}_in_top_0 $top_in
            dict set values ${run}_${edge}_in_bottom_0 $bottom_in
            dict set values ${run}_${edge}_top_0 $top_out
            dict set values ${run}_${edge}_bottom_0 $bottom_out
        }
    }
    return $values
}

test delay_mc-4.2 {a delay copy's difference is its two paths' own delays apart, in either order} -body {
    set slow_top [delay_mc::cell_rows topsal_delay [delay_values 101e-12 100e-12 1103e-12 1100e-12] 5 1]
    set slow_bottom [delay_mc::cell_rows topsal_delay [delay_values 100e-12 101e-12 1100e-12 1103e-12] 5 1]
    list [lmap value [lindex $slow_top 0 0] {format %.3f $value}] [lmap value [lindex $slow_bottom 0 0] {format %.3f $value}] \
        [format %.1f [lindex [dict get [lindex $slow_top 1] fall_ref] 0]]
} -result {{5.000 2.000 2.000 2.000 2.000} {5.000 -2.000 -2.000 -2.000 -2.000} 1001.0}

test delay_mc-4.3 {a launch copy's difference is its outputs' arrivals apart} -body {
    set values {}
    foreach run {ref cond} {
        foreach edge {rise fall} {
            dict set values ${run}_${edge}_launch_0 100e-12
            dict set values ${run}_${edge}_top_0 160e-12
            dict set values ${run}_${edge}_bottom_0 [expr {$edge eq "rise" ? 161e-12 : 159e-12}]
        }
    }
    lmap value [lindex [delay_mc::cell_rows topsal_launch $values 0 1] 0 0] {format %.3f $value}
} -result {0.000 -1.000 1.000 -1.000 1.000}

test delay_mc-4.4 {a measure that ngspice did not print fails} -body {
    set values [delay_values 101e-12 100e-12 1103e-12 1100e-12]
    dict unset values cond_fall_top_0
    delay_mc::cell_rows topsal_delay $values 0 1
} -returnCodes error -result {the cell Monte Carlo printed no cond_fall_top_0}

test delay_mc-4.5 {a netlist without the cell or without the stage fails} -body {
    list [catch {delay_mc::simulate_cell sky130 tt topsal_delay 3 1 {25 1.8} {-40 1.62} runs ".subckt topsal_stage a\n.ends"} first] $first \
        [catch {delay_mc::simulate_cell sky130 tt topsal_launch 3 1 {25 1.8} {-40 1.62} runs ".subckt topsal_launch a\n.ends"} second] $second
} -result {1 {the netlist holds no subcircuit topsal_delay} 1 {the netlist holds no subcircuit topsal_stage}}

test delay_mc-4.6 {another cell, a cell without a netlist and a missing netlist fail} -body {
    lmap options [list {--cell topsal_stage} {--cell topsal_delay} {--cell topsal_delay --netlist nofile.spice}] {
        catch {delay_mc::main [concat {--kit sky130 --condition {-40 1.62} --out x.csv --folder runs} $options]} message
        set message
    }
} -result {{--cell is element, topsal_delay or topsal_launch, not 'topsal_stage'} {--cell topsal_delay needs --netlist, a file with the cell and topsal_stage} {no netlist nofile.spice}}

file delete -force [file join [tcltest::temporaryDirectory] delay_mc_[pid]]
cleanupTests
