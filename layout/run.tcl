set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kits kits.tcl]
source [file join $root layout cells.tcl]

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh layout/run.tcl KIT ?CELL ...?"
    exit 2
}
set kit [lindex $argv 0]
set cells [lrange $argv 1 end]
if {$cells eq ""} {
    set cells $layout_cells
}
if {[catch {kits::value $kit magicrc} magicrc]} {
    puts stderr "layout/run.tcl: $magicrc"
    exit 1
}

set folder [file join $root build $kit]
file delete -force [file join $folder mag] [file join $folder gds]
file mkdir [file join $folder mag]

set env(TOPSAL_ROOT) $root
set env(TOPSAL_KIT) $kit
set env(TOPSAL_CELLS) $cells
cd [file join $folder mag]
set status [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root layout build.tcl] \
    < /dev/null > [file join $folder magic.log] 2>@1} message]
set channel [open [file join $folder magic.log]]
set log [read $channel]
close $channel
if {$status || ![string match "*layout/build.tcl: wrote*" $log]} {
    puts stderr $log
    puts stderr "layout/run.tcl: Magic failed for $kit"
    exit 1
}
foreach cell $cells {
    if {![file exists [file join $folder gds $cell.gds]]} {
        puts stderr "layout/run.tcl: no GDS of $cell"
        exit 1
    }
}
puts "layout: $cells for $kit in build/$kit/gds"
