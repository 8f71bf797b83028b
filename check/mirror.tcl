set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kits kits.tcl]

namespace eval mirror {
    variable depth 16 ;# deepest cell hierarchy that is flattened
}

# GDS RECORDS
# An 8-byte GDS real: sign, excess-64 exponent of 16, 56-bit fraction
proc mirror::real {bytes} {
    binary scan $bytes cu8 values
    set first [lindex $values 0]
    set fraction 0
    foreach value [lrange $values 1 end] {
        set fraction [expr {$fraction * 256 + $value}]
    }
    set value [expr {$fraction / 72057594037927936.0 * 16.0 ** (($first & 0x7F) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

# Structures of a GDS file as a dictionary of name to {boundaries references}, and the size of
# a database unit in um. A boundary is {layer rectangle}, a reference {name reflected angle x y}.
proc mirror::read_gds {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set position 0
    set structures [dict create]
    set unit ""
    set ended 0
    set element ""
    while {$position < $size} {
        if {$position + 4 > $size || ![binary scan $data @${position}Sucucu length type kind] || $length < 4
                || $position + $length > $size} {
            error "$path: truncated record at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        set where "$path: byte $position"
        incr position $length
        switch -- [format %02X $type] {
            03 {
                set unit [expr {[real [string range $body 8 15]] * 1e6}]
            }
            05 {
                set name ""
            }
            06 {
                set name [string trimright $body \0]
                dict set structures $name {{} {}}
            }
            08 {
                set element [dict create kind boundary]
            }
            0A {
                set element [dict create kind reference reflected 0 angle 0.0]
            }
            0D {
                binary scan $body S layer
                dict set element layer $layer
            }
            0E {
                binary scan $body S datatype
                dict set element layer [dict get $element layer]/$datatype
            }
            10 {
                binary scan $body I* points
                dict set element points $points
            }
            12 {
                dict set element name [string trimright $body \0]
            }
            1A {
                binary scan $body Su flags
                dict set element reflected [expr {($flags & 0x8000) != 0}]
                if {$flags & 0x0006} {
                    error "$where: absolute magnification or angle is not read"
                }
            }
            1B {
                if {abs([real $body] - 1.0) > 1e-9} {
                    error "$where: a magnified reference is not read"
                }
            }
            1C {
                dict set element angle [real $body]
            }
            11 {
                if {[dict get $element kind] ne "text"} {
                    dict set structures $name [add $structures $name $element $where]
                }
                set element ""
            }
            0C {
                # labels carry no geometry
                set element [dict create kind text]
            }
            09 - 0B - 15 - 2D {
                error "$where: a path, array, node or box element is not read"
            }
            04 {
                set ended 1
                break
            }
        }
    }
    if {!$ended} {
        error "$path: no end of library"
    }
    if {$unit eq "" || $unit <= 0} {
        error "$path: no database unit"
    }
    return [list $structures $unit]
}

proc mirror::add {structures name element where} {
    lassign [dict get $structures $name] boundaries references
    if {[dict get $element kind] eq "boundary"} {
        lappend boundaries [list [dict get $element layer] [rectangle [dict get $element points] $where]]
    } else {
        set angle [dict get $element angle]
        if {abs($angle / 90.0 - round($angle / 90.0)) > 1e-9} {
            error "$where: a reference at $angle degrees is not read"
        }
        lassign [dict get $element points] x y
        lappend references [list [dict get $element name] [dict get $element reflected] \
            [expr {int(round($angle / 90.0)) % 4}] $x $y]
    }
    return [list $boundaries $references]
}

# Magic writes every shape as a rectangle, a closed outline of five points.
proc mirror::rectangle {points where} {
    if {[llength $points] != 10 || [lindex $points 0] != [lindex $points 8] || [lindex $points 1] != [lindex $points 9]} {
        error "$where: a boundary that is not a rectangle"
    }
    set xs [lsort -integer -unique [list {*}[lmap {x y} $points {set x}]]]
    set ys [lsort -integer -unique [list {*}[lmap {x y} $points {set y}]]]
    if {[llength $xs] != 2 || [llength $ys] != 2} {
        error "$where: a boundary that is not a rectangle"
    }
    foreach {x y} [lrange $points 0 7] {u v} [lrange $points 2 9] {
        if {$x != $u && $y != $v} {
            error "$where: a boundary that is not a rectangle"
        }
    }
    return [list {*}$xs {*}$ys]
}

# FLATTENING
# Every rectangle of a structure and its references, by layer, in the top structure's coordinates
proc mirror::flatten {structures name {level 0}} {
    variable depth
    if {$level > $depth} {
        error "references nest deeper than $depth levels at $name"
    }
    if {![dict exists $structures $name]} {
        error "no structure $name"
    }
    lassign [dict get $structures $name] boundaries references
    set layers [dict create]
    foreach boundary $boundaries {
        lassign $boundary layer rectangle
        dict lappend layers $layer $rectangle
    }
    foreach reference $references {
        lassign $reference child reflected quarter x y
        dict for {layer rectangles} [flatten $structures $child [expr {$level + 1}]] {
            foreach rectangle $rectangles {
                dict lappend layers $layer [place $rectangle $reflected $quarter $x $y]
            }
        }
    }
    return $layers
}

# GDS order: reflection about the x axis, then rotation, then translation
proc mirror::place {rectangle reflected quarter x y} {
    lassign $rectangle x1 x2 y1 y2
    set corners {}
    foreach {u v} [list $x1 $y1 $x2 $y2] {
        if {$reflected} {
            set v [expr {-$v}]
        }
        switch -- $quarter {
            0 {lappend corners $u $v}
            1 {lappend corners [expr {-$v}] $u}
            2 {lappend corners [expr {-$u}] [expr {-$v}]}
            3 {lappend corners $v [expr {-$u}]}
        }
    }
    lassign $corners u1 v1 u2 v2
    return [list [expr {min($u1, $u2) + $x}] [expr {max($u1, $u2) + $x}] [expr {min($v1, $v2) + $y}] [expr {max($v1, $v2) + $y}]]
}

# REGIONS
# Rectangles are {x1 x2 y1 y2}. Area and bounding box of the points covered by exactly one of
# the two lists, band by band between the rectangles' y edges.
proc mirror::difference {first second} {
    set ys [lsort -integer -unique [concat \
        [lmap rectangle [concat $first $second] {lindex $rectangle 2}] \
        [lmap rectangle [concat $first $second] {lindex $rectangle 3}]]]
    set area 0
    set box {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set odd [exclusive [covered $first $low $high] [covered $second $low $high]]
        if {![llength $odd]} continue
        foreach {left right} $odd {
            incr area [expr {($right - $left) * ($high - $low)}]
        }
        set box [enclose $box [list [lindex $odd 0] [lindex $odd end] $low $high]]
    }
    return [list $area $box]
}

proc mirror::area {rectangles} {
    lindex [difference $rectangles {}] 0
}

# Merged x intervals of the rectangles that span a band
proc mirror::covered {rectangles low high} {
    set intervals {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 x2 y1 y2
        if {$y1 <= $low && $y2 >= $high && $x2 > $x1} {
            lappend intervals [list $x1 $x2]
        }
    }
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval left right
        if {[llength $merged] && $left <= [lindex $merged end]} {
            lset merged end [expr {max([lindex $merged end], $right)}]
        } else {
            lappend merged $left $right
        }
    }
    return $merged
}

# Intervals covered by exactly one of two merged lists
proc mirror::exclusive {first second} {
    set edges [lsort -integer -unique [concat $first $second]]
    set odd {}
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        if {[inside $first $left] != [inside $second $left]} {
            if {[llength $odd] && [lindex $odd end] == $left} {
                lset odd end $right
            } else {
                lappend odd $left $right
            }
        }
    }
    return $odd
}

proc mirror::inside {intervals x} {
    foreach {left right} $intervals {
        if {$x >= $left && $x < $right} {
            return 1
        }
    }
    return 0
}

proc mirror::enclose {box other} {
    if {![llength $box]} {
        return $other
    }
    lassign $box x1 x2 y1 y2
    lassign $other u1 u2 v1 v2
    list [expr {min($x1, $u1)}] [expr {max($x2, $u2)}] [expr {min($y1, $v1)}] [expr {max($y2, $v2)}]
}

proc mirror::image {rectangles} {
    lmap rectangle $rectangles {
        lassign $rectangle x1 x2 y1 y2
        list $x1 $x2 [expr {-$y2}] [expr {-$y1}]
    }
}

proc mirror::clip {rectangles box} {
    lassign $box u1 u2 v1 v2
    set clipped {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 x2 y1 y2
        set x1 [expr {max($x1, $u1)}]
        set x2 [expr {min($x2, $u2)}]
        set y1 [expr {max($y1, $v1)}]
        set y2 [expr {min($y2, $v2)}]
        if {$x2 > $x1 && $y2 > $y1} {
            lappend clipped [list $x1 $x2 $y1 $y2]
        }
    }
    return $clipped
}

# MEASUREMENT
# Each layer against its mirror image about y = 0. The window is the bounding box of the two
# crossover metals' differences, and inside it the first metal is compared with the image of
# the second. Areas in database units squared, boxes in database units.
proc mirror::measure {layers metals} {
    if {[llength $metals] != 2} {
        error "two crossover metals are needed, not '$metals'"
    }
    set differences [dict create]
    dict for {layer rectangles} $layers {
        lassign [difference $rectangles [image $rectangles]] area box
        if {$area > 0} {
            dict set differences $layer [list $area $box]
        }
    }
    set window {}
    foreach metal $metals {
        if {![dict exists $layers $metal]} {
            error "the cell has no shapes on crossover metal $metal"
        }
        if {[dict exists $differences $metal]} {
            set window [enclose $window [lindex [dict get $differences $metal] 1]]
        }
    }
    set result [dict create differences $differences window $window]
    if {[llength $window]} {
        lassign $metals lower upper
        set lower_part [clip [dict get $layers $lower] $window]
        set upper_part [clip [dict get $layers $upper] $window]
        dict set result exchange [lindex [difference $lower_part [image $upper_part]] 0]
        dict set result areas [list [area $lower_part] [area $upper_part]]
    }
    return $result
}

proc mirror::report {cell result unit} {
    set lines {}
    set square [expr {$unit * $unit}]
    dict for {layer difference} [dict get $result differences] {
        lassign $difference area box
        lassign [lmap value $box {expr {$value * $unit}}] x1 x2 y1 y2
        lappend lines [format "%s: %s differs from its mirror image over %.4f um2 in x %.3f to %.3f um, y %.3f to %.3f um" \
            $cell $layer [expr {$area * $square}] $x1 $x2 $y1 $y2]
    }
    if {![dict size [dict get $result differences]]} {
        lappend lines "$cell: every layer is its own mirror image"
    }
    if {[llength [dict get $result window]]} {
        lassign [lmap value [dict get $result window] {expr {$value * $unit}}] x1 x2 y1 y2
        lassign [dict get $result areas] lower upper
        lappend lines [format "%s: in the window x %.3f to %.3f um, y %.3f to %.3f um the first crossover metal differs from the image of the second over %.4f um2; they cover %.4f and %.4f um2" \
            $cell $x1 $x2 $y1 $y2 [expr {[dict get $result exchange] * $square}] [expr {$lower * $square}] [expr {$upper * $square}]]
    }
    return $lines
}

proc mirror::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh check/mirror.tcl KIT CELL ?CELL ...?"
    }
    set cells [lassign $arguments kit]
    set metals [kits::value $kit crossover_gds]
    foreach cell $cells {
        lassign [read_gds [file join $::root build $kit gds $cell.gds]] structures unit
        set result [measure [flatten $structures $cell] $metals]
        puts [join [report "$cell $kit" $result $unit] \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mirror::main $argv} message]} {
        puts stderr "check/mirror.tcl: $message"
        exit 1
    }
}
