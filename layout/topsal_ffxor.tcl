# Each half holds one nMOS row next to the ground rail on the axis and one pMOS row above it, in
# three chains of diffusion that run the same in both rows: the input inverter (supply, inb), the
# transmission gates and the bit inverter (bit, x, bitb, supply), and the buffer. The input
# inverter's gate is one poly with a bar through the middle row of the channel to the nMOS at bit
# and the pMOS at bitb, as s in the stage, and inb takes a contact on each of the other two
# transmission gates. bit crosses the axis on metal2 at its pad column.
proc topsal_ffxor {sizes} {
    set size [dict get $sizes ffxor]

    # DEVICES
    foreach device {bit_n input_n pass_n buffer_n bit_p input_p pass_p buffer_p} {
        if {![dict exists $size $device]} {
            error "the XOR's sizes have no '$device'"
        }
        set w [dict get $size $device w]
        set l [dict get $size $device l]
        set type [expr {[string index $device end] eq "n" ? "nmos" : "pmos"}]
        set geometry($device) [draw::device $type $w $l none]
        set length($device) $l
    }
    set lmax 0
    foreach device [array names length] {
        set lmax [expr {max($lmax, $length($device))}]
    }
    set offset_n [draw::contact_offset [draw::device nmos [dict get $size pass_n w] [dict get $size pass_n l] top]]
    set offset_p [draw::contact_offset [draw::device pmos [dict get $size pass_p w] [dict get $size pass_p l] bottom]]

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
        error "the kit's stage_pitch [format %.3f $pitch] um is below the [format %.3f $least] um that the XOR's devices need"
    }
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
    foreach device {bit_n input_n pass_n buffer_n} {
        lassign [dict get $geometry($device) channel] x1 y1 x2 y2
        set widest_n [expr {max($widest_n, $y2 - $y1)}]
    }
    set widest_p 0
    set narrowest_p 1e9
    foreach device {bit_p input_p pass_p buffer_p} {
        lassign [dict get $geometry($device) channel] x1 y1 x2 y2
        set widest_p [expr {max($widest_p, $y2 - $y1)}]
        set narrowest_p [expr {min($narrowest_p, $y2 - $y1)}]
    }
    set n_bottom [expr {max($tap / 2.0 + [draw::rule diff_to_tap], $rail / 2.0 + $space + $strap_h / 2.0 - $widest_n / 2.0)}]
    set n_top [expr {$n_bottom + $widest_n}]
    set n_via [expr {$n_top - $widest_n / 2.0}]
    set step [expr {max($poly_h / 2.0 + $poly_space + $lmax / 2.0, $via_h + $space, $metal_h / 2.0 + $space + $wire / 2.0)}]
    set low [draw::snap [expr {max($n_top + $offset_n, $n_via + $strap_h / 2.0 + $space + $via_h / 2.0)}]]
    set middle [expr {$low + $step}]
    set high [expr {$middle + $step}]
    set p_bottom [expr {max($high + $offset_p, $high + $via_h / 2.0 + $space + $strap_h / 2.0 - $narrowest_p / 2.0)}]
    set p_top [expr {$p_bottom + $widest_p}]
    set p_via [expr {$p_bottom + $narrowest_p / 2.0}]
    set patch [expr {max($strap_h, [draw::rule metal1_area] / $strap_w)}]
    set x_track [expr {$p_via + $strap_h / 2.0 + $space + $wire / 2.0}]
    set vdd [expr {$p_top + [draw::rule diff_to_tap] + $tap / 2.0}]
    set top [expr {$vdd + $tap / 2.0 + [draw::rule nwell_enclosure]}]
    set well [expr {$p_bottom - [draw::rule nwell_enclosure]}]
    foreach device {bit_p input_p pass_p buffer_p} {
        if {[dict exists $geometry($device) well]} {
            lassign [dict get $geometry($device) channel] x1 y1 x2 y2
            set below [expr {$y1 - [lindex [dict get $geometry($device) well] 1]}]
            set well [expr {min($well, $p_bottom - $below)}]
        }
    }

    # COLUMNS
    # Pads are named by their net, gates by their device. The input inverter's chain comes first,
    # so that r meets its gate at the left edge, and its inb pad faces the pass gates.
    set half_pitch [expr {$pitch / 2.0}]
    set chain_gap [expr {2 * $ext + [draw::rule diff_space]}]
    set margin [expr {max([draw::rule diff_space] / 2.0, [draw::rule nwell_enclosure])}]
    set supply_in [draw::snap [expr {$margin + $ext}]]
    set input [expr {$supply_in + $half_pitch}]
    set inb [expr {$input + $half_pitch}]
    set bit [expr {$inb + $chain_gap}]
    set pass_high [expr {$bit + $half_pitch}]
    set x [expr {$pass_high + $half_pitch}]
    set pass_low [expr {$x + $half_pitch}]
    set bitb [expr {$pass_low + $half_pitch}]
    set inverter [expr {$bitb + $half_pitch}]
    set supply [expr {$inverter + $half_pitch}]
    # The buffer takes a chain of its own. On SKY130 its wider pMOS diffusion, one pitch from the
    # bit inverter's gate, would come within poly.4 of that gate's end cap.
    set supply_out [expr {$supply + $chain_gap}]
    set buffer [expr {$supply_out + $half_pitch}]
    set sel [expr {$buffer + $half_pitch}]
    set width [expr {ceil(($sel + $ext + $margin) / $grid - 1e-6) * $grid}]

    foreach sign {1 -1} port {r rb} {
        draw::half $sign

        # SUPPLY AND WELL
        set inset [draw::rule nwell_enclosure]
        draw::tap_strip nsub $inset [expr {$width - $inset}] $vdd 0 $width
        draw::rect [draw::rule nwell] 0 $well $width $top

        # ROWS
        foreach column [list $input $pass_high $pass_low $inverter $buffer] device {input pass pass bit buffer} {
            lassign [dict get $geometry(${device}_n) channel] x1 y1 x2 y2
            draw::paint_device $geometry(${device}_n) $column [expr {$n_top - ($y2 - $y1) / 2.0}]
            lassign [dict get $geometry(${device}_p) channel] x1 y1 x2 y2
            draw::paint_device $geometry(${device}_p) $column [expr {$p_bottom + ($y2 - $y1) / 2.0}]
        }

        # POLY
        # r joins the input gate, the high pass nMOS and the low pass pMOS by a bar in the middle
        # row, and inb takes a contact on each of the other two.
        draw::vwire poly $input $n_top $p_bottom $length(input_n)
        draw::hwire poly $middle [expr {$input - $length(input_n) / 2.0}] [expr {$pass_low + $length(pass_p) / 2.0}] $lmax
        draw::vwire poly $pass_high $n_top [expr {$middle + $lmax / 2.0}] $length(pass_n)
        draw::vwire poly $pass_low [expr {$middle - $lmax / 2.0}] $p_bottom $length(pass_p)
        draw::vwire poly $pass_low $n_top $low $length(pass_n)
        draw::vwire poly $pass_high $high $p_bottom $length(pass_p)
        draw::gate_contact $input $middle
        draw::gate_contact $pass_low $low
        draw::gate_contact $pass_high $high
        foreach column [list $inverter $buffer] row [list $high $low] device {bit buffer} {
            draw::vwire poly $column $n_top $p_bottom $length(${device}_n)
            draw::gate_contact $column $row
        }

        # STRAPS
        foreach column [list $inb $bit $x $bitb $sel] {
            draw::via via1 $column $n_via $strap_w $strap_h
            draw::via via1 $column $p_via $strap_w $strap_h
            draw::rect metal1 [expr {$column - $strap_w / 2.0}] [expr {$n_via + $strap_h / 2.0 - $patch}] \
                [expr {$column + $strap_w / 2.0}] [expr {$n_via + $strap_h / 2.0}]
            draw::rect metal1 [expr {$column - $strap_w / 2.0}] [expr {$p_via - $strap_h / 2.0}] \
                [expr {$column + $strap_w / 2.0}] [expr {$p_via - $strap_h / 2.0 + $patch}]
            draw::vwire metal2 $column $n_via $p_via $strap_w
        }

        # SUPPLY PADS
        foreach column [list $supply_in $supply $supply_out] {
            draw::rect metal1 [expr {$column - $wire / 2.0}] 0 [expr {$column + $wire / 2.0}] $n_via
            draw::rect metal1 [expr {$column - $wire / 2.0}] $p_via [expr {$column + $wire / 2.0}] $vdd
        }

        # GATE WIRES
        # r from the left edge; inb from its pads to both contacts
        draw::hwire metal1 $middle 0 $input
        draw::via via1 $inb $low
        draw::via via1 $inb $high
        draw::hwire metal1 $low $inb $pass_low
        draw::hwire metal1 $high $inb $pass_high
        # bit from its pads to the bit inverter
        draw::via via1 $bit $middle
        draw::hwire metal1 $middle $bit $inverter
        draw::vwire metal1 $inverter $middle $high
        draw::bend metal1 $inverter $middle
        # x over the pMOS row to the buffer
        draw::vwire metal2 $x $p_via $x_track
        draw::hwire metal2 $x_track $x $supply
        draw::vwire metal2 $supply $low $x_track
        draw::bend metal2 $x $x_track
        draw::bend metal2 $supply $x_track
        draw::via via1 $supply $low
        draw::hwire metal1 $low $supply $buffer
        # the output to the right edge, unlabelled in the bottom half
        draw::hwire metal2 $middle $sel $width

        # SUPPLY STRAP AND PORTS
        draw::via via1 $supply_in $vdd
        draw::via via2 $supply_in $vdd
        draw::label $port metal1 0.1 $middle
        if {$sign > 0} {
            draw::label sel metal2 [expr {$width - 0.1}] $middle
        }
        draw::label vdd metal1 [expr {$width - 0.3}] $vdd
    }
    draw::half 1
    draw::set_width $width

    # GROUND RAIL, BIT AND SUPPLY STRAP
    draw::axis_strip $width 0
    draw::vwire metal2 $bit [expr {-$p_via}] $p_via $strap_w
    draw::label bit metal2 $bit 0
    draw::vwire metal3 $supply_in [expr {-$vdd}] $vdd [draw::rule metal3_wire]
    draw::label vss metal1 [expr {$width - 0.3}] 0
}
