# The matched delay, in the stage's frame so that it abuts a stage on either side. A half holds
# its inverters in pairs, [b] restore [vss] carry [c], whose nMOS share the ground diffusion, with
# a diffusion gap between pairs. The carry pMOS stands over the right end of its long nMOS gate,
# above the pair's output, and the carry's gate contact on a stub at the left end, next to the
# strap that drives it. The last pair ends in the short output inverter in place of a carry, and
# its two pMOS share their supply diffusion as the nMOS do.

# Inverters a path, from the sizes
proc topsal_delay_count {size} {
    if {![dict exists $size inverters]} {
        error "the delay's sizes have no inverter count"
    }
    set count [dict get $size inverters]
    if {![string is integer -strict $count]} {
        error "the delay's inverter count must be a whole number, not '$count'"
    }
    if {$count < 2} {
        error "the delay needs 2 or more inverters a path, not $count"
    }
    if {$count % 2} {
        error "the delay's inverters invert, so their count must be even, not $count"
    }
    return $count
}

proc topsal_delay {sizes} {
    if {[dict exists $sizes stage topology] && [dict get $sizes stage topology] eq "tg_buffered"} {
        error "the delay's generator puts the restore inverter first, for a stage that inverts, and the stage's topology 'tg_buffered' does not"
    }
    set size [dict get $sizes delay]
    set count [topsal_delay_count $size]

    # DEVICES
    # The drawn stage inverts, so the restore inverter comes first, as in the schematic.
    set first restore
    set second carry
    foreach kind [list $first $second output] {
        foreach type {n p} model {nmos pmos} {
            set device ${kind}_$type
            if {![dict exists $size $device]} {
                error "the delay's sizes have no '$device'"
            }
            set geometry($device) [draw::device $model [dict get $size $device w] [dict get $size $device l] none]
        }
    }
    set levels [draw::inverter_levels [list $geometry(restore_n) $geometry(carry_n)] \
        [list $geometry(restore_p) $geometry(carry_p)]]
    foreach level {p_via low high vdd} {
        set $level [dict get $levels $level]
    }

    # COLUMNS
    # Gates of a pair stand so that the diffusion they share is as long as the stage's, stage_pitch
    # less the least length, which is what the schematic gives each side half of.
    set space [draw::rule space]
    set grid [draw::rule grid]
    set via_w [lindex [draw::rule via1_pad] 0]
    set via2_w [lindex [draw::rule via2_pad] 0]
    set gap [expr {[kits::value $draw::kit stage_pitch] - [kits::value $draw::kit lmin]}]
    set reach [expr {[draw::pad_reach $geometry(${first}_n)] + max([draw::pad_reach $geometry(${second}_n)], \
        [draw::pad_reach $geometry(output_n)])}]
    if {$gap < $reach - 1e-9} {
        error [format "the kit's stage_pitch leaves %.3f um between the delay's gates, under the %.3f um of their pads" $gap $reach]
    }
    set ext 0
    foreach device [array names geometry] {
        set ext [expr {max($ext, [draw::diffusion_end $geometry($device)])}]
    }
    set margin [draw::edge_margin]
    set x_in [draw::snap [expr {$margin + $via2_w / 2.0}]]
    set strap [expr {$x_in + max($via_w, $via2_w) / 2.0 + $space + $via_w / 2.0}]
    set pairs {}
    for {set pair 0} {$pair < $count / 2} {incr pair} {
        set kind [expr {$pair == $count / 2 - 1 ? "output" : $second}]
        set x_first [expr {$strap + [draw::finger_shift $geometry(${first}_n)] / 2.0}]
        set x_second [expr {$x_first + [draw::gate_length $geometry(${first}_n)] / 2.0 + $gap \
            + [draw::gate_length $geometry(${kind}_n)] / 2.0}]
        set output [expr {$x_second + [draw::finger_shift $geometry(${kind}_n)] / 2.0}]
        lappend pairs [list $strap $x_first $x_second $output $kind]
        set strap [expr {$output + 2 * $ext + [draw::rule diff_space]}]
    }
    set width [expr {ceil(($output + max($ext, $via2_w / 2.0) + $margin) / $grid - 1e-6) * $grid}]
    set stub [draw::metal3_stub]
    set x_strap [draw::strap_between [expr {max($x_in + $via2_w / 2.0, $stub)}] \
        [expr {min($output - $via2_w / 2.0, $width - $stub)}]]

    foreach sign {1 -1} suffix {t b} {
        draw::half $sign
        draw::frame $width $levels

        set from $x_in
        foreach pair $pairs {
            lassign $pair strap x_first x_second output kind
            set a [draw::inverter_column $levels $geometry(${first}_n) $geometry(${first}_p) $x_first left $low]
            set b [draw::inverter_column $levels $geometry(${kind}_n) $geometry(${kind}_p) $x_second right $high \
                [dict get $a poly]]

            # pMOS of a pair apart, or sharing their supply diffusion where their pads overlap, as the
            # nMOS pads do (the kit's contacts need not sit in the middle of a shared diffusion)
            lassign [dict get $a p_right] x1 y1 x2 y2
            lassign [dict get $b p_left] x3 y3 x4 y4
            set shared [expr {$x3 < $x2 - 1e-9 && $x1 < $x4 - 1e-9}]
            if {$shared && [dict get $size ${kind}_p w] != [dict get $size ${first}_p w]} {
                error "the delay's $kind pMOS shares its supply pad with the $first pMOS, so their widths must be equal"
            }
            set apart [expr {[lindex [draw::centre [dict get $b p_left]] 0] - [draw::diffusion_end $geometry(${kind}_p)] \
                - [lindex [draw::centre [dict get $a p_right]] 0] - [draw::diffusion_end $geometry(${first}_p)]}]
            if {!$shared && $apart < [draw::rule diff_space] - 1e-9} {
                error [format "the delay's %s nMOS is too short to keep its pair's pMOS apart" $kind]
            }

            # SUPPLIES
            draw::to_rail [dict get $a n_right] 0
            draw::to_rail [dict get $b n_left] 0
            draw::to_rail [dict get $a p_right] $vdd
            draw::to_rail [dict get $b p_left] $vdd

            # SIGNALS
            draw::via via1 $from $low
            draw::hwire metal1 $low $from [dict get $a contact]
            draw::strap $strap $levels
            draw::via via1 $strap $high
            draw::hwire metal1 $high $strap [dict get $b contact]
            draw::strap $output $levels
            set from $output
        }

        # PORTS
        draw::via via2 $x_in $p_via
        draw::vwire metal2 $x_in $low $p_via
        draw::hwire metal3 $p_via 0 [expr {max($x_in, $stub)}] [draw::rule metal3_wire]
        draw::via via2 $output $p_via
        draw::hwire metal3 $p_via [expr {min($output, $width - $stub)}] $width [draw::rule metal3_wire]
        draw::label in_$suffix metal3 0.1 $p_via
        draw::label out_$suffix metal3 [expr {$width - 0.1}] $p_via
    }
    draw::half 1
    draw::inverter_frame $width $levels $x_in $output $x_strap
    draw::set_width $width
    draw::set_levels [draw::levels_of topsal_stage]
}
