set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval net_load {}

# Capacitance of each net to every other net, in aF, from the C lines of a netlist
proc net_load::loads {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set loads [dict create]
    set number 0
    set count 0
    foreach line $lines {
        incr number
        if {![regexp -nocase {^c} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            error "$path:$number: unparsed capacitor '$line'"
        }
        lassign $words name first second value
        set value [expr {$value * 1e18}]
        foreach net [list $first $second] {
            if {![dict exists $loads $net]} {
                dict set loads $net 0.0
            }
            dict set loads $net [expr {[dict get $loads $net] + $value}]
        }
        incr count
    }
    if {$count == 0} {
        error "$path: no capacitors"
    }
    return $loads
}

# Load of the first net less that of the second
proc net_load::difference {loads first second} {
    foreach net [list $first $second] {
        if {![dict exists $loads $net]} {
            error "no capacitance on net '$net'"
        }
    }
    return [expr {[dict get $loads $first] - [dict get $loads $second]}]
}

proc net_load::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
        error "usage: net_load.tcl NETLIST FIRST SECOND \[FIRST SECOND ...\]"
    }
    set loads [loads [lindex $arguments 0]]
    foreach {first second} [lrange $arguments 1 end] {
        set difference [difference $loads $first $second]
        puts [format "%s %.2f %s %.2f difference %.2f" $first [dict get $loads $first] \
            $second [dict get $loads $second] $difference]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {net_load::main $::argv} message]} {
        puts stderr "net_load: $message"
        exit 1
    }
}
