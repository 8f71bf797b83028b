set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root netlist cells.tcl]
source [file join $root design sizing.tcl]

namespace eval stage_cost {}

# The select nets hold still during a race, so only the path nets are switched.
proc stage_cost::quiet {net} {
    expr {$net in {vdd vss c} || [regexp {^s_|^sb_} $net]}
}

# Switched capacitance and device area of one stage from its netlist. Every device adds its gate
# capacitance where its gate is switched and a junction where a source or drain is, and a device
# counts with its stage, so a chain of stages adds up without counting a node twice.
proc stage_cost::tally {kit text} {
    set prefix [kits::value $kit device_prefix]
    set models [dict create [kits::value $kit nmos] n [kits::value $kit pmos] p]
    set diffusion [kits::value $kit diffusion_length]
    set capacitance 0.0
    set area 0.0
    set devices 0
    foreach line [split $text \n] {
        if {![regexp "^\[$prefix\]" $line]} {
            continue
        }
        if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)\s(.*)$} $line -> drain gate source model tail]} {
            error "an unreadable device line: $line"
        }
        if {![dict exists $models $model]} {
            error "model '$model' is neither of the kit's devices: $line"
        }
        set type [dict get $models $model]
        foreach key {w l} {
            if {![regexp "(?:^|\\s)$key=(\[0-9.eE+-\]+)" $tail -> $key] || ![string is double -strict [set $key]]} {
                error "no $key= in: $line"
            }
        }
        if {![quiet $gate]} {
            set capacitance [expr {$capacitance + [sizing::gate $kit $type $w $l]}]
        }
        foreach net [list $drain $source] {
            if {![quiet $net]} {
                set capacitance [expr {$capacitance + [sizing::number $kit cj_$type] * $w}]
            }
        }
        set area [expr {$area + $w * ($l + 2.0 * $diffusion)}]
        incr devices
    }
    if {!$devices} {
        error "the netlist has no devices of kit '$kit'"
    }
    set vdd [kits::value $kit vdd]
    # every switched node is charged once and discharged once in an evaluation
    dict create capacitance_ff $capacitance energy_fj [expr {$capacitance * $vdd * $vdd}] area_um2 $area devices $devices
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
