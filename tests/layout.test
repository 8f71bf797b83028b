package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# A copy of the kit table, sizes and generators with one kit entry set, drawn by layout/run.tcl.
# Returns the exit code and the output's lines that name the generator's error.
proc draw_copy {kit key value cells} {
    set copy [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] topsal_layout_[pid]]
    file delete -force $copy
    file mkdir $copy
    foreach folder {kits layout design} {
        file copy [file join $::root $folder] $copy
    }
    set channel [open [file join $copy kits kits.tcl] a]
    puts $channel [list kits::set_rule $kit $key $value]
    close $channel
    set code [catch {exec [info nameofexecutable] [file join $copy layout run.tcl] $kit {*}$cells 2>@1} output]
    file delete -force $copy
    return [list $code [lsearch -all -inline -glob [split $output \n] "layout/build.tcl: *"]]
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

cleanupTests
