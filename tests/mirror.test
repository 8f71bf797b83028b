package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root check mirror.tcl]
set command [file join $root check mirror.tcl]

set scratch [file join [tcltest::temporaryDirectory] mirror_[pid]]
file delete -force $scratch
file mkdir $scratch

# GDS WRITER
proc record {type kind {body ""}} {
    return [binary format Sucucu [expr {4 + [string length $body]}] $type $kind]$body
}

proc real8 {value} {
    if {$value == 0} {
        return [binary format cu8 {0 0 0 0 0 0 0 0}]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set fraction [expr {entier(round($value * 72057594037927936.0))}]
    set bytes [list [expr {$sign | $exponent}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($fraction >> $shift) & 0xFF}]
    }
    return [binary format cu8 $bytes]
}

proc name {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

# Elements: {box LAYER/DATATYPE X1 X2 Y1 Y2}, {outline LAYER/DATATYPE POINTS},
# {place NAME REFLECTED ANGLE X Y}, {text LAYER X Y STRING}, or raw record bytes. Unit is 1 nm.
proc gds {path structures {end 1}} {
    set data [record 0x00 2 [binary format S 600]]
    append data [record 0x01 2 [binary format S12 [lrepeat 12 0]]]
    append data [record 0x02 6 [name test]]
    append data [record 0x03 5 [real8 0.001][real8 1e-9]]
    foreach {cell elements} $structures {
        append data [record 0x05 2 [binary format S12 [lrepeat 12 0]]] [record 0x06 6 [name $cell]]
        foreach element $elements {
            switch -- [lindex $element 0] {
                box {
                    lassign $element kind layer x1 x2 y1 y2
                    set element [list outline $layer [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
                }
            }
            switch -- [lindex $element 0] {
                outline {
                    lassign $element kind layer points
                    lassign [split $layer /] number datatype
                    append data [record 0x08 0] [record 0x0D 2 [binary format S $number]] \
                        [record 0x0E 2 [binary format S $datatype]] [record 0x10 3 [binary format I* $points]] [record 0x11 0]
                }
                place {
                    lassign $element kind child reflected angle x y
                    append data [record 0x0A 0] [record 0x12 6 [name $child]] \
                        [record 0x1A 1 [binary format S [expr {$reflected ? 0x8000 : 0}]]]
                    if {$angle != 0} {
                        append data [record 0x1C 5 [real8 $angle]]
                    }
                    append data [record 0x10 3 [binary format I* [list $x $y]]] [record 0x11 0]
                }
                text {
                    lassign $element kind layer x y string
                    append data [record 0x0C 0] [record 0x0D 2 [binary format S $layer]] [record 0x16 2 [binary format S 0]] \
                        [record 0x10 3 [binary format I* [list $x $y]]] [record 0x19 6 [name $string]] [record 0x11 0]
                }
                default {
                    append data $element
                }
            }
        }
        append data [record 0x07 0]
    }
    if {$end} {
        append data [record 0x04 0]
    }
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# Write a library and measure its top cell against the crossover metals 1/0 and 2/0
proc measured {structures} {
    set path [gds [file join $::scratch case.gds] $structures]
    lassign [mirror::read_gds $path] read unit
    mirror::measure [mirror::flatten $read [lindex $structures 0]] {1/0 2/0}
}

# The crossover: metal 1/0 above the axis and 2/0 below it, each other's image
set crossing {{box 1/0 0 100 20 40} {box 2/0 0 100 -40 -20}}

# READING
test mirror-1.1 {a unit of 1 nm reads as 0.001 um, an angle of 90 degrees as 90} -body {
    list [mirror::real [real8 1e-9]] [mirror::real [real8 90.0]] [mirror::real [real8 -0.5]]
} -result {1e-9 90.0 -0.5}

test mirror-1.2 {a reflected and a plain reference of one cell make a mirror pair} -body {
    set path [gds [file join $scratch pair.gds] {
        top {{place half 0 0 10 0} {place half 1 0 10 0} {text 5 0 0 label}}
        half {{box 3/0 0 2 1 3}}
    }]
    lassign [mirror::read_gds $path] structures unit
    list $unit [mirror::flatten $structures top]
} -result {0.001 {3/0 {{10 12 1 3} {10 12 -3 -1}}}}

test mirror-1.3 {a reference turns by quarters after its reflection} -body {
    list [mirror::place {0 2 1 3} 0 1 0 0] [mirror::place {0 2 1 3} 1 1 0 0] [mirror::place {0 2 1 3} 0 2 5 5]
} -result {{-3 -1 0 2} {1 3 0 2} {3 5 2 4}}

# COMPARISON
test mirror-2.1 {a symmetric cell with an exchanged crossing differs only in its crossover metals} -body {
    set result [measured [list top [concat $crossing {{box 3/0 0 50 -10 10}}]]]
    list [dict keys [dict get $result differences]] [dict get $result window] [dict get $result exchange] [dict get $result areas]
} -result {{1/0 2/0} {0 100 -40 40} 0 {2000 2000}}

test mirror-2.2 {a shape one grid step longer in one half differs by that step} -body {
    set result [measured [list top [concat $crossing {{box 3/0 0 50 -10 10} {box 3/0 0 30 20 30} {box 3/0 0 31 -30 -20}}]]]
    dict get $result differences 3/0
} -result {20 {30 31 -30 30}}

test mirror-2.3 {a crossover metal one grid step longer breaks the exchange} -body {
    set result [measured {top {{box 1/0 0 100 20 40} {box 2/0 0 101 -40 -20}}}]
    list [dict get $result window] [dict get $result exchange]
} -result {{0 101 -40 40} 20}

test mirror-2.4 {a cell without a crossing has no window} -body {
    set result [measured {top {{box 1/0 0 100 -20 20} {box 2/0 0 100 -20 20}}}]
    list [dict size [dict get $result differences]] [dict get $result window] [dict exists $result exchange]
} -result {0 {} 0}

test mirror-2.5 {the window encloses the larger box, whichever metal holds it} -body {
    list [mirror::enclose {0 50 -10 10} {20 80 -30 30}] [mirror::enclose {20 80 -30 30} {0 50 -10 10}]
} -result {{0 80 -30 30} {0 80 -30 30}}

test mirror-2.6 {overlapping shapes count once} -body {
    list [mirror::area {{0 10 0 10} {5 15 0 10} {0 10 0 10}}] [mirror::difference {{0 10 0 10} {5 15 0 10}} {{0 15 0 10}}]
} -result {150 {0 {}}}

test mirror-2.7 {the report gives areas and boxes in um} -body {
    mirror::report cell [measured [list top $crossing]] 0.001
} -result {{cell: 1/0 differs from its mirror image over 0.0040 um2 in x 0.000 to 0.100 um, y -0.040 to 0.040 um} {cell: 2/0 differs from its mirror image over 0.0040 um2 in x 0.000 to 0.100 um, y -0.040 to 0.040 um} {cell: in the window x 0.000 to 0.100 um, y -0.040 to 0.040 um the first crossover metal differs from the image of the second over 0.0000 um2; they cover 0.0020 and 0.0020 um2}}

# BAD INPUT
test mirror-3.1 {a missing file fails} -body {
    mirror::read_gds [file join $scratch none.gds]
} -returnCodes error -match glob -result {*none.gds: no such file}

test mirror-3.2 {a truncated file fails} -body {
    set path [gds [file join $scratch whole.gds] [list top $crossing]]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $scratch cut.gds] wb]
    puts -nonewline $channel [string range $data 0 end-7]
    close $channel
    mirror::read_gds [file join $scratch cut.gds]
} -returnCodes error -match glob -result {*cut.gds: truncated record at byte *}

test mirror-3.3 {a library without its end fails} -body {
    mirror::read_gds [gds [file join $scratch open.gds] [list top $crossing] 0]
} -returnCodes error -match glob -result {*open.gds: no end of library}

test mirror-3.4 {a boundary that is not a rectangle fails} -body {
    measured {top {{outline 1/0 {0 0 10 0 10 10 5 20 0 10 0 0}}}}
} -returnCodes error -match glob -result {*a boundary that is not a rectangle}

test mirror-3.5 {a closed outline of five points with a slanted edge fails} -body {
    measured {top {{outline 1/0 {0 0 10 0 10 10 0 5 0 0}}}}
} -returnCodes error -match glob -result {*a boundary that is not a rectangle}

test mirror-3.6 {an array reference fails} -body {
    measured [list top [list [record 0x0B 0] [record 0x12 6 [name half]] [record 0x11 0]] half {}]
} -returnCodes error -match glob -result {*a path, array, node or box element is not read}

test mirror-3.7 {a reference to a missing cell fails} -body {
    measured {top {{place half 0 0 0 0}}}
} -returnCodes error -result {no structure half}

test mirror-3.8 {a reference at 45 degrees fails} -body {
    measured {top {{place half 0 45 0 0}} half {}}
} -returnCodes error -match glob -result {*a reference at 45.0 degrees is not read}

test mirror-3.9 {a cell without a crossover metal fails} -body {
    measured {top {{box 1/0 0 100 20 40}}}
} -returnCodes error -result {the cell has no shapes on crossover metal 2/0}

test mirror-3.10 {a cell that references itself fails} -body {
    measured {top {{place top 0 0 0 0}}}
} -returnCodes error -result {references nest deeper than 16 levels at top}

test mirror-3.11 {an unknown kit and a missing cell name fail} -body {
    list [catch {exec [info nameofexecutable] $command nokit topsal_stage} message] $message \
        [catch {exec [info nameofexecutable] $command sky130} usage] $usage
} -match glob -result {1 {check/mirror.tcl: unknown kit 'nokit'*} 1 {check/mirror.tcl: usage: *}}

file delete -force $scratch
cleanupTests
