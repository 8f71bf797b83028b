namespace eval mag {
    variable parsed {}  ;# .mag path to its parsed dictionary
}

# Returns a dictionary: tech, magscale {n d}, layers (type to rects), uses ({cell transform box}
# each) and properties (key to value). Every line must be one that Magic writes in a cell.
proc mag::parse {path} {
    variable parsed
    if {[dict exists $parsed $path]} {
        return [dict get $parsed $path]
    }
    if {![file readable $path]} {
        error "no readable layout $path"
    }
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    set number 0
    set section ""
    set ended 0
    set use ""
    set layers {}
    set mag [dict create tech "" magscale {1 1} uses {} properties {}]
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} {
            error "$path line $number: text after << end >>"
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$number == 1} {
            if {$line ne "magic"} {
                error "$path line 1: not a Magic layout"
            }
            continue
        }
        set bad 0
        switch -- $key {
            tech {
                if {[llength $words] != 2} { set bad 1 } else { dict set mag tech [lindex $words 1] }
            }
            magscale {
                if {[llength $words] != 3 || ![integers [lrange $words 1 2]]} {
                    set bad 1
                } else {
                    dict set mag magscale [lrange $words 1 2]
                }
            }
            timestamp {
                if {[llength $words] != 2 || ![integers [lrange $words 1 1]]} { set bad 1 }
            }
            << {
                if {[llength $words] != 3 || [lindex $words 2] ne ">>"} {
                    set bad 1
                } else {
                    set section [lindex $words 1]
                    if {$section eq "end"} { set ended 1 }
                }
            }
            rect {
                if {[llength $words] != 5 || ![integers [lrange $words 1 4]] || $section eq ""
                        || $section in {labels properties}} {
                    set bad 1
                } else {
                    lassign [lrange $words 1 4] x1 y1 x2 y2
                    if {$x1 >= $x2 || $y1 >= $y2} {
                        set bad 1
                    } elseif {$section ne "checkpaint"} {
                        dict lappend layers $section [list $x1 $y1 $x2 $y2]
                    }
                }
            }
            use {
                if {[llength $words] < 2 || [llength $words] > 3} {
                    set bad 1
                } else {
                    finish_use mag $use $path $number
                    set use [dict create cell [lindex $words 1] transform "" box ""]
                }
            }
            transform {
                if {$use eq "" || [llength $words] != 7 || ![integers [lrange $words 1 6]]} {
                    set bad 1
                } else {
                    dict set use transform [lrange $words 1 6]
                }
            }
            box {
                if {$use eq "" || [llength $words] != 5 || ![integers [lrange $words 1 4]]} {
                    set bad 1
                } else {
                    dict set use box [lrange $words 1 4]
                }
            }
            array {
                error "$path line $number: arrayed uses are not read by this check"
            }
            rlabel - flabel - port {
                if {$section ne "labels"} { set bad 1 }
            }
            string {
                if {$section ne "properties" || [llength $words] < 3} {
                    set bad 1
                } else {
                    dict set mag properties [lindex $words 1] [lrange $words 2 end]
                }
            }
            default {
                set bad 1
            }
        }
        if {$bad} {
            error "$path line $number: unparsed line '$line'"
        }
    }
    finish_use mag $use $path $number
    dict set mag layers $layers
    if {!$ended} {
        error "$path: no << end >>, the file is cut short"
    }
    if {[dict get $mag tech] eq ""} {
        error "$path: no tech line"
    }
    dict set parsed $path $mag
    return $mag
}

proc mag::integers {values} {
    foreach value $values {
        if {![string is integer -strict $value]} {
            return 0
        }
    }
    return 1
}

proc mag::finish_use {magName use path number} {
    upvar 1 $magName mag
    if {$use eq ""} return
    if {[dict get $use transform] eq "" || [dict get $use box] eq ""} {
        error "$path line $number: use of [dict get $use cell] without its transform or box"
    }
    dict lappend mag uses [list [dict get $use cell] [dict get $use transform] [dict get $use box]]
}

# A scratch folder of its own for one run, under TMPDIR
proc mag::scratch {name} {
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $tmp ${name}_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs body in Magic for each cell of FOLDER, with $cell and $scratch set. The body must
# write the file that output names (%s is the cell), and each cell must reach its end.
proc mag::batch {kit folder cells scratch body output} {
    set magicrc [kits::value $kit magicrc]
    if {![file readable $magicrc]} {
        error "no Magic start-up file $magicrc"
    }
    set script [file join $scratch batch.tcl]
    set channel [open $script w]
    puts $channel [list set scratch $scratch]
    puts $channel [list set cells $cells]
    puts $channel "foreach cell \$cells {\n$body\n    puts \"done \$cell\"\n}\nquit -noprompt"
    close $channel
    set here [pwd]
    cd $folder
    catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} log
    cd $here
    foreach cell $cells {
        if {![string match "*done $cell*" $log] || ![file exists [file join $scratch [format $output $cell]]]} {
            error "Magic failed on $cell: [string range $log end-400 end]"
        }
    }
}
