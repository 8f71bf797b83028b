set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design sizing.tcl]

namespace eval stage_cost {}

# Switched capacitance, energy and device area of one stage from its netlist, the select nets
# held still
proc stage_cost::tally {kit text} {
    set cost [sizing::tally $kit $text sizing::path_quiet]
    set vdd [kits::value $kit vdd]
    # every switched node is charged once and discharged once in an evaluation
    dict set cost energy_fj [expr {[dict get $cost capacitance_ff] * $vdd * $vdd}]
}

proc stage_cost::main {arguments} {
    set options [dict create --kit "" --sizes ""]
    if {[llength $arguments] % 2} {
        error "options come in pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set kit [dict get $options --kit]
    if {$kit eq ""} {
        error "--kit is required"
    }
    kits::get $kit
    set sizes [netlist::load_sizes $kit [dict get $options --sizes]]
    set cost [tally $kit [netlist::stage $kit $sizes]]
    puts "kit = $kit"
    puts "topology = [netlist::topology $sizes]"
    puts "devices = [dict get $cost devices]"
    foreach key {capacitance_ff energy_fj area_um2} {
        puts [format "%s = %.2f" $key [dict get $cost $key]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stage_cost::main $argv} message]} {
        puts stderr "study/stage_cost.tcl: $message"
        exit 1
    }
}
