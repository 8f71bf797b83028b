namespace eval met_guard {}

# Rows of one list, as a dict of key to {line reason}
proc met_guard::read_rows {path} {
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: not a readable file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: not a key and a reason: $line"
        }
        if {![regexp {^[A-Za-z0-9_:*/.-]+$} $key]} {
            error "$path:$number: key '$key' has characters other than letters, digits and _ : * / . -"
        }
        lassign [fields $key] name check item
        if {$name eq "" || $check eq "" || ([string first : $key] != [string last : $key] && $item eq "")} {
            error "$path:$number: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        if {[string first * $check] >= 0} {
            error "$path:$number: key '$key' has * in its check, where it stands for nothing"
        }
        if {[dict exists $rows $key]} {
            error "$path:$number: key '$key' is also on line [lindex [dict get $rows $key] 0]"
        }
        dict set rows $key [list $number $reason]
    }
    return $rows
}

# NAME, CHECK and ITEM of a key; the item may itself hold colons
proc met_guard::fields {key} {
    set name [lindex [split $key :] 0]
    set rest [string range $key [string length $name]+1 end]
    set check [lindex [split $rest :] 0]
    set item [string range $rest [string length $check]+1 end]
    return [list $name $check $item]
}

# A key without an item stands for every item of its check, as in signoff.
proc met_guard::covers {pending met} {
    if {$pending eq $met || [string match $pending $met]} {
        return 1
    }
    lassign [fields $pending] name check item
    lassign [fields $met] met_name met_check met_item
    if {![string match $name $met_name] || $check ne $met_check} {
        return 0
    }
    return [expr {$item eq "" || $met_item eq "" || [string match $item $met_item]}]
}

# Every pair of a pending row and a met row that it covers
proc met_guard::conflicts {pending met} {
    set found {}
    dict for {key row} $pending {
        dict for {met_key met_row} $met {
            if {[covers $key $met_key]} {
                lappend found [list $key [lindex $row 0] $met_key [lindex $met_row 0]]
            }
        }
    }
    return $found
}

proc met_guard::run {pending_path met_path} {
    set pending [read_rows $pending_path]
    set met [read_rows $met_path]
    if {[dict size $met] == 0} {
        error "$met_path has no rows. The met list only grows, so an empty one was lost."
    }

    set found [conflicts $pending $met]
    if {[llength $found]} {
        set lines {}
        foreach pair $found {
            lassign $pair key line met_key met_line
            lappend lines "$pending_path:$line: $key is met ($met_path:$met_line: $met_key)"
        }
        error [join $lines \n]
    }
    return "met guard: [dict size $pending] pending rows, [dict size $met] met rows, none met again"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh check/met_guard.tcl PENDING MET"
        exit 2
    }
    if {[catch {met_guard::run {*}$argv} message]} {
        puts stderr $message
        puts stderr "met guard: FAIL"
        exit 1
    }
    puts $message
}
