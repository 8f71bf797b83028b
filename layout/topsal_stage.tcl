# Each half holds one nMOS row next to the shared ground rail on the axis and one pMOS row above
# it, with the crossover window beside the rail at the left end. The rows share their diffusions
# in three chains a half: the transmission gates (in_b, m, in_t), the select inverters (s,
# supply, sb) and the output inverter. Every gate column but the two transmission gates'
# carries one poly from the nMOS to the pMOS.
#
# The dummy is the stage with its inputs and select tied to ground, no ports but the supplies,
# and its input and output wires pulled back from both cell edges, so that it abuts a stage on
# either side without joining it.
proc topsal_stage {sizes {kind stage}} {
    if {$kind ni {stage dummy}} {
        error "the stage generator draws a stage or a dummy, not '$kind'"
    }
    set dummy [expr {$kind eq "dummy"}]
    set size [dict get $sizes stage]
    if {[dict exists $size topology] && [dict get $size topology] ne "tg"} {
        error "the stage generator draws the transmission-gate stage only, not '[dict get $size topology]'"
    }
    set fingers [kits::value $draw::kit stage_out_fingers]
    if {$fingers ni {1 2}} {
        error "the stage generator draws the output pfet in 1 or 2 fingers, not '$fingers'"
    }

    # DEVICES
    foreach device {sel_n tg_n out_n sel_p tg_p out_p} {
        set w [dict get $size $device w]
        set l [dict get $size $device l]
        if {$device eq "out_p"} {
            set w [expr {$w / $fingers}]
        }
        set type [expr {[string index $device end] eq "n" ? "nmos" : "pmos"}]
        set geometry($device) [draw::device $type $w $l none]
        set length($device) $l
    }
    set lmax 0
    foreach device [array names length] {
        set lmax [expr {max($lmax, $length($device))}]
    }
    set offset_n [draw::contact_offset [draw::device nmos [dict get $size tg_n w] [dict get $size tg_n l] top]]
    set offset_p [draw::contact_offset [draw::device pmos [dict get $size tg_p w] [dict get $size tg_p l] bottom]]

    # PITCH
    set space [draw::rule space]
    set wire [draw::rule wire]
    set grid [draw::rule grid]
    lassign [draw::rule via1_pad] via_w via_h
    lassign [draw::contact_pad poly] poly_w poly_h
    lassign [draw::contact_pad metal1] metal_w metal_h
    set poly_space [draw::rule poly_space]
    set pitch [kits::value $draw::kit stage_pitch]
    set least [expr {$poly_w / 2.0 + $poly_space + $lmax / 2.0}]
    set ext 0
    foreach device [array names geometry] {
        set least [expr {max($least, [draw::finger_shift $geometry($device)])}]
        set ext [expr {max($ext, [draw::diffusion_end $geometry($device)])}]
    }
    if {$pitch < $least - 1e-9} {
        error "the kit's stage_pitch [format %.3f $pitch] um is below the [format %.3f $least] um that the devices and gate contacts need"
    }
    # straps at pad columns take their via pads turned where the plain pads would crowd
    if {$pitch - $via_w < $space - 1e-9} {
        set strap_w $via_h
        set strap_h $via_w
    } else {
        set strap_w $via_w
        set strap_h $via_h
    }

    # LEVELS OF THE TOP HALF
    set tap [draw::rule tap_height]
    set rail [draw::rule rail]
    set widest_n 0
    foreach device {sel_n tg_n out_n} {
        lassign [dict get $geometry($device) channel] x1 y1 x2 y2
        set widest_n [expr {max($widest_n, $y2 - $y1)}]
    }
    set widest_p 0
    set narrowest_p 1e9
    foreach device {sel_p tg_p out_p} {
        lassign [dict get $geometry($device) channel] x1 y1 x2 y2
        set widest_p [expr {max($widest_p, $y2 - $y1)}]
        set narrowest_p [expr {min($narrowest_p, $y2 - $y1)}]
    }
    set n_bottom [expr {max($tap / 2.0 + [draw::rule diff_to_tap], $rail / 2.0 + $space + $strap_h / 2.0 - $widest_n / 2.0)}]
    set n_top [expr {$n_bottom + $widest_n}]
    set n_via [expr {$n_top - $widest_n / 2.0}]
    set step [expr {max($poly_h / 2.0 + $poly_space + $lmax / 2.0, $via_h + $space, $metal_h / 2.0 + $space + $wire / 2.0)}]
    set low [draw::snap [expr {max($n_top + $offset_n, $n_via + $strap_h / 2.0 + $space + $wire / 2.0)}]]
    set middle [expr {$low + $step}]
    set high [expr {$middle + $step}]
    set p_bottom [expr {max($high + $offset_p, $high + $wire / 2.0 + $space + $strap_h / 2.0 - $narrowest_p / 2.0)}]
    set p_top [expr {$p_bottom + $widest_p}]
    set p_via [expr {$p_bottom + $narrowest_p / 2.0}]
    # a strap's via pad grows away from the channel to the kit's metal1 area
    set patch [expr {max($strap_h, [draw::rule metal1_area] / $strap_w)}]
    lassign [draw::rule via2_pad] via2_w via2_h
    set m_track [expr {$p_via + $via2_h / 2.0 + $space + $wire / 2.0}]
    set vdd [expr {$p_top + [draw::rule diff_to_tap] + $tap / 2.0}]
    if {$m_track + $wire / 2.0 + $space + $via2_h / 2.0 > $vdd + 1e-9} {
        error "the pMOS row of [format %.3f $widest_p] um leaves no room for the track of m under the supply rail"
    }
    set top [expr {$vdd + $tap / 2.0 + [draw::rule nwell_enclosure]}]
    set well [expr {$p_bottom - [draw::rule nwell_enclosure]}]
    foreach device {sel_p tg_p out_p} {
        if {[dict exists $geometry($device) well]} {
            lassign [dict get $geometry($device) channel] x1 y1 x2 y2
            set below [expr {$y1 - [lindex [dict get $geometry($device) well] 1]}]
            set well [expr {min($well, $p_bottom - $below)}]
        }
    }

    # COLUMNS
    # Pads are named by their chain (a transmission gates, c select inverters, b output
    # inverter), gates by their device.
    lassign [draw::window_size] offset run edge window_half
    set lone [draw::lone_width]
    set x_in [expr {$via_w / 2.0 + $space + 0.1}]
    set x_c [expr {$x_in + $window_half}]
    set x_out [expr {$x_c + $window_half}]
    set rail_from [draw::snap [expr {$x_out + $lone / 2.0 + $space}]]
    set half_pitch [expr {$pitch / 2.0}]
    set chain_gap [expr {2 * $ext + [draw::rule diff_space]}]

    set a0 [draw::snap [expr {$x_out + $lone / 2.0 + $space + $strap_w / 2.0}]]
    set cross [expr {$a0 + $half_pitch}]
    set a1 [expr {$a0 + $pitch}]
    set straight [expr {$a1 + $half_pitch}]
    set a2 [expr {$a1 + $pitch}]
    # via2 of in_t stands clear of the straps beside it
    set in_via [expr {max($a2, $a1 + $strap_w / 2.0 + $space + $via2_w / 2.0)}]
    set c0 [expr {max($a2 + $chain_gap, $in_via + $via2_w / 2.0 + $space + $strap_w / 2.0)}]
    set second [expr {$c0 + $half_pitch}]
    set c1 [expr {$c0 + $pitch}]
    set first [expr {$c1 + $half_pitch}]
    set c2 [expr {$c1 + $pitch}]
    set b0 [expr {$c2 + $chain_gap}]
    set output [expr {$b0 + $half_pitch}]
    set b1 [expr {$b0 + $pitch}]
    set last $b1
    if {$fingers == 2} {
        set finger [expr {$b1 + $half_pitch}]
        set last [expr {$b1 + $pitch}]
    }
    set margin [expr {max([draw::rule diff_space] / 2.0, [draw::rule nwell_enclosure])}]
    set width [expr {ceil(($last + $ext + $margin) / $grid - 1e-6) * $grid}]

    # the contact of s sits clear of the straight nMOS's contact one row below
    set s_contact [expr {$straight + $poly_w + $poly_space}]
    set out_via [expr {max($b1, $b0 + $wire / 2.0 + $space + $via2_w / 2.0)}]
    set strap $second
    set metal3 [draw::rule metal3_wire]
    set stub [expr {[draw::rule metal3_area] / $metal3}]
    set pullback [expr {$dummy ? [draw::rule metal3_space] : 0}]
    set out_from [expr {min($out_via, $width - $pullback - $stub)}]
    # the dummy's entry via keeps the pulled-back metal3 clear of a neighbour's output
    set entry_via [expr {max($x_in, $pullback + $via2_w / 2.0)}]

    foreach sign {1 -1} suffix {t b} {
        draw::half $sign

        # SUPPLY AND WELL
        set inset [draw::rule nwell_enclosure]
        draw::tap_strip nsub $inset [expr {$width - $inset}] $vdd 0 $width
        draw::rect [draw::rule nwell] 0 $well $width $top

        # ROWS
        foreach x [list $cross $straight $second $first $output] device {tg_n tg_n sel_n sel_n out_n} {
            lassign [dict get $geometry($device) channel] x1 y1 x2 y2
            draw::paint_device $geometry($device) $x [expr {$n_top - ($y2 - $y1) / 2.0}]
        }
        set columns [list $cross $straight $second $first $output]
        set devices {tg_p tg_p sel_p sel_p out_p}
        if {$fingers == 2} {
            lappend columns $finger
            lappend devices out_p
        }
        foreach x $columns device $devices {
            lassign [dict get $geometry($device) channel] x1 y1 x2 y2
            draw::paint_device $geometry($device) $x [expr {$p_bottom + ($y2 - $y1) / 2.0}]
        }

        # POLY
        # In the transmission gates s joins the crossed nMOS and the straight pMOS by a bar in
        # the middle row, and sb takes a contact on each of the other two.
        draw::vwire poly $cross $n_top [expr {$middle + $lmax / 2.0}] $length(tg_n)
        draw::hwire poly $middle [expr {$cross - $length(tg_n) / 2.0}] $s_contact $lmax
        draw::vwire poly $straight [expr {$middle - $lmax / 2.0}] $p_bottom $length(tg_p)
        draw::vwire poly $straight $n_top $low $length(tg_n)
        draw::vwire poly $cross $high $p_bottom $length(tg_p)
        draw::gate_contact $s_contact $middle
        draw::gate_contact $straight $low
        draw::gate_contact $cross $high

        foreach x [list $second $first $output] row [list $low $high $high] device {sel_n sel_n out_n} {
            draw::vwire poly $x $n_top $p_bottom $length($device)
            draw::gate_contact $x $row
        }
        if {$fingers == 2} {
            draw::vwire poly $finger [expr {$high - $lmax / 2.0}] $p_bottom $length(out_p)
            draw::hwire poly $high $output $finger $lmax
        }

        # STRAPS
        # pad columns whose nMOS and pMOS pads share a net, on metal2 from via to via
        foreach x [list $a0 $a1 $a2 $c0 $c2 $b1] {
            draw::via via1 $x $n_via $strap_w $strap_h
            draw::via via1 $x $p_via $strap_w $strap_h
            draw::rect metal1 [expr {$x - $strap_w / 2.0}] [expr {$n_via + $strap_h / 2.0 - $patch}] \
                [expr {$x + $strap_w / 2.0}] [expr {$n_via + $strap_h / 2.0}]
            draw::rect metal1 [expr {$x - $strap_w / 2.0}] [expr {$p_via - $strap_h / 2.0}] \
                [expr {$x + $strap_w / 2.0}] [expr {$p_via - $strap_h / 2.0 + $patch}]
            draw::vwire metal2 $x $n_via $p_via $strap_w
        }

        # SUPPLY PADS
        set supplies [list $c1 $b0]
        if {$fingers == 2} {
            lappend supplies $last
        }
        foreach x [list $c1 $b0] {
            draw::rect metal1 [expr {$x - $wire / 2.0}] 0 [expr {$x + $wire / 2.0}] $n_via
        }
        foreach x $supplies {
            draw::rect metal1 [expr {$x - $wire / 2.0}] $p_via [expr {$x + $wire / 2.0}] $vdd
        }

        # GATE WIRES
        # sb from the select inverters to the transmission gates and the second inverter
        draw::vwire metal1 $cross $low $high
        draw::hwire metal1 $low $cross $c2
        draw::bend metal1 $cross $low
        draw::bend metal1 $cross $high
        draw::via via1 $c2 $low
        # s back from the second select inverter
        draw::hwire metal1 $middle $c0 $s_contact $metal_h
        draw::via via1 $c0 $middle
        # c up from the axis to the first select inverter
        draw::via via1 $c1 $high
        draw::hwire metal1 $high $c1 $first
        # m from the transmission gates over the pMOS row to the output inverter
        draw::vwire metal2 $a1 $p_via $m_track
        draw::hwire metal2 $m_track $a1 $b0
        draw::vwire metal2 $b0 $high $m_track
        draw::bend metal2 $a1 $m_track
        draw::bend metal2 $b0 $m_track
        draw::via via1 $b0 $high
        draw::hwire metal1 $high $b0 $output

        # INPUTS AND OUTPUT
        # in_b leaves the window on metal2 into the crossed pads' strap; in_t comes on metal3 over
        # the pMOS row
        draw::hwire metal2 $edge $x_out $a0
        draw::via via2 $in_via $p_via
        draw::hwire metal2 $p_via $a2 $in_via
        draw::via via2 $entry_via $p_via
        draw::hwire metal2 $p_via $x_in $entry_via
        draw::vwire metal2 $x_in $edge $p_via
        draw::bend metal2 $x_in $p_via
        draw::hwire metal3 $p_via $pullback $in_via $metal3
        draw::via via2 $out_via $p_via
        draw::hwire metal2 $p_via $b1 $out_via
        draw::hwire metal3 $p_via $out_from [expr {$width - $pullback}] $metal3
        if {$dummy} {
            draw::rect metal1 [expr {$a2 - $wire / 2.0}] 0 [expr {$a2 + $wire / 2.0}] $n_via
        }

        # SUPPLY STRAP AND PORTS
        draw::via via1 $strap $vdd
        draw::via via2 $strap $vdd
        if {!$dummy} {
            draw::label in_$suffix metal3 0.1 $p_via
            draw::label out_$suffix metal3 [expr {$width - 0.1}] $p_via
        }
        draw::label vdd metal1 [expr {$width - 0.3}] $vdd
    }
    draw::half 1
    set bridge [draw::rule stage_bridge]
    set levels [dict create vss 0 vdd $vdd top $top well $well n_bottom $n_bottom n_top $n_top \
        p_bottom $p_bottom p_top $p_top p_via $p_via bridge $bridge]
    draw::set_width $width
    draw::set_levels $levels
    draw::window $x_in $x_c $offset $run $edge [draw::rule stage_trim]

    # GROUND RAIL
    # The rail starts beyond the window, and metal3 bridges at both cell edges join it to the
    # rails of abutted cells.
    draw::axis_strip $width $rail_from
    draw::ground_bridge 0 $cross $cross $bridge
    draw::ground_bridge $output $width $output $bridge

    # SELECT INPUT, SHARED BY BOTH HALVES
    draw::vwire metal2 $c1 [expr {-$high}] $high
    if {$dummy} {
        draw::via via1 $c1 0
    } else {
        draw::label c metal2 $c1 0
    }
    draw::vwire metal3 $strap [expr {-$vdd}] $vdd [draw::rule metal3_wire]
    draw::label vss metal1 [expr {$width - 0.3}] 0
}
