# The cells of the row from the left, each abutting the next, and the stages' ports
proc topsal_row_cells {} {
    return {topsal_tap topsal_dummy topsal_stage topsal_stage topsal_dummy topsal_tap}
}

proc topsal_row_width {} {
    set width 0
    foreach cell [topsal_row_cells] {
        set width [expr {$width + [draw::width_of $cell]}]
    }
    return $width
}

proc topsal_row {sizes} {
    set x 0
    set stages {}
    foreach cell [topsal_row_cells] {
        draw::place_cell $cell $x
        if {$cell eq "topsal_stage"} {
            lappend stages $x
        }
        set x [expr {$x + [draw::width_of $cell]}]
    }
    draw::place_cell topsal_ring 0
    draw::set_array

    # ring to the ground rails at both ends of the row
    set vss [dict get [draw::levels_of topsal_stage] vss]
    set offset [draw::ring_offset]
    foreach sign {1 -1} {
        draw::half $sign
        draw::hwire metal1 $vss [expr {-$offset}] 0 [draw::rule rail]
        draw::hwire metal1 $vss $x [expr {$x + $offset}] [draw::rule rail]
    }
    draw::half 1

    # PORTS
    lassign $stages first second
    foreach label [draw::labels_of topsal_stage] {
        lassign $label name layer label_x label_y
        switch -- $name {
            in_t - in_b {
                draw::label $name $layer [expr {$first + $label_x}] $label_y
            }
            out_t - out_b {
                draw::label $name $layer [expr {$second + $label_x}] $label_y
            }
            c {
                draw::label c_first $layer [expr {$first + $label_x}] $label_y
                draw::label c_second $layer [expr {$second + $label_x}] $label_y
            }
            vdd - vss {
                draw::label $name $layer [expr {$second + $label_x}] $label_y
            }
            default {
                error "topsal_stage has a port '$name' that the row does not place"
            }
        }
    }
}
