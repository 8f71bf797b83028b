# Connectivity check of the cells that hold no device (tap strap, guard ring), which the
# sign-off lvs does not judge.
#
#   tclsh check/bare_cells.tcl KIT ?-mag FOLDER? ?-spice FOLDER? ?CELL ...?
#
# Magic extracts each cell. Every port of its schematic must name exactly one extracted net,
# no net may carry two ports, every net must carry a port, and neither view may hold a device.
# One line is printed for each cell, and the exit status is 1 on any failure, including a
# missing or garbled layout or schematic and a Magic that fails.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kits kits.tcl]
source [file join $root check mag.tcl]

namespace eval bare {
    variable cells {topsal_tap topsal_ring}
}

# Ports of the schematic's subcircuit; any line but the subcircuit's own is a device
proc bare::schematic {path cell} {
    if {![file readable $path]} {
        error "no readable schematic $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set ports ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell && $ports eq ""} {
            set ports [lrange $words 2 end]
        } elseif {[string tolower [lindex $words 0]] eq ".ends" && $ports ne ""} {
            set ended 1
        } else {
            error "$path line $number: the schematic holds more than its ports: '$line'"
        }
    }
    if {$ports eq "" || !$ended} {
        error "$path: no complete subcircuit $cell with ports"
    }
    return $ports
}

# Nets of Magic's .ext: a list with, for each net, the names that it carries
proc bare::nets {path} {
    if {![file readable $path]} {
        error "no extraction $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set nets {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {lindex $line 0} key]} {
            error "$path line $number: unparsed line '$line'"
        }
        switch -- $key {
            timestamp - version - tech - style - scale - resistclasses - port - cap {}
            node - substrate {
                lappend nets [list [lindex $line 1]]
            }
            equiv {
                set first [lindex $line 1]
                set second [lindex $line 2]
                set joined [list $first $second]
                set kept {}
                foreach net $nets {
                    if {$first in $net || $second in $net} {
                        set joined [lsort -unique [concat $joined $net]]
                    } else {
                        lappend kept $net
                    }
                }
                set nets [linsert $kept end $joined]
            }
            device - fet - use - subcircuit - parameters {
                error "$path line $number: a device or subcell: '$line'"
            }
            default {
                error "$path line $number: unparsed line '$line'"
            }
        }
    }
    if {[llength $nets] == 0} {
        error "$path: no net"
    }
    return $nets
}

proc bare::extract {kit folder cells scratch} {
    mag::batch $kit $folder $cells $scratch {
    load $cell -silent
    select top cell
    extract path $scratch
    extract no all
    extract do local
    extract cell [file join $scratch $cell]} %s.ext
}

proc bare::check_cell {cell ports nets} {
    set failures {}
    foreach port $ports {
        set count 0
        foreach net $nets {
            if {$port in $net} {
                incr count
            }
        }
        if {$count == 0} {
            lappend failures "port $port has no net"
        } elseif {$count > 1} {
            lappend failures "port $port is split over $count nets"
        }
    }
    foreach net $nets {
        set carried [lmap name $net {expr {$name in $ports ? $name : [continue]}}]
        if {[llength $carried] > 1} {
            lappend failures "ports [join $carried {, }] are shorted"
        } elseif {[llength $carried] == 0} {
            lappend failures "net [lindex $net 0] carries no port"
        }
    }
    if {[llength $failures] > 0} {
        return "FAIL [join $failures {; }]"
    }
    return "PASS ports [join $ports {, }] on [llength $nets] nets, no device"
}

proc bare::main {argv} {
    global root
    set usage "usage: tclsh check/bare_cells.tcl KIT ?-mag FOLDER? ?-spice FOLDER? ?CELL ...?"
    if {[llength $argv] < 1} {
        puts stderr $usage
        return 2
    }
    set kit [lindex $argv 0]
    set argv [lrange $argv 1 end]
    set folders [dict create -mag [file join $root build $kit mag] -spice [file join $root build $kit spice]]
    while {[lindex $argv 0] in {-mag -spice}} {
        if {[llength $argv] < 2} {
            puts stderr $usage
            return 2
        }
        dict set folders [lindex $argv 0] [file normalize [lindex $argv 1]]
        set argv [lrange $argv 2 end]
    }
    set cells $argv
    if {[llength $cells] == 0} {
        set cells $bare::cells
    }
    if {[catch {kits::value $kit magicrc} message]} {
        puts "bare cells $kit: FAIL $message"
        return 1
    }
    set scratch [mag::scratch topsal_bare]
    set status [run $kit [dict get $folders -mag] [dict get $folders -spice] $cells $scratch]
    file delete -force $scratch
    return $status
}

proc bare::run {kit mag spice cells scratch} {
    set status 0
    set ready {}
    foreach cell $cells {
        if {[catch {
            set layout [mag::parse [file join $mag $cell.mag]]
            if {[llength [dict get $layout uses]] > 0} {
                error "$cell.mag holds subcells"
            }
            dict set ports $cell [schematic [file join $spice $cell.spice] $cell]
        } message]} {
            puts "$cell $kit: FAIL $message"
            set status 1
        } else {
            lappend ready $cell
        }
    }
    if {[llength $ready] > 0 && [catch {extract $kit $mag $ready $scratch} message]} {
        puts "bare cells $kit: FAIL $message"
        return 1
    }
    foreach cell $ready {
        if {[catch {nets [file join $scratch $cell.ext]} nets]} {
            puts "$cell $kit: FAIL $nets"
            set status 1
            continue
        }
        set line [check_cell $cell [dict get $ports $cell] $nets]
        puts "$cell $kit: $line"
        if {![string match PASS* $line]} {
            set status 1
        }
    }
    return $status
}

exit [bare::main $argv]
