proc topsal_stage_pair {sizes} {
    set width [draw::width_of topsal_stage]
    draw::place_cell topsal_stage 0
    draw::place_cell topsal_stage $width

    # PORTS
    foreach label [draw::labels_of topsal_stage] {
        lassign $label name layer x y
        switch -- $name {
            in_t - in_b {
                draw::label $name $layer $x $y
            }
            out_t - out_b {
                draw::label $name $layer [expr {$x + $width}] $y
            }
            c {
                draw::label c_first $layer $x $y
                draw::label c_second $layer [expr {$x + $width}] $y
            }
            vdd - vss {
                draw::label $name $layer [expr {$x + $width}] $y
            }
            default {
                error "topsal_stage has a port '$name' that the pair does not place"
            }
        }
    }
}
