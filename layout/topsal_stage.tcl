# Switch stage: two transmission-gate muxes with output inverters, one a half,
# each half with its own select buffer. The path inputs cross in a window at the
# left end, so a half receives its own input and, through the window, the other's.
# The supply rails run along each half's outer edges, so the window lies in open field.
#
# Columns of a half, left to right, and the nets on their pads (gate; left, right):
#   straight TG   n: sb; in, m       p: s;  in, m
#   crossed TG    n: s;  m, inx      p: sb; m, inx
#   output        n, p: m; supply, out
#   select b      n, p: sb; s, supply
#   select a      n, p: c; sb, supply

proc topsal_stage {sizes} {
    set size [dict get $sizes stage]
    foreach device {sel_n sel_p tg_n tg_p out_n out_p} {
        set $device [dict get $size $device]
    }
    set tg_n [draw::device nmos [dict get $tg_n w] [dict get $tg_n l] top]
    set tg_p [draw::device pmos [dict get $tg_p w] [dict get $tg_p l] bottom]
    set out_n [draw::device nmos [dict get $out_n w] [dict get $out_n l] top]
    set out_p [draw::device pmos [dict get $out_p w] [dict get $out_p l] bottom]
    set sel_n [draw::device nmos [dict get $sel_n w] [dict get $sel_n l] top]
    set sel_p [draw::device pmos [dict get $sel_p w] [dict get $sel_p l] bottom]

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
    set levels [draw::levels [list $tg_n $out_n $sel_n] [list $tg_p $out_p $sel_p] [expr {$edge + $via_h / 2.0}]]

    set half [draw::column_half [list $tg_n $tg_p $out_n $out_p $sel_n $sel_p]]
    set gap [draw::gap_offset $half]
    set g0 [expr {$x_out + $via_w + $space}]
    set straight [expr {$g0 + $gap}]
    set g1 [expr {$straight + $gap}]
    set crossed [expr {$g1 + $gap}]
    set g2 [expr {$crossed + $gap}]
    set output [expr {$g2 + $gap}]
    set g3a [expr {$output + $gap}]
    set g3b [expr {$g3a + $pitch}]
    set select_b [expr {$g3b + $gap}]
    set g4 [expr {$select_b + $gap}]
    set select_a [expr {$g4 + $gap}]
    set ground [expr {$select_a + $gap}]
    set strap [expr {$ground + $pitch}]
    set width [expr {$strap + [lindex [draw::rule via2_pad] 0] / 2.0 + $space + 0.1}]

    set t0 [dict get $levels t0]
    set t1 [dict get $levels t1]
    set t2 [dict get $levels t2]
    set t3 [dict get $levels t3]
    set vss [dict get $levels vss]
    set vdd [dict get $levels vdd]
    set crossing [dict get $levels under]

    foreach sign {1 -1} suffix {t b} {
        draw::half $sign
        draw::frame $width $levels $clear

        set a [draw::column $straight $levels $tg_n $tg_p]
        set b [draw::column $crossed $levels $tg_n $tg_p]
        set o [draw::column $output $levels $out_n $out_p]
        set sb [draw::column $select_b $levels $sel_n $sel_p]
        set sa [draw::column $select_a $levels $sel_n $sel_p]

        # SUPPLIES
        draw::to_rail [dict get $o n_left] $vss
        draw::to_rail [dict get $o p_left] $vdd
        draw::to_rail [dict get $sb n_right] $vss
        draw::to_rail [dict get $sb p_right] $vdd
        draw::to_rail [dict get $sa n_right] $vss
        draw::to_rail [dict get $sa p_right] $vdd

        # GAP WIRES
        draw::gap_wire $g0 [list [dict get $a n_left] [dict get $a p_left]] {}
        draw::gap_wire $g1 [list [dict get $a n_right] [dict get $a p_right] [dict get $b n_left] [dict get $b p_left]] {}
        draw::gap_wire $g2 [list [dict get $b n_right] [dict get $b p_right]] $crossing
        draw::gap_wire $g3a [list [dict get $o n_right] [dict get $o p_right]] {}
        draw::gap_wire $g3b [list [dict get $sb n_left] [dict get $sb p_left]] {}
        draw::gap_wire $g4 [list [dict get $sa n_left] [dict get $sa p_left]] {}

        # GATES
        draw::via via1 $straight $t0 [draw::lone_width]
        draw::vwire metal1 $straight $t2 [lindex [dict get $a p_gate] 3]
        draw::via via1 $straight $t2
        draw::vwire metal1 $crossed [lindex [dict get $b n_gate] 1] $t2
        draw::via via1 $crossed $t2
        draw::via via1 $crossed $t3 [draw::lone_width]
        foreach column [list $o $sb $sa] x [list $output $select_b $select_a] {
            draw::vwire metal1 $x [lindex [dict get $column n_gate] 1] [lindex [dict get $column p_gate] 3]
        }
        draw::via via1 $output $t1
        draw::via via1 $select_b $t0
        draw::via via1 $select_a $t0

        # TRACKS
        draw::hwire metal2 $t1 0 $g0
        draw::via via1 $g0 $t1
        draw::hwire metal2 $t1 $g1 $output
        draw::via via1 $g1 $t1
        draw::hwire metal2 $t1 $g3a $width
        draw::via via1 $g3a $t1
        draw::hwire metal2 $t0 $straight $g4
        draw::via via1 $g4 $t0
        draw::hwire metal2 $t3 $crossed $g4
        draw::via via1 $g4 $t3
        draw::hwire metal2 $t2 $straight $g3b
        draw::via via1 $g3b $t2

        # WINDOW ENTRY AND EXIT
        draw::vwire metal2 $x_in $edge $t1
        draw::vwire metal2 $x_out $edge $crossing
        draw::hwire metal2 $crossing $x_out $g2
        draw::bend metal2 $x_out $crossing
        draw::via via1 $g2 $crossing

        # SUPPLY STRAP AND PORTS
        draw::via via1 $strap $vdd
        draw::via via2 $strap $vdd
        draw::label in_$suffix metal2 0.1 $t1
        draw::label out_$suffix metal2 [expr {$width - 0.1}] $t1
        draw::label vdd metal1 [expr {$width - 0.3}] $vdd
    }
    draw::half 1
    draw::window $x_in $x_c $offset $run $edge

    # select input, shared by both halves
    draw::vwire metal2 $select_a [expr {-$t0}] $t0
    draw::label c metal2 $select_a 0

    draw::vwire metal1 $ground [expr {-$vss}] $vss
    draw::vwire metal3 $strap [expr {-$vdd}] $vdd [draw::rule metal3_wire]
    draw::label vss metal1 [expr {$width - 0.3}] $vss
}
