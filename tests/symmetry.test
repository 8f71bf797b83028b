package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root check symmetry.tcl]
set cases [file join $root tests cases symmetry]

# Exit code and output of the check on cells of the case folder
proc symmetry {args} {
    set code [catch {exec [info nameofexecutable] $::check {*}$args 2>@1} output options]
    if {$code} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        set code $status
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code [string map [list $::cases/ {}] $output]]
}

proc case {args} {
    symmetry sky130 -mag $::cases {*}$args
}

# MIRROR
test symmetry-1.1 {a shape exactly on its image passes} -body {
    case mirror_exact
} -result {0 {mirror_exact sky130: PASS mirror of 2 layers about y = 0 um, windows 0}}

test symmetry-1.2 {a shape one grid step off its image fails, with its place in um} -body {
    case mirror_step
} -result {1 {mirror_step sky130: FAIL mirror difference: largest piece 0.000500 um2 of metal1 at (0.500, -0.150) to (0.505, -0.050) um, 2 pieces in all}}

test symmetry-1.3 {the larger difference is reported when it lies on the second layer} -body {
    case larger_on_second_layer
} -match glob -result {1 {* largest piece 0.002500 um2 of metal2 at (1.250, -0.175) to (1.300, -0.125) um, 4 pieces in all}}

test symmetry-1.4 {the larger difference is reported when it lies on the first layer} -body {
    case larger_on_first_layer
} -match glob -result {1 {* largest piece 0.002500 um2 of metal1 at (1.250, -0.175) to (1.300, -0.125) um, 4 pieces in all}}

test symmetry-1.5 {the larger of two differences on one layer, drawn first} -body {
    case larger_left
} -match glob -result {1 {* largest piece 0.002500 um2 of metal1 at (1.000, -0.175) to (1.050, -0.125) um, 4 pieces in all}}

test symmetry-1.6 {the larger of two differences on one layer, drawn last} -body {
    case larger_right
} -match glob -result {1 {* largest piece 0.002500 um2 of metal1 at (1.500, -0.175) to (1.550, -0.125) um, 4 pieces in all}}

test symmetry-1.7 {every cell gets its own line and one failure fails the run} -body {
    case mirror_exact mirror_step
} -match glob -result {1 {mirror_exact sky130: PASS *
mirror_step sky130: FAIL mirror difference: *}}

# CROSSOVER WINDOW
test symmetry-2.1 {a window whose metals are exchanged passes} -body {
    case window_exchanged
} -result {0 {window_exchanged sky130: PASS mirror of 2 layers about y = 0 um, windows 1}}

test symmetry-2.2 {a window whose metals are not exchanged fails} -body {
    case window_plain
} -match glob -result {1 {window_plain sky130: FAIL mirror difference: largest piece 0.010000 um2 of metal1 at (0.025, -0.075) to (0.225, -0.025) um, * pieces in all}}

test symmetry-2.3 {a window that is not its own image fails} -body {
    case window_lopsided
} -match glob -result {1 {window_lopsided sky130: FAIL windows not symmetric about the axis at (0.000, -0.200) to (0.500, -0.150) um*}}

# RING AND ROWS
test symmetry-3.1 {a closed ring and a row between dummies pass} -body {
    case row_closed
} -result {0 {row_closed sky130: PASS mirror of 4 layers about y = 0 um, windows 0, ring closed around 4 gate shapes, rows 1}}

test symmetry-3.2 {a ring with a gap of one grid step fails} -body {
    case row_ring_gap
} -result {1 {row_ring_gap sky130: FAIL ring open: 4 of 4 gate shapes reached from outside, the first at (0.200, -0.050) to (0.300, 0.050) um}}

test symmetry-3.3 {a row without its last dummy fails} -body {
    case row_no_last_dummy
} -result {1 {row_no_last_dummy sky130: FAIL row without dummy ends: row of row_no_last_dummy at y -0.250 to 0.250 um has topsal_stage last, not topsal_dummy}}

test symmetry-3.4 {an array with no ring fails} -body {
    case row_no_ring
} -result {1 {row_no_ring sky130: FAIL ring open: no p+ ring at all}}

# SCALES
test symmetry-5.1 {a parent saved at magscale 1 1 places the windows of its 1 2 subcells at its own scale} -body {
    case window_pair_mixed_scale
} -result {0 {window_pair_mixed_scale sky130: PASS mirror of 2 layers about y = 0 um, windows 2}}

test symmetry-5.2 {a row saved at magscale 1 1 over 1 2 stages finds its dummies and ring} -body {
    case row_mixed_scale
} -result {0 {row_mixed_scale sky130: PASS mirror of 4 layers about y = 0 um, windows 0, ring closed around 4 gate shapes, rows 1}}

# INPUTS THAT CANNOT BE READ
test symmetry-4.1 {a missing layout fails} -body {
    case missing_cell
} -result {1 {missing_cell sky130: FAIL no readable layout missing_cell.mag}}

test symmetry-4.2 {a layout cut short fails} -body {
    case cut_short
} -result {1 {cut_short sky130: FAIL cut_short.mag: no << end >>, the file is cut short}}

test symmetry-4.3 {a garbled rectangle fails} -body {
    case bad_rect
} -result {1 {bad_rect sky130: FAIL bad_rect.mag line 6: unparsed line 'rect 0 10 x 30'}}

test symmetry-4.4 {a cell with no declared axis fails} -body {
    case no_axis
} -result {1 {no_axis sky130: FAIL no declared axis (property topsal_axis)}}

test symmetry-4.5 {a cell with an empty layer list fails} -body {
    case no_layers
} -result {1 {no_layers sky130: FAIL empty layer list: the flattened cell holds no shape}}

test symmetry-4.6 {a kit that is not in the table fails} -body {
    symmetry nokit -mag $cases mirror_exact
} -match glob -result {1 {symmetry nokit: FAIL unknown kit 'nokit'*}}

test symmetry-4.7 {a Magic that cannot start for want of its kit fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $cases nokit]
} -body {
    case mirror_exact
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {1 {symmetry sky130: FAIL no Magic start-up file *}}

test symmetry-4.8 {no kit at all is a usage error} -body {
    symmetry
} -match glob -result {2 {usage: *}}

cleanupTests
