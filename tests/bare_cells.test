package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root check bare_cells.tcl]
set cases [file join $root tests cases bare_cells]

# Exit code and output of the check on cells of the case folder
proc bare {args} {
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
    bare sky130 -mag $::cases -spice $::cases {*}$args
}

# NETS AND PORTS
test bare_cells-1.1 {one net with its port and no device passes} -body {
    case bare_ok
} -result {0 {bare_ok sky130: PASS ports vss on 1 nets, no device}}

test bare_cells-1.2 {a port on two pieces of metal that do not meet fails} -body {
    case bare_split
} -result {1 {bare_split sky130: FAIL port vdd is split over 2 nets}}

test bare_cells-1.3 {two ports on one net fail} -body {
    case bare_short
} -result {1 {bare_short sky130: FAIL ports vdd, vss are shorted}}

test bare_cells-1.4 {a net that carries no port fails} -body {
    case bare_floating
} -match glob -result {1 {bare_floating sky130: FAIL net * carries no port}}

test bare_cells-1.5 {a schematic port missing from the layout fails} -body {
    case bare_port_missing
} -result {1 {bare_port_missing sky130: FAIL port vdd has no net}}

test bare_cells-1.6 {every cell gets its own line and one failure fails the run} -body {
    case bare_ok bare_short
} -result {1 {bare_ok sky130: PASS ports vss on 1 nets, no device
bare_short sky130: FAIL ports vdd, vss are shorted}}

# DEVICES
test bare_cells-2.1 {a device in the schematic fails} -body {
    case bare_device_schematic
} -match glob -result {1 {bare_device_schematic sky130: FAIL bare_device_schematic.spice line 2: the schematic holds more than its ports: 'M1 *}}

test bare_cells-2.2 {a device in the layout fails} -body {
    case bare_device_layout
} -match glob -result {1 {bare_device_layout sky130: FAIL *bare_device_layout.ext line *: a device or subcell: *}}

# INPUTS THAT CANNOT BE READ
test bare_cells-3.1 {a missing layout fails} -body {
    case bare_missing
} -result {1 {bare_missing sky130: FAIL no readable layout bare_missing.mag}}

test bare_cells-3.2 {a layout cut short fails} -body {
    case bare_cut_short
} -result {1 {bare_cut_short sky130: FAIL bare_cut_short.mag: no << end >>, the file is cut short}}

test bare_cells-3.3 {a missing schematic fails} -body {
    case bare_no_schematic
} -result {1 {bare_no_schematic sky130: FAIL no readable schematic bare_no_schematic.spice}}

test bare_cells-3.4 {a kit that is not in the table fails} -body {
    bare nokit -mag $cases -spice $cases bare_ok
} -match glob -result {1 {bare cells nokit: FAIL unknown kit 'nokit'*}}

test bare_cells-3.5 {a Magic that cannot start for want of its kit fails} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $cases nokit]
} -body {
    case bare_ok
} -cleanup {
    set env(PDK_ROOT) $saved
} -match glob -result {1 {bare cells sky130: FAIL no Magic start-up file *}}

cleanupTests
