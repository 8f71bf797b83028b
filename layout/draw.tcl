namespace eval draw {
    variable kit ""
    variable rules {}
    variable sign 1
    variable folder ""
    variable devices {}
    variable cell ""
    variable labels {}  ;# cell to its port labels {name layer x y}, as drawn
    variable widths {}  ;# cell to its width, for cells that abut
    variable levels {}  ;# cell to its vertical levels, for cells that share its rails
    variable windows {} ;# crossover windows of the cell being drawn, in um
    variable array 0    ;# the cell being drawn is an array, closed by a guard ring
}

proc draw::start {kit rules folder} {
    variable sign 1
    set draw::kit $kit
    set draw::rules $rules
    set draw::folder $folder
    file mkdir $folder
}

proc draw::rule {key} {
    variable rules
    if {![dict exists $rules $key]} {
        error "the kit table has no layout rule '$key' for kit '$draw::kit'"
    }
    return [dict get $rules $key]
}

# Load a new cell to draw in
proc draw::new_cell {name} {
    variable cell $name
    variable sign 1
    variable windows {}
    variable array 0
    variable labels
    dict set labels $name {}
    ::magic::load $name
}

# Width of a cell that abuts its neighbours, for the cells that place it
proc draw::set_width {width} {
    variable widths
    dict set widths $draw::cell $width
}

proc draw::set_levels {value} {
    variable levels
    dict set levels $draw::cell $value
}

proc draw::levels_of {name} {
    variable levels
    if {![dict exists $levels $name]} {
        error "cell $name is not drawn yet, or has no rails to share"
    }
    return [dict get $levels $name]
}

proc draw::set_array {} {
    variable array 1
}

# Declarations that check/symmetry.tcl reads from the cell: every cell is drawn about the
# axis y = 0, and the crossover windows and the array flag are the cell's own
proc draw::declare {} {
    variable windows
    variable array
    property topsal_axis 0
    if {[llength $windows] > 0} {
        property topsal_windows [join [lmap value [concat {*}$windows] {format %.3f $value}]]
    }
    if {$array} {
        property topsal_array 1
    }
}

proc draw::width_of {name} {
    variable widths
    if {![dict exists $widths $name]} {
        error "cell $name is not drawn yet, or has no abutment width"
    }
    return [dict get $widths $name]
}

proc draw::labels_of {name} {
    variable labels
    if {![dict exists $labels $name]} {
        error "cell $name is not drawn yet"
    }
    return [dict get $labels $name]
}

# An instance of a drawn cell with its origin at (x, 0)
proc draw::place_cell {name x} {
    box 0 0 0 0
    getcell $name child 0 0 parent [um $x] 0um
}

# After draw::half -1 every shape and device lands mirrored about the x axis.
proc draw::half {value} {
    variable sign $value
}

proc draw::snap {value} {
    set grid [rule grid]
    return [expr {round($value / $grid) * $grid}]
}

proc draw::um {value} {
    return "[format %.3f [snap $value]]um"
}


# BOXES AND WIRES

proc draw::setbox {x1 y1 x2 y2} {
    variable sign
    set y1 [expr {$sign * $y1}]
    set y2 [expr {$sign * $y2}]
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    ::magic::box [um $left] [um $bottom] [um $right] [um $top]
}

proc draw::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc draw::hwire {layer y x1 x2 {width ""}} {
    if {$width eq ""} {set width [rule wire]}
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc draw::vwire {layer x y1 y2 {width ""}} {
    if {$width eq ""} {set width [rule wire]}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# The corner square at a wire's bend, where the kit's width rules measure across the notch
proc draw::bend {layer x y} {
    if {[rule square_bends]} {
        pad $layer $x $y [rule wire]
    }
}

# A pad of the given layer centred on a point
proc draw::pad {layer x y width {height ""}} {
    if {$height eq ""} {set height $width}
    set half_w [expr {$width / 2.0}]
    set half_h [expr {$height / 2.0}]
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Via from the lower to the upper metal of a pair, with both metals enclosing it
proc draw::via {which x y {width ""} {height ""}} {
    lassign [rule $which] cut lower upper
    lassign [rule ${which}_pad] pad_width pad_height
    if {$width eq ""} {set width $pad_width}
    if {$height eq ""} {set height $pad_height}
    pad $lower $x $y $width $height
    pad $upper $x $y $width $height
    pad $cut $x $y [rule ${which}_size]
}

# Width of a via1 pad whose metal1 has no other shape, to meet the metal1 area rule
proc draw::lone_width {} {
    lassign [rule via1_pad] width height
    set grid [rule grid]
    set least [expr {ceil([rule metal1_area] / $height / $grid - 1e-6) * $grid}]
    return [expr {max($width, $least)}]
}

# Height of a via1 pad of the usual width that meets the metal1 area rule alone
proc draw::lone_height {} {
    lassign [rule via1_pad] width height
    set grid [rule grid]
    set least [expr {ceil([rule metal1_area] / $width / $grid - 1e-6) * $grid}]
    return [expr {max($height, $least)}]
}

proc draw::label {name layer x y} {
    variable sign
    variable cell
    variable labels
    dict lappend labels $cell [list $name $layer $x [expr {$sign * $y}]]
    set size 0.02
    setbox [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    ::magic::label $name c $layer
    ::magic::port make
}

# DEVICES

# Pads of a device cell as drawn by the kit's generator, read back from its .mag file
proc draw::device_geometry {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    # mag_unit is the unit at magscale 1 2. Magic saves a cell whose coordinates all fall on
    # whole lambda at scale 1 1, as it does a 4 um gate, so the scale is read from the file.
    set scale [rule mag_unit]
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set scale [expr {2.0 * $scale * $numerator / $denominator}]
    } else {
        set scale [expr {2.0 * $scale}]
    }
    set pads {}
    set gate {}
    set wells {}
    set contacts {}
    set polys {}
    set shapes {}
    set diffusion {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        set box [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        if {$layer ne "checkpaint"} {
            lappend shapes [list $layer {*}$box]
        }
        if {$layer in [rule diffusion_layers]} {
            lappend diffusion $box
        }
        if {$layer in [rule metal1_layers]} {
            lappend pads $box
        } elseif {$layer in [rule gate_layers]} {
            lappend gate $box
        } elseif {$layer eq [rule nwell]} {
            lappend wells $box
        }
        if {$layer eq [rule poly_contact]} {
            lappend contacts $box
        } elseif {$layer eq [rule poly]} {
            lappend polys $box
        }
    }
    if {[llength $gate] != 1} {
        error "$path: expected one gate region, found [llength $gate]"
    }
    # a device drawn without a gate contact has its source and drain pads alone
    set contacted [expr {[llength $contacts] > 0}]
    set merged [merge_boxes $pads]
    if {[llength $merged] != 2 + $contacted} {
        error "$path: expected [expr {2 + $contacted}] metal1 pads, found [llength $merged]"
    }
    lassign [lindex $gate 0] gx1 gy1 gx2 gy2
    set geometry [dict create channel [lindex $gate 0] \
        x [expr {($gx1 + $gx2) / 2.0}] y [expr {($gy1 + $gy2) / 2.0}] \
        shapes $shapes diffusion [bounds $diffusion]]
    if {[llength $wells] > 0} {
        dict set geometry well [lindex [merge_boxes $wells] 0]
    }
    set contacts [merge_boxes $contacts]
    if {[llength $contacts] > 1} {
        error "$path: expected one gate contact, found [llength $contacts]"
    }
    if {$contacted} {
        dict set geometry gate_contact [lindex $contacts 0]

        # the poly pad under the gate contact: the poly boxes level with the contact
        lassign [lindex $contacts 0] cx1 cy1 cx2 cy2
        set pad {}
        foreach box $polys {
            lassign $box x1 y1 x2 y2
            if {$y1 <= $cy2 && $y2 >= $cy1} {
                lappend pad $box
            }
        }
        dict set geometry gate_poly [lindex [merge_boxes $pad] 0]
    }
    foreach box $merged {
        lassign $box x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        if {$cy > $gy2} {
            dict set geometry gate $box
        } elseif {$cy < $gy1} {
            dict set geometry gate $box
        } elseif {$cx < $gx1} {
            dict set geometry left $box
        } elseif {$cx > $gx2} {
            dict set geometry right $box
        } else {
            error "$path: a metal1 pad over the channel"
        }
    }
    foreach key [expr {$contacted ? {gate left right} : {left right}}] {
        if {![dict exists $geometry $key]} {
            error "$path: no $key pad"
        }
    }
    return $geometry
}

# Bounding box of a list of boxes
proc draw::bounds {boxes} {
    if {[llength $boxes] == 0} {
        error "no boxes to bound"
    }
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Bounding boxes of the groups of touching boxes
proc draw::merge_boxes {boxes} {
    set groups {}
    foreach box $boxes {
        set joined [list $box]
        set rest {}
        foreach group $groups {
            if {[touches $group $box]} {
                lappend joined $group
            } else {
                lappend rest $group
            }
        }
        set groups [concat $rest [list [bounds $joined]]]
    }
    return $groups
}

proc draw::touches {first second} {
    lassign $first a1 b1 c1 d1
    lassign $second a2 b2 c2 d2
    return [expr {$a1 <= $c2 && $a2 <= $c1 && $b1 <= $d2 && $b2 <= $d1}]
}

# A device of the kit, made once for each type, size and gate side. The cell is drawn
# with its gate contact on the side given, so the mirror image keeps the same cell.
proc draw::device {type w l side} {
    variable devices
    variable kit
    set key [list $type $w $l $side]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    set parent $draw::cell
    box 0 0 0 0
    if {$side ni {top bottom none}} {
        error "a device's gate contact is on side top, bottom or none, not '$side'"
    }
    set top [expr {$side eq "top" ? 1 : 0}]
    set bottom [expr {$side eq "bottom" ? 1 : 0}]
    set params [list w $w l $l nf 1 guard 0 full_metal 1 topc $top botc $bottom]
    set params [concat $params [rule device_params]]
    set model [dict get [kits::get $kit] $type]
    magic::gencell [rule device_library]::$model topsal_device {*}$params
    set cell [instance list celldef topsal_device]
    if {$cell eq ""} {
        error "Magic's generator made no $type cell of w $w l $l"
    }
    select cell topsal_device
    delete
    load $cell
    save $cell
    load $parent
    set geometry [device_geometry [file join $draw::folder $cell.mag]]
    dict set geometry cell $cell
    dict set devices $key $geometry
    return $geometry
}

# Place a device so that its channel centre lands on (x, y) of the current half
proc draw::place {geometry x y} {
    variable sign
    set cell [dict get $geometry cell]
    set origin_x [expr {$x - [dict get $geometry x]}]
    set origin_y [expr {$y - [dict get $geometry y]}]
    box 0 0 0 0
    if {$sign > 0} {
        getcell $cell child 0 0 parent [um $origin_x] [um $origin_y]
    } else {
        getcell $cell v child 0 0 parent [um $origin_x] [um [expr {-$origin_y}]]
    }
}

# A device's pad, in the cell's coordinates of the current half, placed at (x, y)
proc draw::pad_box {geometry which x y} {
    lassign [dict get $geometry $which] x1 y1 x2 y2
    set dx [expr {$x - [dict get $geometry x]}]
    set dy [expr {$y - [dict get $geometry y]}]
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc draw::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# TAPS AND RAILS

# A tap strip with its rail: diffusion, contacts, local interconnect where the kit has
# one, and metal1 over it
proc draw::tap_strip {kind x1 x2 y {metal_from ""} {metal_to ""}} {
    set half_diff [expr {[rule tap_height] / 2.0}]
    set half_cont [expr {[rule contact] / 2.0}]
    set inset [rule tap_contact_inset]
    rect [rule ${kind}_diff] $x1 [expr {$y - $half_diff}] $x2 [expr {$y + $half_diff}]
    if {[rule li] ne ""} {
        set half_li [expr {[rule li_rail] / 2.0}]
        rect [rule li] $x1 [expr {$y - $half_li}] $x2 [expr {$y + $half_li}]
    }
    rect [rule ${kind}_contact] [expr {$x1 + $inset}] [expr {$y - $half_cont}] [expr {$x2 - $inset}] [expr {$y + $half_cont}]
    if {$metal_from eq ""} {
        set metal_from $x1
        set metal_to $x2
    }
    foreach {from to} [list $metal_from $metal_to] {
        set half_rail [expr {[rule rail] / 2.0}]
        rect metal1 $from [expr {$y - $half_rail}] $to [expr {$y + $half_rail}]
        if {[rule mcon] eq ""} continue
        set mcon_inset [rule mcon_inset]
        set mcon_from [expr {max($from, $x1) + $mcon_inset}]
        set mcon_to [expr {min($to, $x2) - $mcon_inset}]
        rect [rule mcon] $mcon_from [expr {$y - $half_cont}] $mcon_to [expr {$y + $half_cont}]
    }
}

# A tap column: the vertical form of tap_strip, with its metal1 over the whole column. Where
# an end meets a tap strip, its contacts stop short of the strip's by the contact spacing, so
# that the two contact areas never meet (ends lists the ends that do: low, high or both).
proc draw::tap_column {kind x y1 y2 {ends {}}} {
    set half_diff [expr {[rule tap_height] / 2.0}]
    set half_cont [expr {[rule contact] / 2.0}]
    set inset [rule tap_contact_inset]
    set mcon_inset [rule mcon_inset]
    set clear [expr {$half_cont + [rule contact_space]}]
    set low [expr {"low" in $ends ? $clear : 0}]
    set high [expr {"high" in $ends ? $clear : 0}]
    rect [rule ${kind}_diff] [expr {$x - $half_diff}] $y1 [expr {$x + $half_diff}] $y2
    if {[rule li] ne ""} {
        set half_li [expr {[rule li_rail] / 2.0}]
        rect [rule li] [expr {$x - $half_li}] $y1 [expr {$x + $half_li}] $y2
    }
    rect [rule ${kind}_contact] [expr {$x - $half_cont}] [expr {$y1 + max($inset, $low)}] \
        [expr {$x + $half_cont}] [expr {$y2 - max($inset, $high)}]
    set half_rail [expr {[rule rail] / 2.0}]
    rect metal1 [expr {$x - $half_rail}] $y1 [expr {$x + $half_rail}] $y2
    if {[rule mcon] ne ""} {
        rect [rule mcon] [expr {$x - $half_cont}] [expr {$y1 + max($mcon_inset, $low)}] \
            [expr {$x + $half_cont}] [expr {$y2 - max($mcon_inset, $high)}]
    }
}

# GUARD RING
# Distance from the enclosed box to the middle of the ring
proc draw::ring_offset {} {
    return [expr {[rule ring_gap] + [rule tap_height] / 2.0}]
}

# A closed p+ ring with its metal1, around a box from (0, -half_height) to (width, half_height)
# and clear of it by the kit's ring gap. It is drawn in the coordinates of the cell it encloses.
proc draw::ring {width half_height} {
    set tap [rule tap_height]
    set offset [ring_offset]
    set left [expr {-$offset}]
    set right [expr {$width + $offset}]
    set top [expr {$half_height + $offset}]
    foreach sign {1 -1} {
        half $sign
        tap_strip psub [expr {$left - $tap / 2.0}] [expr {$right + $tap / 2.0}] $top
    }
    half 1
    tap_column psub $left [expr {-$top}] $top {low high}
    tap_column psub $right [expr {-$top}] $top {low high}
    return [list $left $right $top]
}

# CROSSOVER WINDOW
# Two wires cross the axis at x_c. The top wire enters at (x_in, +edge) on both metals,
# runs on the lower metal down to +run and along it to a via before x_c, crosses the
# axis on the upper metal, and after a second via runs on the lower metal along -run to
# x_out and down to its exit at (x_out, -edge), again on both metals. The bottom wire is
# its mirror image with the metals exchanged. Each wire so holds the same lengths of
# each metal and the same vias, and the two never meet on one metal.
# A trim of length trim (um) is a pair of stubs along the window's edges from the entry pads,
# each the other's image with the metals exchanged: the lower metal on the top wire when trim
# is positive (on the bottom wire when negative) and the upper metal on the other. The lower
# metal lies nearer the substrate and loads its wire more, so the pair moves load to that
# wire and the window stays its own image. The length is set by extraction.
proc draw::window {x_in x_c offset run edge {trim 0}} {
    # x_in is the window's left entry; x_out mirrors it about the crossing
    variable sign
    set saved $sign
    lassign [kits::value $draw::kit crossover_metals] lower upper
    set x_out [expr {2 * $x_c - $x_in}]
    set before [expr {$x_c - $offset}]
    set after [expr {$x_c + $offset}]
    foreach half {1 -1} first [list $lower $upper] second [list $upper $lower] {
        half $half

        # Both metals of an edge pad take the lone pad's width. In one half its metal1
        # has no other shape, and the window must stay its own image with the metals exchanged.
        via via1 $x_in $edge [lone_width]
        vwire $first $x_in $run $edge
        hwire $first $run $x_in $before
        via via1 $before $run
        hwire $second $run $before $x_c
        vwire $second $x_c [expr {-$run}] $run
        hwire $second [expr {-$run}] $x_c $after
        via via1 $after [expr {-$run}]
        hwire $first [expr {-$run}] $after $x_out
        vwire $first $x_out [expr {-$edge}] [expr {-$run}]
        via via1 $x_out [expr {-$edge}] [lone_width]
        bend $first $x_in $run
        bend $second $x_c $run
        bend $second $x_c [expr {-$run}]
        bend $first $x_out [expr {-$run}]
    }

    # TRIM
    if {abs($trim) > 1e-9} {
        set from [expr {$x_in + [lone_width] / 2.0}]
        set to [expr {$from + abs($trim)}]
        set limit [expr {$x_out - [lone_width] / 2.0 - [rule space]}]
        if {$to > $limit + 1e-9} {
            error "a window trim of [format %.3f $trim] um is longer than the [format %.3f [expr {$limit - $from}]] um that the window holds"
        }
        set side [expr {$trim > 0 ? 1 : -1}]
        half $side
        hwire $lower $edge [expr {$from - [rule wire] / 2.0}] $to
        half [expr {-$side}]
        hwire $upper $edge [expr {$from - [rule wire] / 2.0}] $to
    }
    half $saved

    # declared window: both edge pads, whose two metals are strapped, lie on its border
    variable windows
    set half_pad [expr {[lone_width] / 2.0}]
    set top [expr {$edge + [lindex [rule via1_pad] 1] / 2.0}]
    lappend windows [list [snap [expr {$x_in - $half_pad}]] [snap [expr {-$top}]] \
        [snap [expr {$x_out + $half_pad}]] [snap $top]]
}

# The window's dimensions from the kit's rules: offset of the vias from the crossing,
# height of the runs, height of the edge, and half the window's width
proc draw::window_size {} {
    set space [rule space]
    set wire [rule wire]
    lassign [rule via1_pad] via_w via_h
    set offset [snap [expr {$via_w / 2.0 + $space + $wire / 2.0 + 0.01}]]
    set run [snap [expr {max($wire, $via_h) / 2.0 + $space / 2.0 + 0.05}]]

    # equal lengths of the two metals in each wire: edge + half width = 2 offset + 2 run
    set half_width [snap [expr {$offset + $via_w / 2.0 + $space + 0.1}]]
    set edge [expr {2 * $offset + 2 * $run - $half_width}]
    set least [expr {$run + $via_h + $space}]
    if {$edge < $least} {
        set half_width [expr {$half_width - ($least - $edge)}]
        set edge $least
    }

    # the entry wire and the first via's pad either merge or keep their spacing
    set notch [expr {$half_width - $offset - $via_w / 2.0 - $wire / 2.0}]
    if {$notch > 1e-6 && $notch < $space - 1e-6} {
        set half_width [snap [expr {$offset + $via_w / 2.0 + $wire / 2.0}]]
        set edge [expr {2 * $offset + 2 * $run - $half_width}]
    }
    if {$half_width < $offset || $edge < $least - 1e-6} {
        error "no crossover window with equal metal lengths fits the rules of kit '$draw::kit'"
    }
    return [list $offset $run $edge $half_width]
}

# ROWS
# A half cell holds one row of nMOS next to the axis and one row of pMOS above it,
# in columns. nMOS gate contacts face up and pMOS gate contacts face down, so every
# gate pad lies in the channel between the rows, where four horizontal metal2 tracks
# run (t0 on the nMOS gate pads, t3 on the pMOS gate pads). Source and drain pads
# reach vertical metal1 wires in the gaps between columns, and supply pads run
# straight to the rails.

# Track pitch, which also spaces a gap wire from a via pad beside it
proc draw::pitch {} {
    lassign [rule via1_pad] via_w via_h
    return [expr {max($via_h, ($via_w + [rule wire]) / 2.0) + [rule space]}]
}

# The vertical levels of a half from its devices' geometries
proc draw::levels {nmos_list pmos_list window_top} {
    set widest_n 0
    foreach geometry $nmos_list {
        lassign [dict get $geometry channel] x1 y1 x2 y2
        set widest_n [expr {max($widest_n, $y2 - $y1)}]
    }
    set first [lindex $nmos_list 0]
    lassign [dict get $first channel] x1 y1 x2 y2
    set n_gate_offset [expr {[lindex [centre [dict get $first gate]] 1] - $y2}]
    set first [lindex $pmos_list 0]
    lassign [dict get $first channel] x1 y1 x2 y2
    set p_gate_offset [expr {$y1 - [lindex [centre [dict get $first gate]] 1]}]
    set widest_p 0
    foreach geometry $pmos_list {
        lassign [dict get $geometry channel] x1 y1 x2 y2
        set widest_p [expr {max($widest_p, $y2 - $y1)}]
    }

    set half_rail [expr {[rule rail] / 2.0}]
    set vss [expr {$window_top + [rule space] + $half_rail}]
    set nmos_bottom [expr {$vss + max($half_rail + [rule space], [rule tap_height] / 2.0 + [rule diff_to_tap])}]
    set pitch [pitch]
    set via_h [lindex [rule via1_pad] 1]

    # a metal2 track under the nMOS row, a pitch below t0 and clear of the ground rail
    set least [expr {$vss + $half_rail + [rule space] + $via_h / 2.0 + $pitch - $n_gate_offset - $widest_n}]
    set nmos_bottom [expr {max($nmos_bottom, $least)}]
    set n_top [expr {$nmos_bottom + $widest_n}]
    set t0 [expr {$n_top + $n_gate_offset}]
    set under [expr {min($nmos_bottom + $via_h / 2.0, $t0 - $pitch)}]
    set t3 [expr {$t0 + 3 * $pitch}]
    set p_bottom [expr {$t3 + $p_gate_offset}]
    set p_top [expr {$p_bottom + $widest_p}]
    set vdd [expr {$p_top + [rule diff_to_tap] + [rule tap_height] / 2.0}]
    set top [expr {$vdd + [rule tap_height] / 2.0 + [rule nwell_enclosure]}]

    # the well reaches down to the lowest of the devices' own wells
    set well [expr {$p_bottom - [rule nwell_enclosure]}]
    foreach geometry $pmos_list {
        if {[dict exists $geometry well]} {
            lassign [dict get $geometry channel] x1 y1 x2 y2
            set below [expr {$y1 - [lindex [dict get $geometry well] 1]}]
            set well [expr {min($well, $p_bottom - $below)}]
        }
    }
    return [dict create vss $vss n_bottom $nmos_bottom n_top $n_top under $under \
        p_bottom $p_bottom p_top $p_top vdd $vdd top $top well $well \
        t0 $t0 t1 [expr {$t0 + $pitch}] t2 [expr {$t0 + 2 * $pitch}] t3 $t3]
}

# Half the width of a column: the outer edge of its widest pad or channel
proc draw::column_half {geometries} {
    set half 0
    foreach geometry $geometries {
        foreach key {left right channel} {
            lassign [dict get $geometry $key] x1 y1 x2 y2
            set cx [dict get $geometry x]
            set half [expr {max($half, abs($x1 - $cx), abs($x2 - $cx))}]
        }
    }
    return $half
}

# Distance from a column's centre to the wire in the gap beside it
proc draw::gap_offset {half} {
    return [expr {$half + [rule space] + [lindex [rule via1_pad] 0] / 2.0}]
}

# Place a column's nMOS and pMOS, channels aligned at the row edges next to the
# channel between the rows, and return the pads of both in cell coordinates
proc draw::column {x levels nmos pmos} {
    lassign [dict get $nmos channel] x1 y1 x2 y2
    set n_y [expr {[dict get $levels n_top] - ($y2 - $y1) / 2.0}]
    lassign [dict get $pmos channel] x1 y1 x2 y2
    set p_y [expr {[dict get $levels p_bottom] + ($y2 - $y1) / 2.0}]
    place $nmos $x $n_y
    place $pmos $x $p_y
    set pads {}
    foreach which {gate left right gate_contact gate_poly} {
        dict set pads n_$which [pad_box $nmos $which $x $n_y]
        dict set pads p_$which [pad_box $pmos $which $x $p_y]
    }
    return $pads
}

# Distance between a device's two diffusion pads: a second finger placed this far to the left
# of a device has its right pad exactly on the device's left pad, and the two share that diffusion
proc draw::finger_shift {geometry} {
    set left [lindex [centre [dict get $geometry left]] 0]
    set right [lindex [centre [dict get $geometry right]] 0]
    return [expr {$right - $left}]
}

# A second pMOS finger of the column at x, to its right and sharing its right pad, with its
# pads and channel returned in cell coordinates. The finger is drawn without a gate contact
# (bare, a device of side none), and finger_gate joins its gate to the column's gate contact.
proc draw::finger {x levels pmos bare} {
    set x [expr {$x + [finger_shift $pmos]}]
    lassign [dict get $bare channel] x1 y1 x2 y2
    set p_y [expr {[dict get $levels p_bottom] + ($y2 - $y1) / 2.0}]
    place $bare $x $p_y
    set pads {}
    foreach which {left right channel} {
        dict set pads p_$which [pad_box $bare $which $x $p_y]
    }
    return $pads
}

# Poly from the column's gate contact pad along under the shared diffusion and up into the
# bare finger's gate, for the pMOS whose gate contact faces the channel between the rows
proc draw::finger_gate {column finger} {
    lassign [dict get $column p_gate_poly] x1 y1 x2 y2
    lassign [dict get $finger p_channel] a1 b1 a2 b2
    rect [rule poly] $x1 $y1 $a2 $y2
    rect [rule poly] $a1 $y1 $a2 $b1
}

# Metal1 from a source or drain pad sideways to the gap wire at x
proc draw::jog {box x} {
    lassign $box x1 y1 x2 y2
    set half [expr {[rule wire] / 2.0}]
    if {$x > $x2} {
        rect metal1 $x1 $y1 [expr {$x + $half}] $y2
    } else {
        rect metal1 [expr {$x - $half}] $y1 $x2 $y2
    }
}

# A vertical metal1 wire at x joining the given pads, and reaching the level given
proc draw::gap_wire {x pads reach} {
    set bottom 1e9
    set top -1e9
    foreach box $pads {
        lassign $box x1 y1 x2 y2
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
        jog $box $x
    }
    if {$reach ne ""} {
        set bottom [expr {min($bottom, $reach)}]
        set top [expr {max($top, $reach)}]
    }
    vwire metal1 $x $bottom $top
}

# Metal1 between two pads of one net in the same row
proc draw::bridge {left right} {
    lassign $left x1 y1 x2 y2
    lassign $right a1 b1 a2 b2
    rect metal1 $x1 [expr {max($y1, $b1)}] $a2 [expr {min($y2, $b2)}]
}

# Metal1 from a supply pad straight to the rail at y
proc draw::to_rail {box y} {
    lassign $box x1 y1 x2 y2
    rect metal1 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
}

# Supply rails, taps and well of one half, over x from 0 to width. Both rails run the whole
# width, so abutted cells share them. A ground rail on the axis is the caller's (axis_strip).
proc draw::frame {width levels} {
    set inset [rule nwell_enclosure]
    set end [expr {$width - $inset}]
    if {[dict get $levels vss] != 0} {
        tap_strip psub $inset $end [dict get $levels vss] 0 $width
    }
    tap_strip nsub $inset $end [dict get $levels vdd] 0 $width
    rect [rule nwell] 0 [dict get $levels well] $width [dict get $levels top]
}

# SHARED DIFFUSIONS
# A device painted flat into the cell being drawn, with its channel centred on (x, y) of the
# current half. Devices of one row painted a gate pitch apart merge their facing pads into one
# shared diffusion, whose contacts Magic cuts afresh.
proc draw::paint_device {geometry x y} {
    set dx [expr {$x - [dict get $geometry x]}]
    set dy [expr {$y - [dict get $geometry y]}]
    foreach shape [dict get $geometry shapes] {
        lassign $shape layer x1 y1 x2 y2
        rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
}

# A gate contact centred on (x, y): the kit's stack of poly pad, contact and metal1 pad
proc draw::gate_contact {x y} {
    foreach layer [rule gate_contact] {
        lassign $layer name width height
        pad $name $x $y $width $height
    }
}

# Size of a gate contact's pad on one layer
proc draw::contact_pad {name} {
    foreach layer [rule gate_contact] {
        if {[lindex $layer 0] eq $name} {
            return [lrange $layer 1 2]
        }
    }
    error "the kit's gate contact has no $name pad"
}

# Distance from a device's channel edge to the centre of its generator's gate contact
proc draw::contact_offset {geometry} {
    lassign [dict get $geometry channel] x1 y1 x2 y2
    set centre [lindex [centre [dict get $geometry gate_contact]] 1]
    return [expr {$centre > $y2 ? $centre - $y2 : $y1 - $centre}]
}

# Half the length of a row's diffusion beyond the centre of its end pad
proc draw::diffusion_end {geometry} {
    lassign [dict get $geometry diffusion] x1 y1 x2 y2
    set pad [lindex [centre [dict get $geometry right]] 0]
    return [expr {$x2 - $pad}]
}

# The p+ tap on the axis of a cell and its metal1 rail from rail_from on. The tap stops short of
# the window, whose metal1 it would load more than its metal2.
proc draw::axis_strip {width rail_from} {
    set half_diff [expr {[rule tap_height] / 2.0}]
    set half_cont [expr {[rule contact] / 2.0}]
    set half_rail [expr {[rule rail] / 2.0}]
    set inset [rule tap_contact_inset]
    set end [expr {[rule diff_space] / 2.0}]
    set from [expr {max($end, $rail_from)}]
    rect [rule psub_diff] $from [expr {-$half_diff}] [expr {$width - $end}] $half_diff
    if {[rule li] ne ""} {
        set half_li [expr {[rule li_rail] / 2.0}]
        rect [rule li] $from [expr {-$half_li}] [expr {$width - $end}] $half_li
        set mcon_inset [rule mcon_inset]
        rect [rule mcon] [expr {$from + $mcon_inset}] [expr {-$half_cont}] [expr {$width - $end - $mcon_inset}] $half_cont
    }
    rect [rule psub_contact] [expr {$from + $inset}] [expr {-$half_cont}] [expr {$width - $end - $inset}] $half_cont
    rect metal1 $rail_from [expr {-$half_rail}] $width $half_rail
}

# Metal3 at +y and -y from x1 to x2 and across the axis at x, joined there to the metal1 rail
# by a via stack, by which abutted cells join their ground rails across a window. It passes the
# window outside it, where each half loads the wires of both paths alike.
proc draw::ground_bridge {x1 x2 x y} {
    variable sign
    set saved $sign
    set wire [rule metal3_wire]
    foreach half {1 -1} {
        half $half
        hwire metal3 $y $x1 $x2 $wire
        bend metal3 $x $y
    }
    half $saved
    vwire metal3 $x [expr {-$y - $wire / 2.0}] [expr {$y + $wire / 2.0}] $wire
    via via1 $x 0
    via via2 $x 0
}

# INVERTERS IN THE STAGE'S FRAME
# Cells that abut the stage take its rails, taps, well and rows. Their inverters stand in
# columns: the nMOS hangs from the top of the nMOS row and the pMOS stands on the bottom of the
# pMOS row, and an inverter's gate contact sits at one of two levels between the rows, low or
# high. Signal pads of the two rows meet on a metal2 strap, and metal1 at low or high carries
# a net from a strap to the gate contacts beyond it.

# The stage's levels with those of the inverters' devices. The devices are geometries drawn with
# side none; the frame's rows, rails, well and port level are the stage's, so a device that they
# cannot hold stops the generator.
proc draw::inverter_levels {nmos_list pmos_list} {
    set levels [levels_of topsal_stage]
    set kit $draw::kit
    set space [rule space]
    set wire [rule wire]
    lassign [rule via1_pad] via_w via_h
    lassign [contact_pad poly] poly_w poly_h
    lassign [contact_pad metal1] metal_w metal_h
    set offset_n [contact_offset [device nmos [kits::value $kit wmin] [kits::value $kit lmin] top]]
    set offset_p [contact_offset [device pmos [kits::value $kit wmin] [kits::value $kit lmin] bottom]]

    # ROW WIDTHS
    set widest_n 0
    set narrowest_n 1e9
    foreach geometry $nmos_list {
        lassign [dict get $geometry channel] x1 y1 x2 y2
        set widest_n [expr {max($widest_n, $y2 - $y1)}]
        set narrowest_n [expr {min($narrowest_n, $y2 - $y1)}]
    }
    set widest_p 0
    set narrowest_p 1e9
    foreach geometry $pmos_list {
        lassign [dict get $geometry channel] x1 y1 x2 y2
        set widest_p [expr {max($widest_p, $y2 - $y1)}]
        set narrowest_p [expr {min($narrowest_p, $y2 - $y1)}]
    }

    # LOW AND HIGH
    set n_top [expr {[dict get $levels n_bottom] + $widest_n}]
    set n_via [expr {$n_top - $narrowest_n / 2.0}]
    set low [snap [expr {max($n_top + $offset_n, $n_via + $via_h / 2.0 + $space + $wire / 2.0)}]]
    set step [expr {max($poly_h + [rule poly_space], $via_h + $space, $metal_h + $space)}]
    set high [snap [expr {$low + $step}]]

    # FIT IN THE STAGE'S ROWS
    set p_bottom [dict get $levels p_bottom]
    set p_via [dict get $levels p_via]
    set p_top [expr {$p_bottom + $widest_p}]
    set p_limit [expr {[dict get $levels vdd] - [rule tap_height] / 2.0 - [rule diff_to_tap]}]
    if {$p_top > $p_limit + 1e-9} {
        error [format "the stage's frame holds pMOS up to %.3f um wide, not %.3f um" [expr {$p_limit - $p_bottom}] $widest_p]
    }
    if {$p_bottom < $high + $offset_p - 1e-9 || $p_via < $high + $via_h + $space - 1e-9} {
        error [format "an nMOS row of %.3f um leaves no room for the gate contacts under the stage's pMOS row" $widest_n]
    }
    if {$p_via > $p_bottom + $narrowest_p + 1e-9} {
        error [format "a pMOS of %.3f um does not reach the stage's port level" $narrowest_p]
    }
    foreach geometry $pmos_list {
        if {[dict exists $geometry well]} {
            lassign [dict get $geometry channel] x1 y1 x2 y2
            set below [expr {$y1 - [lindex [dict get $geometry well] 1]}]
            if {$p_bottom - $below < [dict get $levels well] - 1e-9} {
                error "a pMOS's own well reaches below the stage's well"
            }
        }
    }
    return [dict merge $levels [dict create n_top $n_top n_via $n_via low $low high $high]]
}

# Least distance from a cell edge to a diffusion, well or inner wire, so that abutted cells keep
# their spacings
proc draw::edge_margin {} {
    return [expr {max([rule diff_space] / 2.0, [rule nwell_enclosure])}]
}

proc draw::gate_length {geometry} {
    lassign [dict get $geometry channel] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Distance from a device's gate edge to the centre of its source or drain pad
proc draw::pad_reach {geometry} {
    return [expr {([finger_shift $geometry] - [gate_length $geometry]) / 2.0}]
}

# One inverter, its nMOS channel centred at x. The signal pad is on side left or right, and the
# pMOS stands at that end of a longer nMOS gate, so that both signal pads meet one strap. The gate
# contact sits at the level given, on the pMOS's poly, or on a stub at the far end of a long nMOS
# gate, nearer the net that drives it. A column to the left ({x length} of its pMOS poly) keeps
# the contact and stub its poly spacing away. With fingers 2 a second pMOS to the right shares
# the signal pad, its gate joined by a poly bar at the contact's level.
# Returns the pads (n_left n_right p_left p_right, and p_end of a second finger), the contact's
# x and the pMOS poly's {x length}.
proc draw::inverter_column {levels nmos pmos x side level {left ""} {fingers 1}} {
    set length_n [gate_length $nmos]
    set length_p [gate_length $pmos]
    set poly [expr {min($length_n, $length_p)}]
    set overhang [expr {max(0.0, ($length_n - $length_p) / 2.0)}]
    set x_p [expr {$side eq "right" ? $x + $overhang : $x - $overhang}]
    lassign [dict get $nmos channel] x1 y1 x2 y2
    set n_y [expr {[dict get $levels n_top] - ($y2 - $y1) / 2.0}]
    lassign [dict get $pmos channel] x1 y1 x2 y2
    set p_y [expr {[dict get $levels p_bottom] + ($y2 - $y1) / 2.0}]
    paint_device $nmos $x $n_y
    paint_device $pmos $x_p $p_y

    # CONTACT
    lassign [contact_pad poly] pad_w pad_h
    set space [rule poly_space]
    set x_c $x_p
    if {$side eq "right"} {
        set x_c [expr {$x - $length_n / 2.0 + $poly / 2.0}]
    }
    if {$left ne ""} {
        lassign $left left_x left_length
        set least [expr {$left_x + max($left_length / 2.0 + $space + $pad_w / 2.0, $pad_w / 2.0 + $space + $poly / 2.0)}]
        set x_c [expr {max($x_c, $least)}]
        if {$x_c > $x_p + 1e-9} {
            error [format "an inverter at %.3f um stands too close to the column at %.3f um for its gate contact" $x $left_x]
        }
    }
    if {$x_p - $x_c < $length_p / 2.0 + $space + $pad_w / 2.0} {
        set x_c $x_p
    }

    # POLY
    set n_top [dict get $levels n_top]
    set p_bottom [dict get $levels p_bottom]
    vwire [rule poly] $x_p $n_top $p_bottom $poly
    if {$x_c != $x_p} {
        vwire [rule poly] $x_c $n_top $level $poly
    }
    gate_contact $x_c $level

    set pads {}
    foreach which {left right} {
        dict set pads n_$which [pad_box $nmos $which $x $n_y]
        dict set pads p_$which [pad_box $pmos $which $x_p $p_y]
    }
    if {$fingers == 2} {
        set x_f [expr {$x_p + [finger_shift $pmos]}]
        paint_device $pmos $x_f $p_y
        hwire [rule poly] $level $x_p $x_f $poly
        vwire [rule poly] $x_f [expr {$level - $poly / 2.0}] $p_bottom $poly
        dict set pads p_end [pad_box $pmos right $x_f $p_y]
    }
    dict set pads contact $x_c
    dict set pads poly [list $x_p $length_p]
    return $pads
}

# The strap of a signal net at x: via1 on the nMOS and pMOS pads, each with metal1 grown away
# from the channel to the kit's area, and metal2 between them
proc draw::strap {x levels} {
    lassign [rule via1_pad] width height
    set n_via [dict get $levels n_via]
    set p_via [dict get $levels p_via]
    set patch [expr {max($height, [rule metal1_area] / $width)}]
    via via1 $x $n_via
    via via1 $x $p_via
    rect metal1 [expr {$x - $width / 2.0}] [expr {$n_via + $height / 2.0 - $patch}] \
        [expr {$x + $width / 2.0}] [expr {$n_via + $height / 2.0}]
    rect metal1 [expr {$x - $width / 2.0}] [expr {$p_via - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$p_via - $height / 2.0 + $patch}]
    vwire metal2 $x $n_via $p_via $width
}

# Rails, taps, ground bridges at both edges and the supply strap of a cell in the stage's frame,
# drawn after both halves. The bridges stand at x_left and x_right, the strap that joins the two
# supply rails on metal3 at x_strap.
proc draw::inverter_frame {width levels x_left x_right x_strap} {
    set bridge [dict get $levels bridge]
    set vdd [dict get $levels vdd]
    set stub [metal3_stub]
    axis_strip $width 0
    ground_bridge 0 [expr {max($x_left, $stub)}] $x_left $bridge
    ground_bridge [expr {min($x_right, $width - $stub)}] $width $x_right $bridge
    foreach sign {1 -1} {
        half $sign
        via via1 $x_strap $vdd
        via via2 $x_strap $vdd
        label vdd metal1 [expr {$width - 0.3}] $vdd
    }
    half 1
    vwire metal3 $x_strap [expr {-$vdd}] $vdd [rule metal3_wire]
    label vss metal1 $x_strap 0
}

# Length of a metal3 wire that meets the kit's area rule alone
proc draw::metal3_stub {} {
    return [expr {[rule metal3_area] / [rule metal3_wire]}]
}

# The supply strap's place between two edges of metal3: midway, or an error where it has no room
proc draw::strap_between {first second} {
    set clear [expr {[rule metal3_space] + [rule metal3_wire] / 2.0}]
    if {$second - $first < 2 * $clear - 1e-9} {
        error [format "no room on metal3 for the supply strap between %.3f and %.3f um" $first $second]
    }
    return [snap [expr {($first + $second) / 2.0}]]
}
