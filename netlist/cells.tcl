set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kits kits.tcl]
source [file join $root layout cells.tcl]

namespace eval netlist {}

proc netlist::load_sizes {kit {path ""}} {
    if {$path eq ""} {
        set path [file join $::root design $kit sizes.tcl]
    }
    if {![file readable $path]} {
        error "no sizes for kit '$kit': $path is missing"
    }
    set sizes ""
    set unit [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$unit eval $text} message]} {
        interp delete $unit
        error "$path: $message"
    }
    if {![$unit eval {info exists sizes}]} {
        interp delete $unit
        error "$path sets no 'sizes'"
    }
    set sizes [$unit eval {set sizes}]
    interp delete $unit
    return $sizes
}

# One device's w and l, checked against the kit's minimum
proc netlist::device_size {kit sizes cell device} {
    if {[catch {dict get $sizes $cell $device} size]} {
        error "sizes of '$cell' have no device '$device'"
    }
    if {[llength $size] % 2 != 0} {
        error "sizes of '$cell' '$device' are not a w/l list: $size"
    }
    foreach key {w l} {
        if {![dict exists $size $key]} {
            error "sizes of '$cell' '$device' have no $key"
        }
        set value [dict get $size $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "sizes of '$cell' '$device': $key '$value' is not a positive number"
        }
    }
    set w [dict get $size w]
    set l [dict get $size l]
    if {$w < [kits::value $kit wmin] - 1e-9} {
        error "sizes of '$cell' '$device': w $w is below the kit's minimum [kits::value $kit wmin]"
    }
    if {$l < [kits::value $kit lmin] - 1e-9} {
        error "sizes of '$cell' '$device': l $l is below the kit's minimum [kits::value $kit lmin]"
    }
    return [list $w $l]
}

# A device's side has a contacted diffusion of its own, as the generators draw it, unless it is
# named in shared: the stage's rows share a diffusion between two gates a stage_pitch apart,
# and each side then takes half of it. So the schematic carries the junctions of the layout.
# A device of two fingers is written as two devices of half the width, named NAME_f1 and NAME_f2,
# that share their drain: each takes half of its area and perimeter, as Magic extracts them.
# Length of diffusion that each of two gates keeps of the one they share. The stage's gates stand
# a stage_pitch apart at the least length, and the delay keeps the same diffusion between the edges
# of its longer gates, so the shared diffusion is stage_pitch less lmin whatever the gates' length.
proc netlist::shared_length {kit} {
    set pitch [kits::value $kit stage_pitch]
    if {![string is double -strict $pitch]} {
        error "kit '$kit': 'stage_pitch' is not a number: $pitch"
    }
    return [expr {($pitch - [kits::value $kit lmin]) / 2.0}]
}

proc netlist::mos {kit sizes cell name type device drain gate source {fingers 1} {shared {}}} {
    lassign [device_size $kit $sizes $cell $device] w l
    if {$fingers ni {1 2}} {
        error "device '$name' of '$cell': $fingers fingers, not 1 or 2"
    }
    foreach side $shared {
        if {$side ni {drain source}} {
            error "device '$name' of '$cell': a shared side is drain or source, not '$side'"
        }
    }
    set bulk [expr {$type eq "nmos" ? "vss" : "vdd"}]
    set prefix [kits::value $kit device_prefix]
    set unit [kits::value $kit size_suffix]
    set area_unit [kits::value $kit area_suffix]
    set length [kits::value $kit diffusion_length]
    set w [format %.6g [expr {$w / $fingers}]]
    if {$w < [kits::value $kit wmin] - 1e-9} {
        error "sizes of '$cell' '$device': $fingers fingers of w $w are below the kit's minimum [kits::value $kit wmin]"
    }
    foreach side {drain source} {
        if {$side in $shared} {
            set half [shared_length $kit]
            set area($side) [format %.6g [expr {$w * $half}]]
            set perimeter($side) [format %.6g [expr {2.0 * $half}]]
        } else {
            set area($side) [format %.6g [expr {$w * $length}]]
            set perimeter($side) [format %.6g [expr {2.0 * ($w + $length)}]]
        }
    }
    set model [kits::value $kit $type]
    if {$fingers == 1} {
        return "$prefix$name $drain $gate $source $bulk $model w=$w$unit l=$l$unit\
 ad=$area(drain)$area_unit as=$area(source)$area_unit pd=$perimeter(drain)$unit ps=$perimeter(source)$unit"
    }
    set shared_area [format %.6g [expr {$area(drain) / 2.0}]]
    set shared_perimeter [format %.6g [expr {$perimeter(drain) / 2.0}]]
    set lines {}
    foreach finger {f1 f2} {
        lappend lines "$prefix${name}_$finger $drain $gate $source $bulk $model w=$w$unit l=$l$unit\
 ad=$shared_area$area_unit as=$area(source)$area_unit pd=$shared_perimeter$unit ps=$perimeter(source)$unit"
    }
    return [join $lines \n]
}

proc netlist::inverter {kit sizes cell name device_n device_p in out {p_fingers 1} {shared {}}} {
    return [list \
        [mos $kit $sizes $cell ${name}_n nmos $device_n $out $in vss 1 $shared] \
        [mos $kit $sizes $cell ${name}_p pmos $device_p $out $in vdd $p_fingers $shared]]
}

# TOPSAL_STAGE
# Each half has its own select buffer (c to sb to s), so the two halves are mirror images. The
# mux is a transmission gate and an inverter, or with topology tristate in the sizes two
# tristate inverters, whose input devices sit at the rails so that the idle path's input is
# kept off the output by its open enable device.
proc netlist::topology {sizes} {
    if {![dict exists $sizes stage topology]} {
        return tg
    }
    set topology [dict get $sizes stage topology]
    if {$topology ni {tg tristate tg_buffered}} {
        error "stage topology '$topology' is not one of tg, tristate and tg_buffered"
    }
    return $topology
}

# The buffered mux has an inverter at each input, so the stage passes an edge unchanged.
proc netlist::inverting {sizes} {
    expr {[topology $sizes] ne "tg_buffered"}
}

# The drawn stage (topology tg) shares the select inverters' supply diffusion and the
# transmission gates' m; the other topologies are not drawn, so their devices stand alone.
proc netlist::stage {kit sizes} {
    set topology [topology $sizes]
    set drawn [expr {$topology eq "tg" ? "source" : ""}]
    set lines [list ".subckt topsal_stage in_t in_b c out_t out_b vdd vss"]
    foreach half {t b} other {b t} {
        lappend lines "* half $half"
        lappend lines {*}[inverter $kit $sizes stage sela_$half sel_n sel_p c sb_$half 1 $drawn]
        lappend lines {*}[inverter $kit $sizes stage selb_$half sel_n sel_p sb_$half s_$half 1 $drawn]
        if {$topology eq "tristate"} {
            foreach path {straight cross} input [list in_$half in_$other] enable_n [list sb_$half s_$half] enable_p [list s_$half sb_$half] {
                lappend lines [mos $kit $sizes stage ${path}_in_n_$half nmos in_n ${path}_xn_$half $input vss]
                lappend lines [mos $kit $sizes stage ${path}_en_n_$half nmos en_n out_$half $enable_n ${path}_xn_$half]
                lappend lines [mos $kit $sizes stage ${path}_in_p_$half pmos in_p ${path}_xp_$half $input vdd]
                lappend lines [mos $kit $sizes stage ${path}_en_p_$half pmos en_p out_$half $enable_p ${path}_xp_$half]
            }
            continue
        }
        set source in
        if {$topology eq "tg_buffered"} {
            lappend lines {*}[inverter $kit $sizes stage in_$half in_n in_p in_$half a_$half]
            set source a
        }
        lappend lines [mos $kit $sizes stage straight_n_$half nmos tg_n ${source}_$half sb_$half m_$half 1 $drawn]
        lappend lines [mos $kit $sizes stage straight_p_$half pmos tg_p ${source}_$half s_$half m_$half 1 $drawn]
        lappend lines [mos $kit $sizes stage cross_n_$half nmos tg_n ${source}_$other s_$half m_$half 1 $drawn]
        lappend lines [mos $kit $sizes stage cross_p_$half pmos tg_p ${source}_$other sb_$half m_$half 1 $drawn]
        lappend lines {*}[inverter $kit $sizes stage out_$half out_n out_p m_$half out_$half [kits::value $kit stage_out_fingers]]
    }
    lappend lines ".ends topsal_stage"
    return [join $lines \n]
}

# DELAY ELEMENT
# The matched delay's element for the study: two inverters a path, so it passes the edge it
# gets. The carry inverter's long nfet pulls down on a rising input and carries the delay and
# its spread, as the stage's nfets carry the race. The restore inverter's wide pfet pulls up on
# a falling input and carries little of the spread, and its gate is the carry inverter's load.
# The element takes the race edge that the chain gives it first: a non-inverting stage hands on
# a rising edge, so the carry inverter comes first, and an inverting one a falling edge after
# stage 7, so the restore inverter does.
proc netlist::delay_element {kit sizes} {
    set lines [list ".subckt topsal_delay_element in_t in_b out_t out_b vdd vss"]
    set order [expr {[inverting $sizes] ? {restore carry} : {carry restore}}]
    foreach half {t b} {
        lappend lines "* half $half"
        lassign $order first second
        lappend lines {*}[inverter $kit $sizes delay ${first}_$half ${first}_n ${first}_p in_$half mid_$half]
        lappend lines {*}[inverter $kit $sizes delay ${second}_$half ${second}_n ${second}_p mid_$half out_$half]
    }
    lappend lines ".ends topsal_delay_element"
    return [join $lines \n]
}

# TOPSAL_DELAY
# The matched delay: the sizes' count of inverters a path, restore and carry inverters in turn
# as in the element above, but the last inverter is a short output inverter, so that stage 8
# gets a sharp edge and the carry's slow edge stays inside the cell, where both paths load it
# alike. The inverters invert, so an odd count is refused: it would hand stage 8 and every later
# block the other edge. The layout pairs the inverters, and the nfets of a pair share their
# ground diffusion; the pfets of the last pair, both short, share their supply diffusion too.
proc netlist::delay_count {sizes} {
    if {[catch {dict get $sizes delay inverters} count]} {
        error "the delay's sizes have no inverter count"
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "the delay needs 2 or more inverters a path, not '$count'"
    }
    if {$count % 2} {
        error "the delay's inverters invert, so their count must be even, not $count"
    }
    return $count
}

proc netlist::delay {kit sizes} {
    set count [delay_count $sizes]
    set kinds [expr {[inverting $sizes] ? {restore carry} : {carry restore}}]
    set lines [list ".subckt topsal_delay in_t in_b out_t out_b vdd vss"]
    foreach half {t b} {
        lappend lines "* half $half"
        set previous in_$half
        for {set index 1} {$index <= $count} {incr index} {
            set kind [lindex $kinds [expr {($index - 1) % 2}]]
            set last_pair [expr {$index > $count - 2}]
            if {$index == $count} {
                set kind output
            }
            set node [expr {$index == $count ? "out_$half" : "d${index}_$half"}]
            lappend lines [mos $kit $sizes delay ${kind}${index}_${half}_n nmos ${kind}_n $node $previous vss 1 source]
            lappend lines [mos $kit $sizes delay ${kind}${index}_${half}_p pmos ${kind}_p $node $previous vdd 1 \
                [expr {$last_pair ? "source" : ""}]]
            set previous $node
        }
    }
    lappend lines ".ends topsal_delay"
    return [join $lines \n]
}

# TOPSAL_FFXOR
# sel = r xor bit. Transmission gates that r switches pass bit or its inverse to x, and an
# inverter drives stage 8's c. rb of the same arbiter drives a copy of the whole half, whose
# output (spare) goes nowhere, so that r and rb carry equal loads. The drawn rows share x and
# bitb; the input inverter and the buffer stand alone.
proc netlist::ffxor {kit sizes} {
    set lines [list ".subckt topsal_ffxor r rb bit sel vdd vss"]
    foreach half {t b} input {r rb} output {sel spare} {
        lappend lines "* half $half"
        lappend lines {*}[inverter $kit $sizes ffxor bit_$half bit_n bit_p bit bitb_$half 1 drain]
        lappend lines {*}[inverter $kit $sizes ffxor input_$half input_n input_p $input inb_$half]
        lappend lines [mos $kit $sizes ffxor pass_high_n_$half nmos pass_n bit $input x_$half 1 source]
        lappend lines [mos $kit $sizes ffxor pass_high_p_$half pmos pass_p bit inb_$half x_$half 1 source]
        lappend lines [mos $kit $sizes ffxor pass_low_n_$half nmos pass_n bitb_$half inb_$half x_$half 1 {drain source}]
        lappend lines [mos $kit $sizes ffxor pass_low_p_$half pmos pass_p bitb_$half $input x_$half 1 {drain source}]
        lappend lines {*}[inverter $kit $sizes ffxor buffer_$half buffer_n buffer_p x_$half $output]
    }
    lappend lines ".ends topsal_ffxor"
    return [join $lines \n]
}

# TOPSAL_LAUNCH
# One first inverter a half, both on the shared node launch_b, then the stage's output inverter
# on each path, so the buffer passes launch unchanged to both outputs. Its pfet is drawn in the
# stage's fingers, since the buffer stands in the stage's frame.
proc netlist::launch {kit sizes} {
    set lines [list ".subckt topsal_launch launch out_t out_b vdd vss"]
    foreach half {t b} {
        lappend lines "* half $half"
        lappend lines {*}[inverter $kit $sizes launch first_$half first_n first_p launch launch_b]
        lappend lines {*}[inverter $kit $sizes launch drive_$half drive_n drive_p launch_b out_$half \
            [kits::value $kit stage_out_fingers]]
    }
    lappend lines ".ends topsal_launch"
    return [join $lines \n]
}

# STAND-INS
# The XOR and select buffer, and the launch buffer, as the studies take them until their cells
# are drawn. A transmission-gate XOR passes r while the challenge bit is low and r inverted
# while it is high, with the stage's mux sizes, and two inverters of the stage's select size
# drive stage 8's c. The launch buffer is an inverter of the select size into one inverter a
# path of the stage's output size.
proc netlist::select_path {kit sizes} {
    set lines [list ".subckt select_path r bit sel vdd vss"]
    lappend lines {*}[inverter $kit $sizes stage bit_inv sel_n sel_p bit bit_b]
    lappend lines {*}[inverter $kit $sizes stage r_inv sel_n sel_p r r_b]
    lappend lines [mos $kit $sizes stage pass_r_n nmos tg_n r bit_b x]
    lappend lines [mos $kit $sizes stage pass_r_p pmos tg_p r bit x]
    lappend lines [mos $kit $sizes stage pass_rb_n nmos tg_n r_b bit x]
    lappend lines [mos $kit $sizes stage pass_rb_p pmos tg_p r_b bit_b x]
    lappend lines {*}[inverter $kit $sizes stage buffer_a sel_n sel_p x y]
    lappend lines {*}[inverter $kit $sizes stage buffer_b sel_n sel_p y sel]
    lappend lines ".ends select_path"
    return [join $lines \n]
}

proc netlist::launch_buffer {kit sizes} {
    set lines [list ".subckt launch_buffer launch in_t in_b vdd vss"]
    lappend lines {*}[inverter $kit $sizes stage launch_in sel_n sel_p launch launch_b]
    foreach half {t b} {
        lappend lines {*}[inverter $kit $sizes stage launch_$half out_n out_p launch_b in_$half]
    }
    lappend lines ".ends launch_buffer"
    return [join $lines \n]
}

# TOPSAL_ARBITER
# Each input passes a sense and a drive inverter, which turn the last stage's slow edge into a
# sharp one, into a NAND latch with the input device next to the output, so an input edge pulls
# its output down at once. An inverter on each latch output.
proc netlist::arbiter {kit sizes} {
    set lines [list ".subckt topsal_arbiter in_t in_b r rb vdd vss"]
    foreach half {t b} other {b t} output {r rb} {
        lappend lines "* half $half"
        lappend lines {*}[inverter $kit $sizes arbiter sense_$half sense_n sense_p in_$half sensed_$half]
        lappend lines {*}[inverter $kit $sizes arbiter drive_$half drive_n drive_p sensed_$half driven_$half]
        lappend lines [mos $kit $sizes arbiter latch_in_p_$half pmos latch_p q_$half driven_$half vdd]
        lappend lines [mos $kit $sizes arbiter latch_fb_p_$half pmos latch_p q_$half q_$other vdd]
        lappend lines [mos $kit $sizes arbiter latch_in_n_$half nmos latch_n q_$half driven_$half x_$half]
        lappend lines [mos $kit $sizes arbiter latch_fb_n_$half nmos latch_n x_$half q_$other vss]
        lappend lines {*}[inverter $kit $sizes arbiter out_$half out_n out_p q_$half $output]
    }
    lappend lines ".ends topsal_arbiter"
    return [join $lines \n]
}

# TOPSAL_STAGE_PAIR
# Two abutted stages, for the rails that they share
proc netlist::stage_pair {kit sizes} {
    return [join [list \
        ".subckt topsal_stage_pair in_t in_b c_first c_second out_t out_b vdd vss" \
        "Xfirst in_t in_b c_first middle_t middle_b vdd vss topsal_stage" \
        "Xsecond middle_t middle_b c_second out_t out_b vdd vss topsal_stage" \
        ".ends topsal_stage_pair"] \n]
}

# TOPSAL_DUMMY, TOPSAL_TAP, TOPSAL_RING AND TOPSAL_ROW
# The dummy is a stage with its inputs and select on ground. The tap and the ring hold no device.
proc netlist::dummy {kit sizes} {
    return [join [list \
        ".subckt topsal_dummy vdd vss" \
        "Xstage vss vss vss dummy_t dummy_b vdd vss topsal_stage" \
        ".ends topsal_dummy"] \n]
}

proc netlist::tap {kit sizes} {
    return ".subckt topsal_tap vdd vss\n.ends topsal_tap"
}

proc netlist::ring {kit sizes} {
    return ".subckt topsal_ring vss\n.ends topsal_ring"
}

proc netlist::row {kit sizes} {
    return [join [list \
        ".subckt topsal_row in_t in_b c_first c_second out_t out_b vdd vss" \
        "Xtap_first vdd vss topsal_tap" \
        "Xdummy_first vdd vss topsal_dummy" \
        "Xfirst in_t in_b c_first middle_t middle_b vdd vss topsal_stage" \
        "Xsecond middle_t middle_b c_second out_t out_b vdd vss topsal_stage" \
        "Xdummy_last vdd vss topsal_dummy" \
        "Xtap_last vdd vss topsal_tap" \
        "Xring vss topsal_ring" \
        ".ends topsal_row"] \n]
}

proc netlist::cells {} {
    return $::layout_cells
}

proc netlist::write {kit {folder ""} {sizes_path ""}} {
    kits::get $kit
    set sizes [load_sizes $kit $sizes_path]
    if {$folder eq ""} {
        set folder [file join $::root build $kit spice]
    }
    file mkdir $folder
    foreach cell [cells] {
        set text "* $cell for $kit, written by netlist/cells.tcl from the kit table and design/$kit/sizes.tcl\n"
        append text [netlist::[string range $cell 7 end] $kit $sizes] \n
        set channel [open [file join $folder $cell.spice] w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh netlist/cells.tcl KIT ?FOLDER?"
        exit 2
    }
    if {[catch {netlist::write {*}$argv} message]} {
        puts stderr "netlist/cells.tcl: $message"
        exit 1
    }
}
