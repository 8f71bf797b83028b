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

# Run a deck with ngspice in its own folder, one thread, and return what it printed.
# A non-zero exit, an error line or a failed measure is an error.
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
    set outputs [dict create]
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
            lappend running [list $pipe $folder $index]
            incr index
        }
        lassign [lindex $running 0] pipe folder number
        set running [lrange $running 1 end]
        set status [catch {close $pipe} message]
        set channel [open [file join $folder $name.log]]
        set output [read $channel]
        close $channel
        if {$status} {
            error "ngspice failed on $folder/$name.sp: $message"
        }
        check $output $folder/$name.log
        dict set outputs $number $output
    }
    lmap number [lsort -integer [dict keys $outputs]] {dict get $outputs $number}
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
