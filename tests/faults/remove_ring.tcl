# Deliberate test bug: removes the guard ring from the built topsal_row, so that the
# geometric check must find the devices open to the outside. Run from the project's root
# of a copy: tclsh tests/faults/remove_ring.tcl KIT
set kit [lindex $argv 0]
set path [file join build $kit mag topsal_row.mag]
set channel [open $path]
set lines [split [read $channel] "\n"]
close $channel

# a use block is the use line and its timestamp, transform and box
set kept {}
set skip 0
set removed 0
foreach line $lines {
    if {[regexp {^use topsal_ring } $line]} {
        set skip 3
        incr removed
        continue
    }
    if {$skip > 0 && [regexp {^(timestamp|transform|box) } $line]} {
        incr skip -1
        continue
    }
    set skip 0
    lappend kept $line
}
if {$removed != 1} {
    puts stderr "remove_ring.tcl: $path holds $removed uses of topsal_ring, not one"
    exit 1
}
set channel [open $path w]
puts -nonewline $channel [join $kept "\n"]
close $channel
