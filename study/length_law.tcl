set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study spice.tcl]
source [file join $root design sizing.tcl]

namespace eval length_law {}

# OP CURRENTS
# One device at the kit's shortest channel and one at the length asked for, of one width, side by
# side at the slow corner and a drain voltage of half the slow supply. Narrow devices scale
# otherwise, so the width is that of the device the law serves.
proc length_law::deck {kit type length gates width} {
    set vdd [expr {0.9 * [kits::value $kit vdd]}]
    set unit [kits::value $kit size_suffix]
    set prefix [kits::value $kit device_prefix]
    set model [kits::value $kit [expr {$type eq "n" ? "nmos" : "pmos"}]]
    set lmin [kits::value $kit lmin]
    set lines [list "* length law, $type" [spice::header $kit ss 1 100 $vdd 0]]
    if {$type eq "n"} {
        lappend lines "vg g 0 0" "vs s 0 0" "vb b 0 0" "vd d 0 [expr {$vdd / 2.0}]" "vl dl 0 [expr {$vdd / 2.0}]"
    } else {
        lappend lines "vg g 0 $vdd" "vs s 0 $vdd" "vb b 0 $vdd" "vd d 0 [expr {$vdd / 2.0}]" "vl dl 0 [expr {$vdd / 2.0}]"
    }
    lappend lines "${prefix}short d g s b $model w=$width$unit l=$lmin$unit"
    lappend lines "${prefix}long dl g s b $model w=$width$unit l=$length$unit"
    lappend lines .control "set num_threads=1"
    set index 0
    foreach gate $gates {
        set level [expr {$type eq "n" ? $gate : $vdd - $gate}]
        lappend lines "alter vg $level" "op" "let ratio$index = i(vl)/i(vd)" "print ratio$index"
        incr index
    }
    lappend lines quit .endc .end
    return [join $lines \n]
}

# FIT
# The factor and threshold shift that bring the hand law's current ratio closest to the
# simulated one, least squares on the log ratio, over a grid of 5 mV and 0.01.
proc length_law::fit {kit type gates ratios} {
    if {[llength $gates] != [llength $ratios] || [llength $gates] < 2} {
        error "a fit needs two or more gate voltages, each with its ratio"
    }
    foreach ratio $ratios {
        if {![string is double -strict $ratio] || [catch {expr {$ratio > 0 && $ratio < 1e6}} fine] || !$fine} {
            error "'$ratio' is not a positive current ratio"
        }
    }
    set vdd [sizing::use_law $kit ss]
    set lmin [kits::value $kit lmin]
    set drain [expr {$vdd / 2.0}]
    set best {}
    for {set step -40} {$step <= 40} {incr step} {
        set shift [expr {$step * 0.005}]
        set factors {}
        set errors 0.0
        for {set hundredth 20} {$hundredth <= 200} {incr hundredth} {
            set factor [expr {$hundredth / 100.0}]
            set error 0.0
            foreach gate $gates ratio $ratios {
                set short [sizing::current $type 1.0 $lmin $gate $drain 0.0]
                set long [expr {$factor * [sizing::current $type 1.0 $lmin $gate $drain $shift]}]
                set error [expr {$error + (log($long / $short) - log($ratio)) ** 2}]
            }
            if {$best eq "" || $error < [lindex $best 0]} {
                set best [list $error $factor $shift]
            }
        }
    }
    lassign $best error factor shift
    return [list $factor $shift [expr {sqrt($error / [llength $gates])}]]
}

proc length_law::main {arguments} {
    set options [dict create --kit "" --type n --length "" --width 1.0 --gates "" --folder ""]
    if {[llength $arguments] % 2} {
        error "options come in pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    if {${--kit} eq "" || ${--length} eq "" || ${--gates} eq ""} {
        error "--kit, --length and --gates are required"
    }
    if {${--type} ni {n p}} {
        error "--type is n or p, not '${--type}'"
    }
    set folder [expr {${--folder} eq "" ? [file join $::root build study length_law ${--kit}] : ${--folder}}]
    set values [spice::values [spice::run ${--kit} $folder length_law [deck ${--kit} ${--type} ${--length} ${--gates} ${--width}]]]
    set ratios {}
    for {set index 0} {$index < [llength ${--gates}]} {incr index} {
        if {![dict exists $values ratio$index]} {
            error "ngspice printed no ratio$index"
        }
        lappend ratios [dict get $values ratio$index]
    }
    lassign [fit ${--kit} ${--type} ${--gates} $ratios] factor shift error
    puts "ratios = [join [lmap ratio $ratios {format %.3f $ratio}] { }]"
    puts [format "factor = %.2f" $factor]
    puts [format "shift_v = %.3f" $shift]
    puts [format "rms_log_error = %.3f" $error]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {length_law::main $argv} message]} {
        puts stderr "study/length_law.tcl: $message"
        exit 1
    }
}
