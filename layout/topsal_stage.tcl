# The dummy is the stage with its inputs and select tied to ground, no ports but the supplies,
# and its path wires pulled back from both cell edges, so that it abuts a stage on either side
# without joining it.
proc topsal_stage {sizes {kind stage}} {
    if {$kind ni {stage dummy}} {
        error "the stage generator draws a stage or a dummy, not '$kind'"
    }
    set dummy [expr {$kind eq "dummy"}]
    set size [dict get $sizes stage]
    if {[dict exists $size topology] && [dict get $size topology] ne "tg"} {
        error "the stage generator draws the transmission-gate stage only, not '[dict get $size topology]'"
    }
    foreach device {sel_n sel_p tg_n tg_p out_n out_p} {
        set $device [dict get $size $device]
    }
    set tg_n [draw::device nmos [dict get $tg_n w] [dict get $tg_n l] top]
    set tg_p [draw::device pmos [dict get $tg_p w] [dict get $tg_p l] bottom]
    set out_n [draw::device nmos [dict get $out_n w] [dict get $out_n l] top]
    # the output pfet is drawn as one device or as two fingers of half its width, which share
    # their drain (the kit table's stage_out_fingers, which the schematic follows)
    set fingers [kits::value $draw::kit stage_out_fingers]
    if {$fingers ni {1 2}} {
        error "the stage generator draws the output pfet in 1 or 2 fingers, not '$fingers'"
    }
    set finger_w [expr {[dict get $out_p w] / $fingers}]
    set out_bare [draw::device pmos $finger_w [dict get $out_p l] none]
    set out_p [draw::device pmos $finger_w [dict get $out_p l] bottom]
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
    set levels [draw::levels [list $tg_n $out_n $sel_n] [list $tg_p $out_p $sel_p] [expr {$edge + $via_h / 2.0}]]

    set half [draw::column_half [list $tg_n $tg_p $out_n $out_p $sel_n $sel_p]]
    set gap [draw::gap_offset $half]
    # gaps are named by the net of their wire
    set gap_in [expr {$x_out + $via_w + $space}]
    set straight [expr {$gap_in + $gap}]
    set gap_mux [expr {$straight + $gap}]
    set crossed [expr {$gap_mux + $gap}]
    set gap_crossed_in [expr {$crossed + $gap}]
    set output [expr {$gap_crossed_in + $gap}]
    set gap_out [expr {$output + ($fingers - 1) * [draw::finger_shift $out_p] + $gap}]
    set gap_select [expr {$gap_out + $pitch}]
    set select_second [expr {$gap_select + $gap}]
    set gap_select_bar [expr {$select_second + $gap}]
    set select_first [expr {$gap_select_bar + $gap}]
    # The ground wire and the supply strap take no column of their own: the ground wire joins
    # the two ground rails across the axis beside the window, where only the select wire runs,
    # and the strap's vias land on the supply rails above the last column.
    # The strap stands clear of the select wire, which runs on metal2 at the last column.
    set ground $select_second
    set strap [expr {$select_first + ($wire + [draw::rule metal3_wire]) / 2.0 + 0.05}]
    set width [expr {max($select_first + $half + $space, $strap + [lindex [draw::rule via2_pad] 0] / 2.0 + $space)}]

    set t0 [dict get $levels t0]
    set t1 [dict get $levels t1]
    set t2 [dict get $levels t2]
    set t3 [dict get $levels t3]
    set vss [dict get $levels vss]
    set vdd [dict get $levels vdd]
    set crossing [dict get $levels under]

    foreach sign {1 -1} suffix {t b} {
        draw::half $sign
        draw::frame $width $levels

        set straight_pads [draw::column $straight $levels $tg_n $tg_p]            ;# in to m
        set crossed_pads [draw::column $crossed $levels $tg_n $tg_p]              ;# m to the other input
        set output_pads [draw::column $output $levels $out_n $out_p]              ;# m to out
        if {$fingers == 2} {
            set finger_pads [draw::finger $output $levels $out_p $out_bare]                ;# its second pfet finger
        }
        set select_second_pads [draw::column $select_second $levels $sel_n $sel_p] ;# sb to s
        set select_first_pads [draw::column $select_first $levels $sel_n $sel_p]   ;# c to sb

        # SUPPLIES
        draw::to_rail [dict get $output_pads n_left] $vss
        if {$fingers == 1} {
            draw::to_rail [dict get $output_pads p_left] $vdd
        } else {
            draw::to_rail [dict get $output_pads p_left] $vdd                    ;# the fingers' outer sources
            draw::to_rail [dict get $finger_pads p_right] $vdd
        }
        draw::to_rail [dict get $select_second_pads n_right] $vss
        draw::to_rail [dict get $select_second_pads p_right] $vdd
        draw::to_rail [dict get $select_first_pads n_right] $vss
        draw::to_rail [dict get $select_first_pads p_right] $vdd

        # GAP WIRES
        draw::gap_wire $gap_in [list [dict get $straight_pads n_left] [dict get $straight_pads p_left]] [expr {$dummy ? $vss : ""}]
        draw::gap_wire $gap_mux [list [dict get $straight_pads n_right] [dict get $straight_pads p_right] [dict get $crossed_pads n_left] [dict get $crossed_pads p_left]] {}
        draw::gap_wire $gap_crossed_in [list [dict get $crossed_pads n_right] [dict get $crossed_pads p_right]] $crossing
        if {$fingers == 1} {
            draw::gap_wire $gap_out [list [dict get $output_pads n_right] [dict get $output_pads p_right]] {}
        } else {
            # the fingers' shared drain reaches the gap wire on metal2, over the outer source
            set drain [draw::centre [dict get $output_pads p_right]]
            draw::via via1 {*}$drain "" [draw::lone_height]
            draw::hwire metal2 [lindex $drain 1] [lindex $drain 0] $gap_out
            draw::via via1 $gap_out [lindex $drain 1]
            draw::gap_wire $gap_out [list [dict get $output_pads n_right]] [lindex $drain 1]
        }
        draw::gap_wire $gap_select [list [dict get $select_second_pads n_left] [dict get $select_second_pads p_left]] {}
        draw::gap_wire $gap_select_bar [list [dict get $select_first_pads n_left] [dict get $select_first_pads p_left]] {}

        # GATES
        draw::via via1 $straight $t0 [draw::lone_width]
        draw::vwire metal1 $straight $t2 [lindex [dict get $straight_pads p_gate] 3]
        draw::via via1 $straight $t2
        draw::vwire metal1 $crossed [lindex [dict get $crossed_pads n_gate] 1] $t2
        draw::via via1 $crossed $t2
        draw::via via1 $crossed $t3 [draw::lone_width]
        foreach column [list $output_pads $select_second_pads $select_first_pads] x [list $output $select_second $select_first] {
            draw::vwire metal1 $x [lindex [dict get $column n_gate] 1] [lindex [dict get $column p_gate] 3]
        }
        draw::via via1 $output $t1
        if {$fingers == 2} {
            draw::finger_gate $output_pads $finger_pads
        }
        draw::via via1 $select_second $t0
        draw::via via1 $select_first $t0

        # TRACKS
        set pullback [expr {$dummy ? $space : 0}]
        draw::hwire metal2 $t1 $pullback $gap_in
        draw::via via1 $gap_in $t1
        draw::hwire metal2 $t1 $gap_mux $output
        draw::via via1 $gap_mux $t1
        draw::hwire metal2 $t1 $gap_out [expr {$width - $pullback}]
        draw::via via1 $gap_out $t1
        draw::hwire metal2 $t0 $straight $gap_select_bar
        draw::via via1 $gap_select_bar $t0
        draw::hwire metal2 $t3 $crossed $gap_select_bar
        draw::via via1 $gap_select_bar $t3
        draw::hwire metal2 $t2 $straight $gap_select
        draw::via via1 $gap_select $t2

        # WINDOW ENTRY AND EXIT
        draw::vwire metal2 $x_in $edge $t1
        draw::vwire metal2 $x_out $edge $crossing
        draw::hwire metal2 $crossing $x_out $gap_crossed_in
        draw::bend metal2 $x_out $crossing
        draw::via via1 $gap_crossed_in $crossing

        # SUPPLY STRAP AND PORTS
        draw::via via1 $strap $vdd
        draw::via via2 $strap $vdd
        if {!$dummy} {
            draw::label in_$suffix metal2 0.1 $t1
            draw::label out_$suffix metal2 [expr {$width - 0.1}] $t1
        }
        draw::label vdd metal1 [expr {$width - 0.3}] $vdd
    }
    draw::half 1
    draw::set_width $width
    draw::set_levels $levels
    draw::window $x_in $x_c $offset $run $edge [draw::rule stage_trim]

    # select input, shared by both halves
    draw::vwire metal2 $select_first [expr {-$t0}] $t0
    if {$dummy} {
        draw::hwire metal1 0 $ground $select_first
        draw::via via1 $select_first 0
    } else {
        draw::label c metal2 $select_first 0
    }

    draw::vwire metal1 $ground [expr {-$vss}] $vss
    draw::vwire metal3 $strap [expr {-$vdd}] $vdd [draw::rule metal3_wire]
    draw::label vss metal1 [expr {$width - 0.3}] $vss
}
