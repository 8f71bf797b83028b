set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study stage_mc.tcl]
source [file join $root model additive.tcl]

# The planted fault widens one mux transistor of the stage next to the final arbiter.
# Its delay differences, without mismatch, become the last position's systematic
# offsets in the model, and the model gives the uniformity that the fault leaves.

namespace eval widening {
    variable device straight_n_t
}

# The stage's schematic with one device's width multiplied
proc widening::stage_text {kit sizes factor} {
    variable device
    set text [netlist::stage $kit $sizes]
    set prefix [kits::value $kit device_prefix]
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[string match "$prefix$device *" $line]} {
            if {![regexp {^(.* w=)([0-9.]+)(\S* .*)$} $line -> head width tail]} {
                error "no width on the line of $device"
            }
            set line "$head[expr {$width * $factor}]$tail"
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "the stage has $found devices named $device"
    }
    return [join $lines \n]
}

# Straight and crossed differences on both edges, mismatch off, at one process and condition
proc widening::offsets {kit process factor folder} {
    set sizes [netlist::load_sizes $kit]
    set vdd [kits::value $kit vdd]
    set header [spice::header $kit $process 1 25 $vdd 0]
    lassign [stage_mc::simulate $kit $process 3 1 [list 25 $vdd] [list 25 $vdd] $folder $header \
        [stage_text $kit $sizes $factor]] rows delays
    return [lrange [lindex $rows 0] 1 4]
}

# Uniformity of the model with the last position's offsets as given
proc widening::uniformity {table straight crossed options} {
    set offsets [additive::zero_offsets]
    set last 31
    dict set offsets s_fall [lreplace [dict get $offsets s_fall] $last $last $straight]
    dict set offsets c_fall [lreplace [dict get $offsets c_fall] $last $last $crossed]
    set options [dict merge $options [dict create table $table]]
    set options [additive::check_options $options]
    additive::seed [dict get $options seed]
    set instances [additive::draw [additive::fit [dict get [additive::read_table $table] rows]] \
        [dict get $options instances] $offsets 0 0 0]
    set challenges [lfsr::states [dict get $options lfsr-seed] [dict get $options challenges]]
    return [additive::figures $instances $challenges [dict get $options feed-forward] $offsets]
}

proc widening::main {arguments} {
    set options [dict create --kit sky130 --corner tt --table "" --factors {1 2 4 8 16} --folder "" \
        --instances 500 --challenges 256]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    if {${--table} eq "" || ${--folder} eq ""} {
        error "--table and --folder are required"
    }
    set model [dict create instances ${--instances} challenges ${--challenges}]
    foreach factor ${--factors} {
        set folder [file join ${--folder} x$factor]
        lassign [offsets ${--kit} ${--corner} $factor $folder] s_rise s_fall c_rise c_fall
        set figures [uniformity ${--table} $s_fall $c_fall $model]
        set tag [string map {. _} $factor]
        puts [format "factor_%s_s_fall_ps = %.3f" $tag $s_fall]
        puts [format "factor_%s_c_fall_ps = %.3f" $tag $c_fall]
        puts [format "factor_%s_uniformity_mean_pct = %.2f" $tag [dict get $figures uniformity_mean_pct]]
        puts [format "factor_%s_uniformity_pct = %.2f" $tag [dict get $figures uniformity_pct]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {widening::main $argv} message]} {
        puts stderr "study/widening.tcl: $message"
        exit 1
    }
}
