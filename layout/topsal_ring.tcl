source [file join [file dirname [info script]] topsal_row.tcl]

# The ring of topsal_row
proc topsal_ring {sizes} {
    set half_height [dict get [draw::levels_of topsal_stage] top]
    lassign [draw::ring [topsal_row_width] $half_height] left right top
    draw::label vss metal1 $left 0
}
