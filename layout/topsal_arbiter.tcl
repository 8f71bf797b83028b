proc topsal_arbiter {sizes} {
    set size [dict get $sizes arbiter]
    foreach device {latch_n latch_p out_n out_p} {
        set $device [dict get $size $device]
    }
    set latch_n [draw::device nmos [dict get $latch_n w] [dict get $latch_n l] top]
    set latch_p [draw::device pmos [dict get $latch_p w] [dict get $latch_p l] bottom]
    set out_n [draw::device nmos [dict get $out_n w] [dict get $out_n l] top]
    set out_p [draw::device pmos [dict get $out_p w] [dict get $out_p l] bottom]

    # PLACEMENT
    set space [draw::rule space]
    set wire [draw::rule wire]
    set pitch [draw::pitch]
    lassign [draw::rule via1_pad] via_w via_h

    lassign [draw::window_size] offset run edge window_half
    set x_in [expr {$via_w / 2.0 + $space + 0.1}]
    set x_c [expr {$x_in + $window_half}]
    set x_out [expr {$x_c + $window_half}]
    set clear [expr {$x_out + $via_w / 2.0 + $space + 0.3}]
    set levels [draw::levels [list $latch_n $out_n] [list $latch_p $out_p] [expr {$edge + $via_h / 2.0}]]

    set half [draw::column_half [list $latch_n $latch_p $out_n $out_p]]
    set gap [draw::gap_offset $half]
    set g0 [expr {$x_out + $via_w + $space}]
    set feedback [expr {$g0 + $gap}]
    set input [expr {$feedback + 2 * $gap}]
    set g2 [expr {$input + $gap}]
    set output [expr {$g2 + $gap}]
    set g3 [expr {$output + $gap}]
    set ground [expr {$g3 + $pitch}]
    set strap [expr {$ground + $pitch}]
    set width [expr {$strap + [lindex [draw::rule via2_pad] 0] / 2.0 + $space + 0.1}]

    set t1 [dict get $levels t1]
    set t2 [dict get $levels t2]
    set t3 [dict get $levels t3]
    set vss [dict get $levels vss]
    set vdd [dict get $levels vdd]

    foreach sign {1 -1} suffix {t b} output_port {r rb} {
        draw::half $sign
        draw::frame $width $levels $clear

        set f [draw::column $feedback $levels $latch_n $latch_p]
        set i [draw::column $input $levels $latch_n $latch_p]
        set o [draw::column $output $levels $out_n $out_p]

        # SUPPLIES
        draw::to_rail [dict get $f n_left] $vss
        draw::to_rail [dict get $f p_right] $vdd
        draw::to_rail [dict get $i p_left] $vdd
        draw::to_rail [dict get $o n_left] $vss
        draw::to_rail [dict get $o p_left] $vdd

        # LATCH NODES
        draw::bridge [dict get $f n_right] [dict get $i n_left]
        draw::gap_wire $g0 [list [dict get $f p_left]] $t2
        draw::gap_wire $g2 [list [dict get $i n_right] [dict get $i p_right]] {}
        draw::gap_wire $g3 [list [dict get $o n_right] [dict get $o p_right]] {}

        # GATES
        foreach column [list $f $i $o] x [list $feedback $input $output] {
            draw::vwire metal1 $x [lindex [dict get $column n_gate] 1] [lindex [dict get $column p_gate] 3]
        }

        # TRACKS
        draw::hwire metal2 $t3 0 $input
        draw::via via1 $input $t3
        draw::hwire metal2 $t2 $x_in $output
        foreach x [list $g0 $g2 $output] {
            draw::via via1 $x $t2
        }
        draw::hwire metal2 $t1 $x_out $feedback
        draw::via via1 $feedback $t1
        draw::hwire metal2 $t1 $g3 $width
        draw::via via1 $g3 $t1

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
    draw::window $x_in $x_c $offset $run $edge

    draw::vwire metal1 $ground [expr {-$vss}] $vss
    draw::vwire metal3 $strap [expr {-$vdd}] $vdd [draw::rule metal3_wire]
    draw::label vss metal1 [expr {$width - 0.3}] $vss
}
