# A tap strap across the row: the p+ ground rail on the axis with its metal3 bridge, an n+
# column in each well from its lower edge to the supply rail, and metal2 that joins the two
# supply rails. Its rails and wells are the stage's, so it abuts a stage or a dummy.
proc topsal_tap {sizes} {
    set levels [draw::levels_of topsal_stage]
    set tap [draw::rule tap_height]
    set margin [expr {[draw::rule diff_to_tap] + [draw::rule space]}]
    lassign [draw::rule via2_pad] via2_w via2_h
    set stack_offset [expr {[draw::rule wire] / 2.0 + [draw::rule space] + $via2_w / 2.0}]
    set width [draw::snap [expr {max($tap + 2 * $margin, 2 * ($stack_offset + $via2_w / 2.0 + [draw::rule metal3_space] / 2.0))}]]
    set x [expr {$width / 2.0}]
    set vss [dict get $levels vss]
    set vdd [dict get $levels vdd]
    set well_edge [expr {[dict get $levels well] + [draw::rule nwell_enclosure]}]

    foreach sign {1 -1} {
        draw::half $sign
        draw::frame $width $levels
        draw::tap_column nsub $x $well_edge $vdd high
        draw::via via1 $x $vdd
        draw::label vdd metal1 $x $vdd
    }
    draw::half 1
    draw::axis_strip $width 0
    draw::ground_bridge 0 $width [expr {$x + $stack_offset}] [dict get $levels bridge]
    draw::vwire metal2 $x [expr {-$vdd}] $vdd
    draw::label vss metal1 $x 0
    draw::set_width $width
    draw::set_levels $levels
}
