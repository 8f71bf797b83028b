set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study spice.tcl]
source [file join $root netlist cells.tcl]

namespace eval balance {
    variable span_ps 150.0       ;# bisection bracket either side of zero injected skew; two stages add tens of ps
    variable steps 11            ;# 300 ps / 2^11 = 0.15 ps
    # The copies share one transient, so a copy's time steps follow the others' skews, and
    # within about 0.05 ps of its balance point its decision can change from run to run.
    # The bounds are therefore checked this far outside the bracket.
    variable guard_ps 0.3
    variable stop 5e-9           ;# s, transient length
    variable chunk 10            ;# copies a process
}

# TESTBENCH
# Every copy is the end of a chain: launch ramps, two stages and the arbiter, as in the
# arbiter bench. Each copy has its own injected skew, so one transient bisects all of them.
proc balance::deck {copies header cells} {
    set lines [list "* arbiter balance points, $copies copies" $header $cells]
    lappend lines ".param start=200p ramp=100p" "Vdd vdd 0 {vdd}"
    lappend lines "Vt launch_t 0 pwl(0 0 {start} 0 {start+ramp} {vdd})"
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend lines ".param skew$copy=0"
        lappend lines "Vb$copy launch_b$copy 0 pwl(0 0 {start+skew$copy} 0 {start+skew$copy+ramp} {vdd})"
        lappend lines "Xnext$copy launch_t launch_b$copy 0 p_t$copy p_b$copy vdd 0 topsal_stage"
        lappend lines "Xlast$copy p_t$copy p_b$copy 0 in_t$copy in_b$copy vdd 0 topsal_stage"
        lappend lines "Xarbiter$copy in_t$copy in_b$copy r$copy rb$copy vdd 0 topsal_arbiter"
        lappend lines "Cr$copy r$copy 0 5f" "Crb$copy rb$copy 0 5f"
    }
    return [join $lines \n]
}

# A copy decides for in_t when r ends above rb. Each step moves the bound on the side that
# decided the same way as the middle. The copies are then run just outside both bounds, where
# each must decide as its bound says, and the skew at the arbiter's inputs is measured there.
proc balance::control {copies vdd} {
    variable span_ps
    variable steps
    variable stop
    variable guard_ps
    set span [expr {$span_ps * 1e-12}]
    set half [expr {$vdd / 2.0}]
    set lines [list .control "set num_threads=1"]
    lappend lines "let low = vector($copies)*0 - $span" "let high = vector($copies)*0 + $span" \
        "let middle = vector($copies)*0"
    lappend lines "repeat $steps" "tran 1p $stop"
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend lines "let decision = v(r$copy)\[length(v(r$copy))-1\] - v(rb$copy)\[length(v(rb$copy))-1\]"
        lappend lines "if decision > 0" "let const.high\[$copy\] = const.middle\[$copy\]" \
            "else" "let const.low\[$copy\] = const.middle\[$copy\]" "end"
    }
    lappend lines "let const.middle = (const.low + const.high)/2"
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend lines "let skew = const.middle\[$copy\]" "alterparam skew$copy = \$&skew"
    }
    lappend lines "reset" "end"
    set guard [expr {$guard_ps * 1e-12}]
    foreach bound {high low} sign {1 -1} {
        for {set copy 0} {$copy < $copies} {incr copy} {
            lappend lines "let skew = const.${bound}\[$copy\] + [expr {$sign * $guard}]" "alterparam skew$copy = \$&skew"
        }
        lappend lines "reset" "tran 1p $stop"
        for {set copy 0} {$copy < $copies} {incr copy} {
            lappend lines "meas tran ${bound}_t$copy when v(in_t$copy)=$half rise=1"
            lappend lines "meas tran ${bound}_b$copy when v(in_b$copy)=$half rise=1"
            lappend lines "let decision = v(r$copy)\[length(v(r$copy))-1\] - v(rb$copy)\[length(v(rb$copy))-1\]"
            lappend lines "echo ${bound}_decision$copy = \$&decision"
        }
    }
    lappend lines quit .endc .end
    return [join $lines \n]
}

# BALANCE POINTS
# The balance point of a copy is the skew at its arbiter's inputs (in_b later than in_t is
# positive) halfway between the two bounds. values holds what one chunk printed.
proc balance::points {values copies} {
    set points {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        set skews {}
        foreach bound {high low} sense {1 -1} {
            foreach name [list ${bound}_t$copy ${bound}_b$copy ${bound}_decision$copy] {
                if {![dict exists $values $name]} {
                    error "copy $copy printed no $name"
                }
            }
            set decision [dict get $values ${bound}_decision$copy]
            if {$decision * $sense <= 0} {
                set side [expr {$sense > 0 ? "in_t" : "in_b"}]
                error "copy $copy did not decide for $side at its $bound bound (r - rb = $decision V)"
            }
            lappend skews [expr {([dict get $values ${bound}_b$copy] - [dict get $values ${bound}_t$copy]) * 1e12}]
        }
        lassign $skews high low
        if {$high <= $low} {
            error "copy $copy: the skew at the inputs is [format %.4g $high] ps at the upper bound and [format %.4g $low] ps at the lower"
        }
        lappend points [expr {($high + $low) / 2.0}]
    }
    return $points
}

# STATISTICS
proc balance::mean {values} {
    if {[llength $values] < 1} {
        error "no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc balance::sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs two values or more, not [llength $values]"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# NETLISTS
# The extracted cells come from signoff extract, copied at once, since its output folder is
# shared by every configuration.
proc balance::extracted {kit folder {cells {topsal_stage topsal_arbiter}}} {
    set config [file join $::root signoff topsal_$kit.toml]
    set here [pwd]
    cd $::root
    set status [catch {exec signoff extract $config {*}$cells 2>@1} output]
    cd $here
    if {$status} {
        error "signoff extract failed: [lindex [split [string trim $output] \n] end]"
    }
    set text ""
    foreach cell $cells {
        set path [file join $::root build extracted $cell.spice]
        if {![file readable $path]} {
            error "signoff extract wrote no $path"
        }
        set channel [open $path]
        append text [read $channel] \n
        close $channel
    }
    file mkdir $folder
    set channel [open [file join $folder cells.spice] w]
    puts $channel $text
    close $channel
    return $text
}

proc balance::schematic {kit sizes_path} {
    set sizes [netlist::load_sizes $kit $sizes_path]
    return [join [list [netlist::stage $kit $sizes] [netlist::arbiter $kit $sizes]] \n]
}

# A trial arbiter's schematic behind the extracted stage, for sizing
proc balance::trial {kit sizes_path folder} {
    set sizes [netlist::load_sizes $kit $sizes_path]
    return [join [list [extracted $kit $folder topsal_stage] [netlist::arbiter $kit $sizes]] \n]
}

# SIMULATION
# Chunks run as separate ngspice processes, jobs at a time, each with its own seed.
proc balance::simulate {kit process temp vdd samples seed cells folder jobs} {
    variable chunk
    set chunks {}
    for {set first 0} {$first < $samples} {incr first $chunk} {
        lappend chunks [list $first [expr {min($chunk, $samples - $first)}]]
    }
    set decks {}
    for {set index 0} {$index < [llength $chunks]} {incr index} {
        set copies [lindex $chunks $index 1]
        set header [spice::header $kit $process [expr {$seed * 1000 + $index}] $temp $vdd]
        lappend decks [list [file join $folder part$index] "[deck $copies $header $cells]\n[control $copies $vdd]\n"]
    }
    set all {}
    foreach output [spice::run_parallel $kit balance $jobs $decks] chunk $chunks {
        lappend all {*}[points [spice::values $output] [lindex $chunk 1]]
    }
    return $all
}

proc balance::main {arguments} {
    set options [dict create --kit "" --process ss --temp 100 --vdd "" --samples 50 --seed 1 \
        --netlist extracted --sizes "" --jobs 1 --folder ""]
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
    set kit ${--kit}
    if {$kit eq ""} {
        error "--kit is required"
    }
    kits::get $kit
    set vdd [expr {${--vdd} eq "" ? 0.9 * [kits::value $kit vdd] : ${--vdd}}]
    foreach value [list ${--temp} $vdd ${--samples} ${--seed} ${--jobs}] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    foreach name {--samples --jobs} {
        if {![string is integer -strict [dict get $options $name]] || [dict get $options $name] < 1} {
            error "$name needs a whole number of 1 or more"
        }
    }
    if {${--samples} < 2} {
        error "--samples needs 2 or more for a sigma"
    }
    if {${--netlist} ni {extracted schematic trial}} {
        error "--netlist is extracted, schematic or trial, not '${--netlist}'"
    }
    set folder [expr {${--folder} eq "" ? [file join $::root build study balance $kit] : ${--folder}}]
    file delete -force $folder
    file mkdir $folder
    switch -- ${--netlist} {
        extracted {set cells [extracted $kit $folder]}
        schematic {set cells [schematic $kit ${--sizes}]}
        trial {set cells [trial $kit ${--sizes} $folder]}
    }
    set points [simulate $kit ${--process} ${--temp} $vdd ${--samples} ${--seed} $cells $folder ${--jobs}]
    puts "kit = $kit"
    puts "netlist = ${--netlist}"
    puts "process = ${--process}"
    puts [format "temp_c = %g" ${--temp}]
    puts [format "vdd_v = %.4g" $vdd]
    puts "samples = [llength $points]"
    puts "seed = ${--seed}"
    puts [format "balance_mean_ps = %.4f" [mean $points]]
    puts [format "balance_sigma_ps = %.4f" [sigma $points]]
    puts [format "balance_least_ps = %.4f" [tcl::mathfunc::min {*}$points]]
    puts [format "balance_greatest_ps = %.4f" [tcl::mathfunc::max {*}$points]]
    set channel [open [file join $folder points.txt] w]
    puts $channel [join [lmap point $points {format %.4f $point}] \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {balance::main $argv} message]} {
        puts stderr "study/balance.tcl: $message"
        exit 1
    }
}
