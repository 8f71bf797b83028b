proc topsal_arbiter {sizes} {
    set size [dict get $sizes arbiter]
    foreach device {sense_n sense_p drive_n drive_p latch_n latch_p out_n out_p} {
        if {![dict exists $size $device]} {
            error "the arbiter's sizes have no '$device'"
        }
        set side [expr {[string match *_n $device] ? "top" : "bottom"}]
        set $device [draw::device [expr {$side eq "top" ? "nmos" : "pmos"}] \
            [dict get $size $device w] [dict get $size $device l] $side]
    }
    set nmos_list [list $sense_n $drive_n $latch_n $out_n]
    set pmos_list [list $sense_p $drive_p $latch_p $out_p]

    # PLACEMENT
    # Columns of a half, left to right: sense and drive inverters of the input buffer, the
    # latch's feedback and input devices, the output inverter. The drive output and the latch
    # node take two gap wires side by side left of the feedback column.
    set space [draw::rule space]
    set pitch [draw::pitch]
    lassign [draw::rule via1_pad] via_w via_h

    lassign [draw::window_size] offset run edge window_half
    set x_in [expr {$via_w / 2.0 + $space + 0.1}]
    set x_c [expr {$x_in + $window_half}]
    set x_out [expr {$x_c + $window_half}]
    set clear [expr {$x_out + $via_w / 2.0 + $space + 0.3}]
    set levels [draw::levels $nmos_list $pmos_list [expr {$edge + $via_h / 2.0}]]

    set half [draw::column_half [concat $nmos_list $pmos_list]]
    set gap [draw::gap_offset $half]
    set sense [expr {$clear + $half}]
    set gap_sensed [expr {$sense + $gap}]
    set drive [expr {$gap_sensed + $gap}]
    set gap_driven [expr {$drive + $gap}]
    set gap_node [expr {$gap_driven + $pitch}]
    set feedback [expr {$gap_node + $gap}]
    set input [expr {$feedback + 2 * $gap}]
    set gap_input [expr {$input + $gap}]
    set output [expr {$gap_input + $gap}]
    set gap_output [expr {$output + $gap}]
    set ground [expr {$gap_output + $pitch}]
    set strap [expr {$ground + $pitch}]
    set width [expr {$strap + [lindex [draw::rule via2_pad] 0] / 2.0 + $space + 0.1}]

    foreach level {t0 t1 t2 t3 vss vdd} {
        set $level [dict get $levels $level]
    }

    foreach sign {1 -1} suffix {t b} output_port {r rb} {
        draw::half $sign
        draw::frame $width $levels

        set s [draw::column $sense $levels $sense_n $sense_p]
        set d [draw::column $drive $levels $drive_n $drive_p]
        set f [draw::column $feedback $levels $latch_n $latch_p]
        set i [draw::column $input $levels $latch_n $latch_p]
        set o [draw::column $output $levels $out_n $out_p]

        # SUPPLIES
        foreach column [list $s $d $o] {
            draw::to_rail [dict get $column n_left] $vss
            draw::to_rail [dict get $column p_left] $vdd
        }
        draw::to_rail [dict get $f n_left] $vss
        draw::to_rail [dict get $f p_right] $vdd
        draw::to_rail [dict get $i p_left] $vdd

        # BUFFER AND LATCH NODES
        draw::gap_wire $gap_sensed [list [dict get $s n_right] [dict get $s p_right]] {}
        draw::gap_wire $gap_driven [list [dict get $d n_right] [dict get $d p_right]] {}
        draw::bridge [dict get $f n_right] [dict get $i n_left]
        draw::gap_wire $gap_node [list [dict get $f p_left]] $t2
        draw::gap_wire $gap_input [list [dict get $i n_right] [dict get $i p_right]] {}
        draw::gap_wire $gap_output [list [dict get $o n_right] [dict get $o p_right]] {}

        # GATES
        foreach column [list $s $d $f $i $o] x [list $sense $drive $feedback $input $output] {
            draw::vwire metal1 $x [lindex [dict get $column n_gate] 1] [lindex [dict get $column p_gate] 3]
        }

        # TRACKS
        draw::hwire metal2 $t3 0 $sense
        draw::via via1 $sense $t3
        draw::hwire metal2 $t0 $gap_sensed $drive
        draw::via via1 $gap_sensed $t0
        draw::via via1 $drive $t0
        draw::hwire metal2 $t3 $gap_driven $input
        draw::via via1 $gap_driven $t3
        draw::via via1 $input $t3
        draw::hwire metal2 $t2 $x_in $output
        foreach x [list $gap_node $gap_input $output] {
            draw::via via1 $x $t2
        }
        draw::hwire metal2 $t1 $x_out $feedback
        draw::via via1 $feedback $t1
        draw::hwire metal2 $t1 $gap_output $width
        draw::via via1 $gap_output $t1

        # WINDOW ENTRY AND EXIT
        draw::vwire metal2 $x_in $edge $t2
        draw::vwire metal2 $x_out $edge $t1
        draw::bend metal2 $x_in $t2
        draw::bend metal2 $x_out $t1

        # SUPPLY STRAP AND PORTS
        draw::via via1 $strap $vdd
        draw::via via2 $strap $vdd
        draw::label in_$suffix metal2 0.1 $t3
        draw::label $output_port metal2 [expr {$width - 0.1}] $t1
        draw::label vdd metal1 [expr {$width - 0.3}] $vdd
    }
    draw::half 1
    draw::window $x_in $x_c $offset $run $edge [draw::rule arbiter_trim]

    draw::vwire metal1 $ground [expr {-$vss}] $vss
    draw::vwire metal3 $strap [expr {-$vdd}] $vdd [draw::rule metal3_wire]
    draw::label vss metal1 [expr {$width - 0.3}] $vss
}
