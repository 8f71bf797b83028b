# A tap strap across the row: a p+ column that joins the two ground rails across the axis, an
# n+ column in each well from its lower edge to the supply rail, and metal2 that joins the two
# supply rails. Its rails and wells are the stage's, so it abuts a stage or a dummy.
proc topsal_tap {sizes} {
    set levels [draw::levels_of topsal_stage]
    set tap [draw::rule tap_height]
    set margin [expr {[draw::rule diff_to_tap] + [draw::rule space]}]
    set width [draw::snap [expr {$tap + 2 * $margin}]]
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
    draw::tap_column psub $x [expr {-$vss}] $vss {low high}
    draw::vwire metal2 $x [expr {-$vdd}] $vdd
    draw::label vss metal1 $x 0
    draw::set_width $width
    draw::set_levels $levels
}
