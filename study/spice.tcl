set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kits kits.tcl]
package require sha1

namespace eval spice {}

# Model, seed, temperature and supply lines of a deck. With mismatch the kit's
# mismatch section is read and the seed draws one sample; without it the plain
# section is read.
proc spice::header {kit process seed temp vdd {mismatch 1}} {
    set section [format [kits::value $kit [expr {$mismatch ? "mismatch_section" : "model_section"}]] $process]
    return [join [list \
        ".lib [kits::value $kit models] $section" \
        ".option seed=$seed" \
        ".temp $temp" \
        ".param vdd=$vdd"] \n]
}

# A deck and the kit's start-up file in a folder of their own
proc spice::prepare {kit folder name deck} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    foreach line [kits::value $kit spice_init] {
        puts $channel $line
    }
    close $channel
    set channel [open [file join $folder $name.sp] w]
    puts $channel $deck
    close $channel
}

# Run a deck with ngspice in its own folder, one thread, and return what it printed.
# A non-zero exit, an error line or a failed measure is an error.
proc spice::run {kit folder name deck} {
    prepare $kit $folder $name $deck
    set command [list ngspice -b $name.sp]
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "ngspice failed on $folder/$name.sp: [lindex [split $output \n] end]"
    }
    check $output $folder/$name.log
    return $output
}

# Decks (a list of a folder and a deck each) as separate ngspice processes, jobs at a time, each
# in its own folder. Returns what each printed, in the order of the decks. ngspice writes to its
# log, since a full pipe would stall it while another run is read.
proc spice::run_parallel {kit name jobs decks} {
    set outputs {}
    set running {}
    set index 0
    while {$index < [llength $decks] || [llength $running]} {
        while {$index < [llength $decks] && [llength $running] < $jobs} {
            lassign [lindex $decks $index] folder deck
            prepare $kit $folder $name $deck
            set here [pwd]
            cd $folder
            set pipe [open |[list ngspice -b $name.sp >& $name.log] w]
            cd $here
            lappend running [list $pipe $folder]
            incr index
        }
        # the oldest run is waited for first, so the outputs keep the order of the decks
        lassign [lindex $running 0] pipe folder
        set running [lrange $running 1 end]
        set status [catch {close $pipe} message]
        set channel [open [file join $folder $name.log]]
        set output [read $channel]
        close $channel
        if {$status} {
            error "ngspice failed on $folder/$name.sp: $message"
        }
        check $output $folder/$name.log
        lappend outputs $output
    }
    return $outputs
}

# An error line or a failed measure in ngspice's output is an error
proc spice::check {text where} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [regexp -nocase {^(\S+)\s*=\s*failed} $line]} {
            error "ngspice: [string trim $line] (in $where)"
        }
    }
}

# Every 'name = number' line, as a dictionary. A name printed twice is an error,
# since the deck would then be reporting two things under one name.
proc spice::values {text} {
    set values {}
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*($number)(\\s|\$)" $line -> name value]} {
            set name [string tolower $name]
            if {[dict exists $values $name]} {
                error "ngspice printed $name twice"
            }
            dict set values $name $value
        }
    }
    return $values
}

# Hash of a netlist's text, which names the netlist in tables and caches
proc spice::hash {text} {
    return [sha1::sha1 -hex $text]
}

# One subcircuit of a netlist's text, from its .subckt line to its .ends
proc spice::subcircuit {text cell} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                return [join $lines \n]
            }
        }
    }
    error "the netlist has no subcircuit $cell"
}
