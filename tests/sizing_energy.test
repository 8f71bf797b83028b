package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design sizing.tcl]
source [file join $root study spice.tcl]
set cases [file join $root tests cases delay_mc]
set folder [file join [tcltest::temporaryDirectory] sizing_energy_[pid]]
set tolerance 0.20

# A cell in the middle of a row of three draws its own supply, so the charge it takes over one
# evaluation (launch rising, then falling) times the supply is its energy. The hand figure
# counts each cell's input gates and its own junctions, which in a row of equal cells is the
# same sum. The arbiter's inputs come from ramps 30 ps apart, in_t first.
proc simulated {kit sizes cell} {
    set vdd [kits::value $kit vdd]
    set lines [list "* energy of one $cell" [spice::header $kit tt 1 25 $vdd 0]]
    set ramp "pwl(0 0 100p 0 150p {vdd} 3n {vdd} 3.05n 0)"
    set stop 6n
    # the drawn delay takes over 1 ns an edge, so its cells get the time to settle
    if {$cell eq "delay"} {
        set ramp "pwl(0 0 100p 0 150p {vdd} 8n {vdd} 8.05n 0)"
        set stop 16n
    }
    switch -- $cell {
        stage {
            lappend lines [netlist::stage $kit $sizes] "vsupply vdd 0 {vdd}" "vcell vcell 0 {vdd}" "vin in 0 $ramp"
            lappend lines "x1 in in 0 a_t a_b vdd 0 topsal_stage" "x2 a_t a_b 0 b_t b_b vcell 0 topsal_stage" \
                "x3 b_t b_b 0 c_t c_b vdd 0 topsal_stage"
        }
        element {
            lappend lines [netlist::delay_element $kit $sizes] "vsupply vdd 0 {vdd}" "vcell vcell 0 {vdd}" "vin in 0 $ramp"
            lappend lines "x1 in in a_t a_b vdd 0 topsal_delay_element" "x2 a_t a_b b_t b_b vcell 0 topsal_delay_element" \
                "x3 b_t b_b c_t c_b vdd 0 topsal_delay_element"
        }
        delay {
            lappend lines [netlist::delay $kit $sizes] "vsupply vdd 0 {vdd}" "vcell vcell 0 {vdd}" "vin in 0 $ramp"
            lappend lines "x1 in in a_t a_b vdd 0 topsal_delay" "x2 a_t a_b b_t b_b vcell 0 topsal_delay" \
                "x3 b_t b_b c_t c_b vdd 0 topsal_delay"
        }
        arbiter {
            lappend lines [netlist::arbiter $kit $sizes] "vcell vcell 0 {vdd}" "vin_t in_t 0 $ramp" \
                "vin_b in_b 0 pwl(0 0 130p 0 180p {vdd} 3n {vdd} 3.05n 0)"
            lappend lines "x2 in_t in_b r rb vcell 0 topsal_arbiter"
        }
    }
    lappend lines ".control" "set num_threads=1" "tran 1p $stop" "meas tran charge integ i(vcell) from=0 to=$stop" \
        "let energy = -charge*$vdd*1e15" "echo figure_energy = \$&energy" ".endc" ".end"
    set values [spice::values [spice::run $kit [file join $::folder $kit$cell] energy [join $lines \n]]]
    if {![dict exists $values figure_energy]} {
        error "the $cell run printed no energy"
    }
    dict get $values figure_energy
}

proc arbiter_quiet {net} {
    expr {[sizing::loser_quiet $net] || $net in {in_t in_b}}
}

proc hand {kit sizes cell} {
    set vdd [kits::value $kit vdd]
    switch -- $cell {
        stage {set text [netlist::stage $kit $sizes]; set quiet sizing::path_quiet}
        element {set text [netlist::delay_element $kit $sizes]; set quiet sizing::supply_net}
        delay {set text [netlist::delay $kit $sizes]; set quiet sizing::supply_net}
        arbiter {set text [netlist::arbiter $kit $sizes]; set quiet arbiter_quiet}
    }
    expr {[dict get [sizing::tally $kit $text $quiet] capacitance_ff] * $vdd * $vdd}
}

# The drawn delay is compared on the design's own sizes, the other cells on the study's case.
proc compare {kit cell} {
    if {$cell eq "delay"} {
        set sizes [netlist::load_sizes $kit]
    } else {
        set sizes [netlist::load_sizes $kit [file join $::cases ${kit}_element.tcl]]
    }
    set by_hand [hand $kit $sizes $cell]
    set by_simulation [simulated $kit $sizes $cell]
    puts [format "%s %s: hand %.2f fJ, simulated %.2f fJ, ratio %.3f" $kit $cell $by_hand $by_simulation \
        [expr {$by_hand / $by_simulation}]]
    set ratio [expr {$by_hand / $by_simulation}]
    if {$ratio > 1.0 + $::tolerance || $ratio < 1.0 / (1.0 + $::tolerance)} {
        return "hand $by_hand fJ against simulated $by_simulation fJ"
    }
    return ok
}

# HAND ENERGY AGAINST SIMULATION
foreach kit {sky130 ihp} {
    foreach cell {stage element delay arbiter} {
        test sizing_energy-$kit-$cell "the hand energy of the $kit $cell against its supply charge" -body {
            compare $kit $cell
        } -result ok
    }
}

# PARTS OF THE CORE
test sizing_energy-2.1 {the core's energy is the sum of its parts, and the delay grows with its elements} -body {
    set sizes [netlist::load_sizes sky130 [file join $cases sky130_element.tcl]]
    set two [sizing::core_energy sky130 $sizes 2]
    set four [sizing::core_energy sky130 $sizes 4]
    set sum 0.0
    foreach part {stages delays arbiters select launch} {
        set sum [expr {$sum + [dict get $two $part]}]
    }
    list [expr {abs($sum - [dict get $two total]) < 1e-9}] \
        [format %.3f [expr {[dict get $four delays] / [dict get $two delays]}]] \
        [expr {[dict get $four stages] == [dict get $two stages]}]
} -result {1 2.000 1}

test sizing_energy-2.2 {no elements leave the delay out, and sizes without an element need none} -body {
    set sizes [netlist::load_sizes sky130 [file join $cases sky130_no_element.tcl]]
    list [dict get [sizing::core_energy sky130 $sizes 0] delays] [catch {sizing::core_energy sky130 $sizes 2}]
} -result {0.0 1}

test sizing_energy-2.4 {stage elements cost a stage each, and another element fails} -body {
    set sizes [netlist::load_sizes sky130 [file join $cases sky130_element.tcl]]
    set parts [sizing::core_energy sky130 $sizes 4 stage]
    list [format %.3f [expr {[dict get $parts delays] / [dict get $parts stages] * 32 / 16}]] \
        [catch {sizing::core_energy sky130 $sizes 4 inverter}]
} -result {1.000 1}

test sizing_energy-2.3 {the losing half's latch node and output are held, its input buffer is not} -body {
    lmap net {q_b x_b rb q_t x_t r sensed_b driven_b vdd} {sizing::loser_quiet $net}
} -result {1 1 1 0 0 0 0 0 1}

file delete -force $folder
cleanupTests
