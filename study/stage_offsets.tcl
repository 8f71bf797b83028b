set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval stage_offsets {
    variable stages 32
    variable figures {s_rise skew_straight_rise_ps s_fall skew_straight_fall_ps c_rise skew_crossed_rise_ps c_fall skew_crossed_fall_ps}
}

# SKEWS FROM THE STAGE BENCH
# signoff sim prints a line a row and corner, "row NAME, met: VALUE ps (...) at CORNER". Its line of
# figures is cut short once the bench prints many, so the skews are read from the rows.
proc stage_offsets::skews {text corner} {
    variable figures
    set skews {}
    dict for {key name} $figures {
        set row stage_[string range $name 0 end-3]
        set lines [lsearch -all -inline -glob [split $text \n] "row $row,*at $corner"]
        if {[llength $lines] != 1} {
            error "signoff sim printed [llength $lines] lines for row $row at $corner, expected one"
        }
        if {![regexp "^row $row, \\w+: (\\S+) ps \\(" [lindex $lines 0] -> value]} {
            error "stage at $corner: '[lindex $lines 0]' does not parse"
        }
        if {![string is double -strict $value]} {
            error "stage at $corner: $row is '$value', not a number"
        }
        dict set skews $key $value
    }
    return $skews
}

# OFFSETS FILE
# Every stage of the chain takes the bench's skews. The arbiters are left at zero.
proc stage_offsets::text {skews source} {
    variable stages
    set lines [list "# written by $source"]
    lappend lines "# out_t delay less out_b delay of the one stage, ps, given to all $stages stages"
    dict for {key value} $skews {
        lappend lines "$key [join [lrepeat $stages $value]]"
    }
    lappend lines "arbiter 0 0 0 0" "final 0"
    return [join $lines \n]\n
}

proc stage_offsets::main {arguments} {
    set options [dict create --kit "" --corner tt --folder [file join $::root study extracted_offsets]]
    if {[llength $arguments] % 2} {
        error "options come in pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    if {${--kit} eq ""} {
        error "--kit is required"
    }
    set config signoff/topsal_${--kit}.toml
    set command [list signoff sim $config stage --corner ${--corner}]

    set here [pwd]
    cd $::root
    set status [catch {exec {*}$command 2>@1} output]
    set commit [expr {[catch {exec git rev-parse --short HEAD} hash] ? "unknown" : $hash}]
    cd $here
    if {$status} {
        error "[join $command] failed: [lindex [split [string trim $output] \n] end]"
    }
    if {![string match "*Extracted netlists*" $output]} {
        error "[join $command] did not say it simulated the extracted netlists"
    }

    set skews [skews $output ${--corner}]
    set source "tclsh study/stage_offsets.tcl --kit ${--kit} --corner ${--corner}, from\
        '[join $command]' at commit $commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    file mkdir ${--folder}
    set path [file join ${--folder} ${--kit}_${--corner}.txt]
    set channel [open $path w]
    puts -nonewline $channel [text $skews $source]
    close $channel
    puts "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stage_offsets::main $argv} message]} {
        puts stderr "study/stage_offsets.tcl: $message"
        exit 1
    }
}
