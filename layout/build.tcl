# Run by layout/run.tcl inside Magic, in build/KIT/mag.
set root $env(TOPSAL_ROOT)
set kit $env(TOPSAL_KIT)
set cells $env(TOPSAL_CELLS)

source [file join $root kits kits.tcl]
source [file join $root layout draw.tcl]
foreach cell $cells {
    source [file join $root layout $cell.tcl]
}

proc load_sizes {path} {
    set unit [interp create -safe]
    set channel [open $path]
    $unit eval [read $channel]
    close $channel
    set sizes [$unit eval {set sizes}]
    interp delete $unit
    return $sizes
}

set status [catch {
    set sizes [load_sizes [file join $root design $kit sizes.tcl]]
    set folder [file join $root build $kit]
    file mkdir [file join $folder gds]
    draw::start $kit [kits::value $kit layout] [file join $folder mag]
    foreach cell $cells {
        draw::new_cell $cell
        $cell $sizes
        draw::declare
        select top cell
        save $cell
        gds write [file join $folder gds $cell.gds]
    }
} message]
if {$status} {
    puts stderr "layout/build.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
puts "layout/build.tcl: wrote $cells"
quit -noprompt
