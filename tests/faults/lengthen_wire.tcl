# Deliberate test bug: lengthens the top path's input wire of the built topsal_stage by one
# grid step at the cell's left edge, so that the geometric check must find it unlike its
# image. Run from the project's root of a copy: tclsh tests/faults/lengthen_wire.tcl KIT
set kit [lindex $argv 0]
set path [file join build $kit mag topsal_stage.mag]
set channel [open $path]
set lines [split [read $channel] "\n"]
close $channel

# the label in_t marks the wire; its rectangle on the label's layer starts at x = 0
set label [lsearch -inline -regexp $lines {^rlabel metal\d .* in_t$}]
if {$label eq ""} {
    puts stderr "lengthen_wire.tcl: no metal label in_t in $path"
    exit 1
}
lassign $label - layer lx1 ly1 lx2 ly2
set section ""
set changed 0
set index 0
foreach line $lines {
    if {[regexp {^<< (\S+) >>} $line - name]} {
        set section $name
    } elseif {$section eq $layer && [regexp {^rect 0 (-?\d+) (-?\d+) (-?\d+)$} $line - y1 x2 y2]
            && $y1 <= $ly1 && $y2 >= $ly2 && $x2 >= $lx2} {
        lset lines $index "rect -1 $y1 $x2 $y2"
        incr changed
    }
    incr index
}
if {$changed != 1} {
    puts stderr "lengthen_wire.tcl: $changed $layer rectangles under in_t start at x = 0, not one"
    exit 1
}
set channel [open $path w]
puts -nonewline $channel [join $lines "\n"]
close $channel
