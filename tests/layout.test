package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# A copy of the kit table, sizes and generators, drawn by layout/run.tcl after a line is added
# to the kit table and, if given, one entry of the sizes (a device's size or a count) is set
# anew. Returns the exit code and the output's lines that name the generator's error.
proc draw_change {kit line cells {device ""} {size ""}} {
    set copy [file join $::root build tests topsal_layout_[pid]]
    file delete -force $copy
    file mkdir $copy
    foreach folder {kits layout design} {
        file copy [file join $::root $folder] $copy
    }
    set channel [open [file join $copy kits kits.tcl] a]
    puts $channel $line
    close $channel
    if {$device ne ""} {
        set path [file join $copy design $kit sizes.tcl]
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {![regsub "\n(\\s*)$device\\s+(\\{\[^\}\]*\\}|\\S+)" $text "\n\\1$device [list $size]" text]} {
            error "no device $device in $path"
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    set code [catch {exec [info nameofexecutable] [file join $copy layout run.tcl] $kit {*}$cells 2>@1} output]
    file delete -force $copy
    return [list $code [lsearch -all -inline -glob [split $output \n] "layout/build.tcl: *"]]
}

proc draw_copy {kit key value cells} {
    draw_change $kit [list kits::set_rule $kit $key $value] $cells
}

# WINDOW TRIM
test layout-1.1 {a window trim longer than the window holds stops the generator} -body {
    draw_copy sky130 stage_trim 5.0 topsal_stage
} -match glob -result {1 {{layout/build.tcl: a window trim of 5.000 um is longer than the * um that the window holds}}}

test layout-1.2 {the committed trim draws} -body {
    lindex [draw_copy sky130 stage_trim [kits_value sky130 stage_trim] topsal_stage] 0
} -setup {
    source [file join $root kits kits.tcl]
    proc kits_value {kit key} {dict get [kits::value $kit layout] $key}
} -result 0

# FLOORPLAN
test layout-2.1 {a stage pitch just under what the devices need stops the generator} -body {
    draw_change sky130 {kits::set_entry sky130 stage_pitch 0.435} topsal_stage
} -result {1 {{layout/build.tcl: the kit's stage_pitch 0.435 um is below the 0.440 um that the devices and gate contacts need}}}

test layout-2.2 {the committed stage pitch draws} -body {
    lindex [draw_change sky130 {kits::set_entry sky130 stage_pitch 0.44} topsal_stage] 0
} -result 0

test layout-2.3 {an output pMOS just too narrow to hold the track of m under the supply rail stops the generator} -body {
    draw_change ihp {} topsal_stage out_p {w 0.55 l 0.13}
} -result {1 {{layout/build.tcl: the pMOS row of 0.550 um leaves no room for the track of m under the supply rail}}}

test layout-2.4 {an output pMOS wide enough for the track draws} -body {
    lindex [draw_change ihp {} topsal_stage out_p {w 0.60 l 0.13}] 0
} -result 0

# MATCHED DELAY
test layout-3.1 {an odd inverter count on a copy of the sizes stops the delay's generator} -body {
    draw_change sky130 {} {topsal_stage topsal_delay} inverters 3
} -result {1 {{layout/build.tcl: the delay's inverters invert, so their count must be even, not 3}}}

test layout-3.2 {a count under two or not a whole number stops it too} -body {
    lmap count {0 4.5} {draw_change sky130 {} {topsal_stage topsal_delay} inverters $count}
} -result {{1 {{layout/build.tcl: the delay needs 2 or more inverters a path, not 0}}} {1 {{layout/build.tcl: the delay's inverter count must be a whole number, not '4.5'}}}}

test layout-3.3 {the committed sizes draw, and so does a count of six read from a copy} -body {
    list [lindex [draw_change sky130 {} {topsal_stage topsal_delay}] 0] \
        [lindex [draw_change ihp {} {topsal_stage topsal_delay} inverters 6] 0]
} -result {0 0}

# FEED-FORWARD XOR
test layout-4.1 {a stage pitch just under what the XOR's devices need stops its generator} -body {
    draw_change ihp {kits::set_entry ihp stage_pitch 0.565} topsal_ffxor
} -result {1 {{layout/build.tcl: the kit's stage_pitch 0.565 um is below the 0.570 um that the XOR's devices need}}}

test layout-4.2 {the XOR draws on both kits} -body {
    list [lindex [draw_change sky130 {} topsal_ffxor] 0] [lindex [draw_change ihp {} topsal_ffxor] 0]
} -result {0 0}

cleanupTests
