# The launch buffer in the stage's frame, its outputs at the stage's input level on the right
# edge. Each half holds its first inverter, [launch_b] first [supply], and its drive inverter,
# [supply] drive [out], the stage's output inverter with its pMOS in the stage's fingers.
# launch and launch_b cross the axis on metal2, as the stage's select does, so the two halves
# stay mirror images.
proc topsal_launch {sizes} {
    set size [dict get $sizes launch]
    set fingers [kits::value $draw::kit stage_out_fingers]
    if {$fingers ni {1 2}} {
        error "the launch buffer draws the drive pfet in 1 or 2 fingers, not '$fingers'"
    }

    # DEVICES
    foreach device {first_n first_p drive_n drive_p} {
        if {![dict exists $size $device]} {
            error "the launch buffer's sizes have no '$device'"
        }
        set w [dict get $size $device w]
        if {$device eq "drive_p"} {
            set w [expr {$w / $fingers}]
        }
        set model [expr {[string index $device end] eq "n" ? "nmos" : "pmos"}]
        set geometry($device) [draw::device $model $w [dict get $size $device l] none]
    }
    set levels [draw::inverter_levels [list $geometry(first_n) $geometry(drive_n)] \
        [list $geometry(first_p) $geometry(drive_p)]]
    foreach level {n_via p_via low high vdd} {
        set $level [dict get $levels $level]
    }

    # COLUMNS
    # The first and the drive inverter keep their own supply diffusions, so the drive pfet's
    # fingers have the stage's junctions.
    set space [draw::rule space]
    set grid [draw::rule grid]
    set via_w [lindex [draw::rule via1_pad] 0]
    set via2_w [lindex [draw::rule via2_pad] 0]
    set ext 0
    foreach device [array names geometry] {
        set ext [expr {max($ext, [draw::diffusion_end $geometry($device)])}]
    }
    set margin [draw::edge_margin]
    set x_left [draw::snap [expr {$margin + $via2_w / 2.0}]]
    set x_launch [expr {$x_left + max($via2_w, $via_w) / 2.0 + $space + $via_w / 2.0}]
    set x_inverse [expr {$x_launch + $via_w + $space}]
    set x_first [expr {$x_inverse + [draw::finger_shift $geometry(first_n)] / 2.0}]
    set supply [expr {$x_first + [draw::finger_shift $geometry(first_n)] / 2.0 + 2 * $ext + [draw::rule diff_space]}]
    set x_drive [expr {$supply + [draw::finger_shift $geometry(drive_n)] / 2.0}]
    set output [expr {$x_drive + [draw::finger_shift $geometry(drive_n)] / 2.0}]
    set last [expr {$output + ($fingers - 1) * [draw::finger_shift $geometry(drive_p)]}]
    set width [expr {ceil(($last + max($ext, $via2_w / 2.0) + $margin) / $grid - 1e-6) * $grid}]
    set stub [draw::metal3_stub]
    set x_strap [draw::strap_between [expr {max($x_left + $via2_w / 2.0, $stub)}] \
        [expr {min($output - $via2_w / 2.0, $width - $stub)}]]

    foreach sign {1 -1} suffix {t b} {
        draw::half $sign
        draw::frame $width $levels
        set first [draw::inverter_column $levels $geometry(first_n) $geometry(first_p) $x_first left $low]
        set drive [draw::inverter_column $levels $geometry(drive_n) $geometry(drive_p) $x_drive right $high \
            [dict get $first poly] $fingers]

        # SUPPLIES
        draw::to_rail [dict get $first n_right] 0
        draw::to_rail [dict get $first p_right] $vdd
        draw::to_rail [dict get $drive n_left] 0
        draw::to_rail [dict get $drive p_left] $vdd
        if {$fingers == 2} {
            draw::to_rail [dict get $drive p_end] $vdd
        }

        # SIGNALS
        draw::via via1 $x_launch $low
        draw::hwire metal1 $low $x_launch [dict get $first contact]
        draw::strap $x_inverse $levels
        draw::via via1 $x_inverse $high
        draw::hwire metal1 $high $x_inverse [dict get $drive contact]
        draw::strap $output $levels

        # OUTPUT
        draw::via via2 $output $p_via
        draw::hwire metal3 $p_via [expr {min($output, $width - $stub)}] $width [draw::rule metal3_wire]
        draw::label out_$suffix metal3 [expr {$width - 0.1}] $p_via
    }
    draw::half 1

    # LAUNCH AND LAUNCH_B, SHARED BY BOTH HALVES
    draw::vwire metal2 $x_launch [expr {-$low}] $low
    draw::vwire metal2 $x_inverse [expr {-$n_via}] $n_via $via_w
    draw::label launch metal2 $x_launch 0

    draw::inverter_frame $width $levels $x_left $output $x_strap
    draw::set_width $width
    draw::set_levels [draw::levels_of topsal_stage]
}
