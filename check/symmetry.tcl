# Geometric check of the drawn cells (architecture, "The geometric check").
#
#   tclsh check/symmetry.tcl KIT ?-mag FOLDER? ?CELL ...?
#
# Magic flattens each cell, and every layer of the flattened cell is compared with its mirror
# image about the cell's axis (the line y = topsal_axis um): exactly outside the crossover
# windows, and inside them with the kit's two crossover metals exchanged. The windows are the
# cell's own (topsal_windows) and those of its subcells, carried through their transforms, and
# their union must be its own mirror image. In an array cell (topsal_array 1) the p+ guard ring must
# enclose every device, closed, and, reading the unflattened hierarchy, every row of stages
# must start and end with a topsal_dummy.
#
# FOLDER defaults to build/KIT/mag and the cells to those that layout/run.tcl draws. One line
# is printed for each cell. The exit status is 1 on any difference, and on anything that can't
# be read or run: a missing or garbled .mag, a cell with no axis, an empty layer list, a kit
# not in the table, or a Magic that fails.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kits kits.tcl]
source [file join $root layout cells.tcl]
source [file join $root check mag.tcl]

namespace eval sym {
    variable stages {topsal_stage topsal_dummy}
}

# A rectangle through a Magic transform: x' = a x + b y + c, y' = d x + e y + f
proc sym::transform {rect t} {
    lassign $t a b c d e f
    lassign $rect x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc sym::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]]
}

# The cell's hierarchy below it: a list of {cell transform} for every instance, the cell
# itself first with the unit transform, all in the cell's own units. A subcell saved at another
# magscale has its placements rescaled to them.
proc sym::hierarchy {folder cell {t {1 0 0 0 1 0}} {top ""}} {
    set mag [mag::parse [file join $folder $cell.mag]]
    lassign [dict get $mag magscale] n d
    if {![string is double -strict $n] || ![string is double -strict $d] || $n <= 0 || $d <= 0} {
        error "$cell.mag: magscale '[dict get $mag magscale]' is not a scale"
    }
    set scale [expr {double($n) / $d}]
    if {$top eq ""} {
        set top $scale
    }
    set result [list [list $cell $t]]
    foreach use [dict get $mag uses] {
        lassign $use sub inner
        lassign $inner a b c e f g
        set inner [list $a $b [expr {round($c * $scale / $top)}] $e $f [expr {round($g * $scale / $top)}]]
        lappend result {*}[hierarchy $folder $sub [compose $t $inner] $top]
    }
    return $result
}

# Length of one database unit of the cell in um
proc sym::unit {kit mag} {
    lassign [dict get $mag magscale] n d
    if {$n <= 0 || $d <= 0} {
        error "magscale $n $d is not a scale"
    }
    return [expr {2.0 * [dict get [kits::value $kit layout] mag_unit] * $n / $d}]
}

# A length in um on the database grid, or an error
proc sym::to_units {value unit what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    set units [expr {round($value / $unit)}]
    if {abs($units * $unit - $value) > 1e-6} {
        error "$what: $value um is off the grid of $unit um"
    }
    return $units
}

# The crossover windows of a cell and of every cell under it, in the cell's units
proc sym::windows {folder cell unit} {
    set windows {}
    foreach instance [hierarchy $folder $cell] {
        lassign $instance name t
        set properties [dict get [mag::parse [file join $folder $name.mag]] properties]
        if {![dict exists $properties topsal_windows]} continue
        set values [dict get $properties topsal_windows]
        if {[llength $values] == 0 || [llength $values] % 4 != 0} {
            error "$name.mag: topsal_windows holds [llength $values] words, not 4 for each window"
        }
        foreach {x1 y1 x2 y2} $values {
            set rect {}
            foreach value [list $x1 $y1 $x2 $y2] {
                lappend rect [to_units $value $unit "$name.mag topsal_windows"]
            }
            lassign $rect x1 y1 x2 y2
            if {$x1 >= $x2 || $y1 >= $y2} {
                error "$name.mag: window $values is empty"
            }
            lappend windows [transform $rect $t]
        }
    }
    return $windows
}

# INTERVALS: sorted lists of disjoint {from to} pairs
proc sym::union {intervals} {
    set result {}
    set from ""
    foreach pair [lsort -integer -index 0 $intervals] {
        lassign $pair a b
        if {$from eq ""} {
            lassign $pair from to
        } elseif {$a <= $to} {
            if {$b > $to} { set to $b }
        } else {
            lappend result [list $from $to]
            lassign $pair from to
        }
    }
    if {$from ne ""} {
        lappend result [list $from $to]
    }
    return $result
}

proc sym::intersect {first second} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $first] && $j < [llength $second]} {
        lassign [lindex $first $i] a b
        lassign [lindex $second $j] c d
        set from [expr {max($a, $c)}]
        set to [expr {min($b, $d)}]
        if {$from < $to} {
            lappend result [list $from $to]
        }
        if {$b < $d} { incr i } else { incr j }
    }
    return $result
}

proc sym::subtract {first second} {
    set result {}
    foreach pair $first {
        lassign $pair from to
        foreach cut $second {
            lassign $cut c d
            if {$d <= $from || $c >= $to} continue
            if {$c > $from} {
                lappend result [list $from $c]
            }
            set from [expr {max($from, $d)}]
            if {$from >= $to} break
        }
        if {$from < $to} {
            lappend result [list $from $to]
        }
    }
    return $result
}

# BANDS
# Cuts the plane at every y edge of the named rectangle sets and returns {ys columns}: ys the
# sorted edges, and for each set a list with, for each band between two edges, the union of
# the x intervals of its rectangles that cover the band.
proc sym::bands {sets} {
    set ys {}
    dict for {name rects} $sets {
        foreach rect $rects {
            lappend ys [lindex $rect 1] [lindex $rect 3]
        }
    }
    set ys [lsort -integer -unique $ys]
    set count [expr {max([llength $ys] - 1, 0)}]
    set columns {}
    dict for {name rects} $sets {
        set column [lrepeat $count {}]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set first [lsearch -sorted -integer -exact $ys $y1]
            set last [lsearch -sorted -integer -exact $ys $y2]
            for {set k $first} {$k < $last} {incr k} {
                lset column $k [linsert [lindex $column $k] end [list $x1 $x2]]
            }
        }
        dict set columns $name [lmap band $column {union $band}]
    }
    return [list $ys $columns]
}

# The connected pieces of a set of strips {band from to}, each as {area x1 y1 x2 y2}, in units
proc sym::pieces {ys strips} {
    set count [llength $strips]
    if {$count == 0} {
        return {}
    }
    set strips [lsort -integer -index 0 $strips]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    set by_band {}
    set i 0
    foreach strip $strips {
        dict lappend by_band [lindex $strip 0] $i
        incr i
    }
    dict for {band members} $by_band {
        if {![dict exists $by_band [expr {$band + 1}]]} continue
        foreach i $members {
            lassign [lindex $strips $i] - a b
            foreach j [dict get $by_band [expr {$band + 1}]] {
                lassign [lindex $strips $j] - c d
                if {min($b, $d) > max($a, $c)} {
                    lset parent [find parent $i] [find parent $j]
                }
            }
        }
    }
    set pieces {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $strips $i] band from to
        set y1 [lindex $ys $band]
        set y2 [lindex $ys [expr {$band + 1}]]
        set key [find parent $i]
        set area [expr {($to - $from) * ($y2 - $y1)}]
        if {[dict exists $pieces $key]} {
            lassign [dict get $pieces $key] sum px1 py1 px2 py2
            dict set pieces $key [list [expr {$sum + $area}] [expr {min($px1, $from)}] \
                [expr {min($py1, $y1)}] [expr {max($px2, $to)}] [expr {max($py2, $y2)}]]
        } else {
            dict set pieces $key [list $area $from $y1 $to $y2]
        }
    }
    return [dict values $pieces]
}

proc sym::find {parentName i} {
    upvar 1 $parentName parent
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

proc sym::mirror {rects axis2} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list $x1 [expr {$axis2 - $y2}] $x2 [expr {$axis2 - $y1}]
    }
}

# Pieces of (layer) xor (its image): outside the windows the image of the same layer, inside
# them the image of the exchanged layer. Returns the pieces, largest first.
proc sym::mirror_pieces {own exchanged windows axis2} {
    lassign [bands [dict create own $own image [mirror $own $axis2] \
        exchanged [mirror $exchanged $axis2] windows $windows]] ys columns
    set strips {}
    set band 0
    foreach p [dict get $columns own] m [dict get $columns image] \
            x [dict get $columns exchanged] w [dict get $columns windows] {
        set q [union [concat [subtract $m $w] [intersect $x $w]]]
        foreach pair [concat [subtract $p $q] [subtract $q $p]] {
            lappend strips [list $band {*}$pair]
        }
        incr band
    }
    return [lsort -integer -decreasing -index 0 [pieces $ys $strips]]
}

# RING
# Floods the plane from outside the cell through every place that the ring's layers leave
# open, on a grid cut at every edge of the ring and the devices. Returns the devices reached.
proc sym::open_devices {ring devices} {
    set all [concat $ring $devices]
    set xs {}
    set ys {}
    foreach rect $all {
        lappend xs [lindex $rect 0] [lindex $rect 2]
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    # one more column and row on each side, outside everything
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set blocked [lrepeat [expr {$nx * $ny}] 0]
    foreach rect $ring {
        lassign [span $xs $ys $rect] i1 i2 j1 j2
        for {set j $j1} {$j < $j2} {incr j} {
            for {set i $i1} {$i < $i2} {incr i} {
                lset blocked [expr {$j * $nx + $i}] 1
            }
        }
    }
    set reached [lrepeat [expr {$nx * $ny}] 0]
    set queue [list 0]
    lset reached 0 1
    while {[llength $queue] > 0} {
        set next {}
        foreach cell $queue {
            set i [expr {$cell % $nx}]
            set j [expr {$cell / $nx}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
                set index [expr {$b * $nx + $a}]
                if {[lindex $reached $index] || [lindex $blocked $index]} continue
                lset reached $index 1
                lappend next $index
            }
        }
        set queue $next
    }
    set open {}
    foreach rect $devices {
        lassign [span $xs $ys $rect] i1 i2 j1 j2
        set hit 0
        for {set j $j1} {$j < $j2 && !$hit} {incr j} {
            for {set i $i1} {$i < $i2} {incr i} {
                if {[lindex $reached [expr {$j * $nx + $i}]]} {
                    set hit 1
                    break
                }
            }
        }
        if {$hit} {
            lappend open $rect
        }
    }
    return $open
}

proc sym::span {xs ys rect} {
    lassign $rect x1 y1 x2 y2
    list [lsearch -sorted -integer -exact $xs $x1] [lsearch -sorted -integer -exact $xs $x2] \
        [lsearch -sorted -integer -exact $ys $y1] [lsearch -sorted -integer -exact $ys $y2]
}

# DUMMIES
# Every cell of the hierarchy that holds stages directly: its rows (instances at the same
# height), each from left to right, must start and end with a topsal_dummy. Returns
# {rows problems}.
proc sym::rows {folder cell unit} {
    variable stages
    set count 0
    set problems {}
    set seen {}
    foreach instance [hierarchy $folder $cell] {
        set name [lindex $instance 0]
        if {[dict exists $seen $name]} continue
        dict set seen $name 1
        set rows {}
        foreach use [dict get [mag::parse [file join $folder $name.mag]] uses] {
            lassign $use sub t box
            if {$sub ni $stages} continue
            lassign [transform $box $t] x1 y1 x2 y2
            dict lappend rows [format "%.3f to %.3f" [expr {$y1 * $unit}] [expr {$y2 * $unit}]] [list $x1 $sub]
        }
        dict for {height members} $rows {
            incr count
            set members [lsort -integer -index 0 $members]
            foreach end {0 end} side {first last} {
                lassign [lindex $members $end] x sub
                if {$sub ne "topsal_dummy"} {
                    lappend problems "row of $name at y $height um has $sub $side, not topsal_dummy"
                }
            }
        }
    }
    return [list $count $problems]
}

# MAGIC
# Flattens the cells in FOLDER into the scratch folder, one flat_CELL.mag each.
proc sym::flatten {kit folder cells scratch} {
    mag::batch $kit $folder $cells $scratch {
    load $cell -silent
    select top cell
    flatten -nolabels symmetry_flat_$cell
    load symmetry_flat_$cell -silent
    save [file join $scratch flat_$cell.mag]} flat_%s.mag
}

# The rectangles of the named layers of a flattened cell, none for a layer it lacks
proc sym::shapes {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend rects {*}[dict get $layers $name]
        }
    }
    return $rects
}

# ONE CELL
# Returns {verdict text}, verdict PASS or FAIL.
proc sym::check_cell {kit folder cell scratch} {
    set rules [kits::value $kit layout]
    set mag [mag::parse [file join $folder $cell.mag]]
    set properties [dict get $mag properties]
    if {![dict exists $properties topsal_axis]} {
        error "no declared axis (property topsal_axis)"
    }
    set unit [unit $kit $mag]
    set axis [dict get $properties topsal_axis]
    if {[llength $axis] != 1} {
        error "topsal_axis '$axis' is not one number"
    }
    set axis2 [to_units [expr {2.0 * $axis}] $unit "topsal_axis"]
    set windows [windows $folder $cell $unit]
    set flat [mag::parse [file join $scratch flat_$cell.mag]]
    if {[dict get $flat tech] ne [dict get $mag tech]} {
        error "the flattened cell is in [dict get $flat tech], not [dict get $mag tech]"
    }
    set layers [dict get $flat layers]
    if {[dict size $layers] == 0} {
        error "empty layer list: the flattened cell holds no shape"
    }
    set um [list apply {{unit value} {format %.3f [expr {$value * $unit}]}} $unit]
    set failures {}

    # the windows are their own image
    set image [mirror_pieces $windows $windows {} $axis2]
    if {[llength $image] > 0} {
        lassign [lindex $image 0] area x1 y1 x2 y2
        lappend failures "windows not symmetric about the axis at ([{*}$um $x1], [{*}$um $y1]) to ([{*}$um $x2], [{*}$um $y2]) um"
    }

    # every layer against its image
    lassign [dict get $rules crossover_layers] lower upper
    set exchange [dict create $lower $upper $upper $lower]
    set worst ""
    set count 0
    set names [lsort [dict keys $layers]]
    foreach name [dict keys $exchange] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    foreach name $names {
        set other [expr {[dict exists $exchange $name] ? [dict get $exchange $name] : $name}]
        set found [mirror_pieces [shapes $layers $name] [shapes $layers $other] $windows $axis2]
        incr count [llength $found]
        if {[llength $found] > 0 && ($worst eq "" || [lindex $found 0 0] > [lindex $worst 1 0])} {
            set worst [list $name [lindex $found 0]]
        }
    }
    if {$worst ne ""} {
        lassign $worst name piece
        lassign $piece area x1 y1 x2 y2
        lappend failures [format "mirror difference: largest piece %s um2 of %s at (%s, %s) to (%s, %s) um, %d pieces in all" \
            [format %.6f [expr {$area * $unit * $unit}]] $name \
            [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2] $count]
    }
    set text "mirror of [llength $names] layers about y = $axis um, windows [llength $windows]"

    # the ring and the rows of an array
    if {[dict exists $properties topsal_array] && [dict get $properties topsal_array] eq "1"} {
        set ring [shapes $layers [list [dict get $rules psub_diff] [dict get $rules psub_contact]]]
        set devices [shapes $layers [dict get $rules gate_layers]]
        if {[llength $devices] == 0} {
            lappend failures "array with no device"
        } elseif {[llength $ring] == 0} {
            lappend failures "ring open: no p+ ring at all"
        } else {
            set open [open_devices $ring $devices]
            if {[llength $open] > 0} {
                lassign [lindex $open 0] x1 y1 x2 y2
                lappend failures "ring open: [llength $open] of [llength $devices] gate shapes reached from outside, the first at ([{*}$um $x1], [{*}$um $y1]) to ([{*}$um $x2], [{*}$um $y2]) um"
            }
        }
        lassign [rows $folder $cell $unit] rows problems
        if {$rows == 0} {
            lappend failures "row without dummy ends: no row of stages in the array"
        }
        foreach problem $problems {
            lappend failures "row without dummy ends: $problem"
        }
        append text ", ring closed around [llength $devices] gate shapes, rows $rows"
    }
    if {[llength $failures] > 0} {
        return [list FAIL [join $failures "; "]]
    }
    return [list PASS $text]
}

proc sym::main {argv} {
    global root
    set usage "usage: tclsh check/symmetry.tcl KIT ?-mag FOLDER? ?CELL ...?"
    if {[llength $argv] < 1} {
        puts stderr $usage
        return 2
    }
    set kit [lindex $argv 0]
    set argv [lrange $argv 1 end]
    set folder [file join $root build $kit mag]
    if {[lindex $argv 0] eq "-mag"} {
        if {[llength $argv] < 2} {
            puts stderr $usage
            return 2
        }
        set folder [file normalize [lindex $argv 1]]
        set argv [lrange $argv 2 end]
    }
    set cells $argv
    if {[llength $cells] == 0} {
        set cells $::layout_cells
    }
    if {[catch {kits::value $kit layout} message]} {
        puts "symmetry $kit: FAIL $message"
        return 1
    }
    set scratch [mag::scratch topsal_symmetry]
    set status [run $kit $folder $cells $scratch]
    file delete -force $scratch
    return $status
}

proc sym::run {kit folder cells scratch} {
    set status 0
    set readable {}
    foreach cell $cells {
        if {[catch {hierarchy $folder $cell} message]} {
            puts "$cell $kit: FAIL $message"
            set status 1
        } else {
            lappend readable $cell
        }
    }
    if {[llength $readable] > 0 && [catch {flatten $kit $folder $readable $scratch} message]} {
        puts "symmetry $kit: FAIL $message"
        return 1
    }
    foreach cell $readable {
        if {[catch {check_cell $kit $folder $cell $scratch} result]} {
            puts "$cell $kit: FAIL $result"
            if {[info exists ::env(SYMMETRY_DEBUG)]} { puts $::errorInfo }
            set status 1
            continue
        }
        lassign $result verdict text
        puts "$cell $kit: $verdict $text"
        if {$verdict ne "PASS"} {
            set status 1
        }
    }
    return $status
}

exit [sym::main $argv]
