set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study balance.tcl]

namespace eval arbiter_mc {
    variable span_ps 10.0        ;# bracket either side of the skew that levels the arbiter's inputs
    variable steps 7             ;# 20 ps / 2^7 = 0.16 ps
    variable stop 2e-9           ;# s, transient length
    variable max_step 2e-12      ;# s
    variable chunk 10            ;# copies a process
    # Chunk seeds lie apart from the stage Monte Carlo's, so that no copy shares its draws
    # with a stage copy of the same seed. balance.tcl with the seed plus this offset draws
    # the same copies.
    variable seed_offset 500
    variable columns {copy ref cond}
}

# CONTROL
# For each condition in turn: one transient with no launch skew gives the skew at every
# copy's inputs, the bracket is centred on the launch skew that cancels it, and the copies
# are bisected together. Every bisection transient measures the skew at the arbiter's
# inputs, and each bound keeps the skew of the transient that set it, so the balance point
# is read at the inputs and not through the two stages' gain.
proc arbiter_mc::control {copies conditions} {
    variable span_ps
    variable steps
    variable stop
    variable max_step
    set span [expr {$span_ps * 1e-12}]
    set lines [list .control "set num_threads=1"]
    # made before the first transient, so they live in the constants plot
    foreach name {centre low high middle low_skew high_skew lows highs} {
        lappend lines "let $name = vector($copies)*0"
    }
    set index 0
    foreach condition $conditions {
        lassign $condition temp vdd
        set half [expr {$vdd / 2.0}]
        set prepare [list "alterparam vdd=$vdd"]
        set run [list reset "option temp=$temp" "tran $max_step $stop"]
        for {set copy 0} {$copy < $copies} {incr copy} {
            lappend prepare "alterparam skew$copy = 0"
        }
        lappend lines {*}$prepare {*}$run
        for {set copy 0} {$copy < $copies} {incr copy} {
            lappend lines "meas tran c${index}_zero_t$copy when v(in_t$copy)=$half rise=1" \
                "meas tran c${index}_zero_b$copy when v(in_b$copy)=$half rise=1" \
                "let const.centre\[$copy\] = c${index}_zero_t$copy - c${index}_zero_b$copy"
        }
        lappend lines "let const.low = const.centre - $span" "let const.high = const.centre + $span" \
            "let const.middle = const.centre"
        foreach name {low_skew high_skew lows highs} {
            lappend lines "let const.$name = const.$name*0"
        }
        # the steps are written out, since a measure prints its name and every name must be new
        for {set step 0} {$step < $steps} {incr step} {
            for {set copy 0} {$copy < $copies} {incr copy} {
                lappend lines "let skew = const.middle\[$copy\]" "alterparam skew$copy = \$&skew"
            }
            lappend lines {*}$run
            for {set copy 0} {$copy < $copies} {incr copy} {
                set name c${index}_s${step}
                lappend lines "meas tran ${name}_t$copy when v(in_t$copy)=$half rise=1" \
                    "meas tran ${name}_b$copy when v(in_b$copy)=$half rise=1" \
                    "let decision = v(r$copy)\[length(v(r$copy))-1\] - v(rb$copy)\[length(v(rb$copy))-1\]" \
                    "if decision > 0" \
                    "let const.high\[$copy\] = const.middle\[$copy\]" \
                    "let const.high_skew\[$copy\] = ${name}_b$copy - ${name}_t$copy" \
                    "let const.highs\[$copy\] = const.highs\[$copy\] + 1" \
                    else \
                    "let const.low\[$copy\] = const.middle\[$copy\]" \
                    "let const.low_skew\[$copy\] = ${name}_b$copy - ${name}_t$copy" \
                    "let const.lows\[$copy\] = const.lows\[$copy\] + 1" \
                    end
            }
            lappend lines "let const.middle = (const.low + const.high)/2"
        }
        for {set copy 0} {$copy < $copies} {incr copy} {
            foreach name {high_skew low_skew highs lows} {
                lappend lines "let value = const.$name\[$copy\]" "echo c${index}_${name}$copy = \$&value"
            }
        }
        incr index
    }
    lappend lines quit .endc .end
    return [join $lines \n]
}

# BALANCE POINTS
# A copy's balance point at one condition is the mean of the input skews at which it last
# decided each way. A copy that never decided one way has its balance point outside the
# bracket, and bounds in the wrong order mean that the decision was not monotonic.
proc arbiter_mc::points {values copies index} {
    set points {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        foreach name {high_skew low_skew highs lows} {
            set key c${index}_${name}$copy
            if {![dict exists $values $key]} {
                error "copy $copy printed no $key"
            }
            set $name [dict get $values $key]
        }
        if {$highs < 1 || $lows < 1} {
            set side [expr {$highs < 1 ? "in_t" : "in_b"}]
            error "copy $copy at condition $index never decided for $side, so its balance point lies outside the bracket"
        }
        set high [expr {$high_skew * 1e12}]
        set low [expr {$low_skew * 1e12}]
        if {$high <= $low} {
            error "copy $copy at condition $index: the input skew is [format %.4g $high] ps at the upper bound and [format %.4g $low] ps at the lower"
        }
        lappend points [expr {($high + $low) / 2.0}]
    }
    return $points
}

# TRIP POINTS
# The stand-in for the bisection: both inputs of every copy sit on one swept source, and one dc
# sweep at each condition gives the input voltage at which each half's drive output crosses half
# the supply. The half with the lower trip point fires first on a rising edge, so a copy's
# balance point is its top trip point less its bottom one over the slope of the last stage's
# edge at the arbiter's input. The latch's own offset is left out.
proc arbiter_mc::trip_deck {copies header cells} {
    set lines [list "* arbiter trip points, $copies copies" $header $cells "Vdd vdd 0 {vdd}" "Vsweep sweep 0 0"]
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend lines "Xarbiter$copy sweep sweep r$copy rb$copy vdd 0 topsal_arbiter"
    }
    return [join $lines \n]
}

proc arbiter_mc::trip_control {copies conditions} {
    set lines [list .control "set num_threads=1"]
    set index 0
    foreach condition $conditions {
        lassign $condition temp vdd
        set half [expr {$vdd / 2.0}]
        # The trip points lie near half the supply, and a sweep through the latch's flip is slow.
        lappend lines "alterparam vdd=$vdd" reset "option temp=$temp" \
            "dc vsweep [format %.4g [expr {0.3 * $vdd}]] [format %.4g [expr {0.7 * $vdd}]] 1m"
        for {set copy 0} {$copy < $copies} {incr copy} {
            foreach side {t b} {
                lappend lines "meas dc c${index}_trip_${side}$copy when v(xarbiter$copy.driven_$side)=$half rise=1"
            }
        }
        incr index
    }
    lappend lines quit .endc .end
    return [join $lines \n]
}

# Top trip point less bottom, in V, of every copy at one condition
proc arbiter_mc::trip_points {values copies index} {
    set points {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        foreach side {t b} {
            set key c${index}_trip_$side$copy
            if {![dict exists $values $key]} {
                error "copy $copy printed no $key"
            }
            set $side [dict get $values $key]
        }
        lappend points [expr {$t - $b}]
    }
    return $points
}

# Slope of the last stage's rising edge at the arbiter's input, in V/ps, at each condition:
# one chain end without mismatch, from 40 to 60 % of the supply
proc arbiter_mc::slopes {kit process conditions cells folder} {
    lassign [lindex $conditions 0] temp vdd
    set lines [list [balance::deck 1 [spice::header $kit $process 1 $temp $vdd 0] $cells] .control "set num_threads=1"]
    set index 0
    foreach condition $conditions {
        lassign $condition temp vdd
        lappend lines "alterparam vdd=$vdd" reset "option temp=$temp" "tran 0.5p 2n"
        foreach level {0.4 0.6} {
            lappend lines "meas tran c${index}_at_[string map {. {}} $level] when v(in_t0)=[expr {$level * $vdd}] rise=1"
        }
        incr index
    }
    lappend lines quit .endc .end
    set values [spice::values [spice::run $kit [file join $folder slope] slope [join $lines \n]]]
    set slopes {}
    set index 0
    foreach condition $conditions {
        foreach name {at_04 at_06} {
            if {![dict exists $values c${index}_$name]} {
                error "the slope run printed no c${index}_$name"
            }
        }
        set time [expr {([dict get $values c${index}_at_06] - [dict get $values c${index}_at_04]) * 1e12}]
        if {$time <= 0} {
            error "the slope run's edge at condition $index does not rise"
        }
        lappend slopes [expr {0.2 * [lindex $condition 1] / $time}]
        incr index
    }
    return $slopes
}

# BUFFER DELAYS
# A second stand-in, from one transient a condition of the bisection's own deck at no launch
# skew: each half's delay from its input to its drive output at half the supply. A copy whose
# top buffer is the slower needs in_t that much earlier, so its balance point is the top delay
# less the bottom one. The latch's own offset is left out here as well.
proc arbiter_mc::buffer_control {copies conditions} {
    variable stop
    variable max_step
    set lines [list .control "set num_threads=1"]
    set index 0
    foreach condition $conditions {
        lassign $condition temp vdd
        set half [expr {$vdd / 2.0}]
        lappend lines "alterparam vdd=$vdd"
        for {set copy 0} {$copy < $copies} {incr copy} {
            lappend lines "alterparam skew$copy = 0"
        }
        lappend lines reset "option temp=$temp" "tran $max_step $stop"
        for {set copy 0} {$copy < $copies} {incr copy} {
            foreach side {t b} {
                lappend lines "meas tran c${index}_in_$side$copy when v(in_$side$copy)=$half rise=1" \
                    "meas tran c${index}_driven_$side$copy when v(xarbiter$copy.driven_$side)=$half rise=1"
            }
        }
        incr index
    }
    lappend lines quit .endc .end
    return [join $lines \n]
}

proc arbiter_mc::buffer_points {values copies index} {
    set points {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        foreach name {in_t driven_t in_b driven_b} {
            set key c${index}_$name$copy
            if {![dict exists $values $key]} {
                error "copy $copy printed no $key"
            }
            set $name [dict get $values $key]
        }
        lappend points [expr {(($driven_t - $in_t) - ($driven_b - $in_b)) * 1e12}]
    }
    return $points
}

# SIMULATION
# Each chunk is one ngspice process that keeps its mismatch over every condition. The chunks
# run jobs at a time.
proc arbiter_mc::simulate {kit process copies_count seed conditions cells folder jobs {method balance}} {
    variable chunk
    variable seed_offset
    if {$copies_count < 2} {
        error "the arbiter Monte Carlo needs at least 2 copies, not $copies_count"
    }
    if {$method ni {balance trip buffer}} {
        error "method '$method' is not balance, trip or buffer"
    }
    if {$method eq "trip"} {
        set slopes [slopes $kit $process $conditions $cells $folder]
    }
    set chunks {}
    for {set first 0} {$first < $copies_count} {incr first $chunk} {
        lappend chunks [list $first [expr {min($chunk, $copies_count - $first)}]]
    }
    lassign [lindex $conditions 0] temp vdd
    set decks {}
    for {set index 0} {$index < [llength $chunks]} {incr index} {
        set copies [lindex $chunks $index 1]
        set header [spice::header $kit $process [expr {($seed + $seed_offset) * 1000 + $index}] $temp $vdd]
        switch -- $method {
            balance {set text "[balance::deck $copies $header $cells]\n[control $copies $conditions]\n"}
            buffer {set text "[balance::deck $copies $header $cells]\n[buffer_control $copies $conditions]\n"}
            trip {set text "[trip_deck $copies $header $cells]\n[trip_control $copies $conditions]\n"}
        }
        lappend decks [list [file join $folder part$index] $text]
    }
    set results {}
    foreach output [spice::run_parallel $kit arbiter_mc $jobs $decks] chunk $chunks {
        set copies [lindex $chunk 1]
        set values [spice::values $output]
        set columns {}
        for {set condition 0} {$condition < [llength $conditions]} {incr condition} {
            switch -- $method {
                balance {lappend columns [points $values $copies $condition]}
                buffer {lappend columns [buffer_points $values $copies $condition]}
                trip {
                    set slope [lindex $slopes $condition]
                    lappend columns [lmap volts [trip_points $values $copies $condition] {expr {$volts / $slope}}]
                }
            }
        }
        lappend results $columns
    }

    # one row a copy: its balance point at every condition
    set rows {}
    set copy 0
    foreach columns $results {
        for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
            lappend rows [list $copy {*}[lmap column $columns {lindex $column $row}]]
            incr copy
        }
    }
    return $rows
}

# TABLES
# One table for each condition after the reference, in the stage table's form
proc arbiter_mc::write {path kit process seed reference condition rows column hashes} {
    variable columns
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel "# written by study/arbiter_mc.tcl: balance points (skew at the arbiter's inputs, in_b later than in_t) in ps"
    puts $channel "# kit $kit"
    puts $channel "# corner $process"
    puts $channel "# seed $seed"
    puts $channel "# reference $reference"
    puts $channel "# condition $condition"
    dict for {key value} $hashes {
        puts $channel "# $key $value"
    }
    puts $channel [join $columns ,]
    foreach row $rows {
        puts $channel [format "%d,%.4f,%.4f" [lindex $row 0] [lindex $row 1] [lindex $row $column]]
    }
    close $channel
    file rename -force $path.new $path
}

# The cells of a run: the stage and arbiter schematics from a sizes file, or a netlist file
# that holds both subcircuits, such as the extracted cells
proc arbiter_mc::cells {kit sizes_path netlist} {
    if {$netlist eq ""} {
        set sizes [netlist::load_sizes $kit $sizes_path]
        return [list [netlist::stage $kit $sizes] [netlist::arbiter $kit $sizes]]
    }
    if {![file readable $netlist]} {
        error "netlist $netlist: no such file"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    lmap cell {topsal_stage topsal_arbiter} {
        if {[catch {spice::subcircuit $text $cell} part]} {
            error "netlist $netlist: no $cell subcircuit"
        }
        set part
    }
}

proc arbiter_mc::main {arguments} {
    set options [dict create --kit "" --corner tt --copies 32 --seed 101 --reference "" --conditions "" \
        --sizes "" --netlist "" --out "" --folder "" --jobs 1 --method balance]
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
    set kit ${--kit}
    kits::get $kit
    set reference [expr {${--reference} eq "" ? [list 25 [kits::value $kit vdd]] : ${--reference}}]
    set conditions ${--conditions}
    if {[llength $reference] != 2} {
        error "--reference takes a temperature and a supply"
    }
    if {[llength $conditions] < 1 || [llength $conditions] % 2} {
        error "--conditions takes pairs of a temperature and a supply, at least one"
    }
    foreach value [concat $reference $conditions] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    foreach name {--copies --seed --jobs} {
        if {![string is integer -strict [dict get $options $name]] || [dict get $options $name] < 1} {
            error "$name needs a whole number of 1 or more"
        }
    }
    if {${--out} eq "" || ${--folder} eq ""} {
        error "--out and --folder are required"
    }
    set pairs [list $reference]
    foreach {temp vdd} $conditions {
        lappend pairs [list $temp $vdd]
    }
    lassign [cells $kit ${--sizes} ${--netlist}] stage arbiter
    set hashes [dict create netlist_hash [spice::hash "$stage\n$arbiter"] stage_hash [spice::hash $stage]]
    file mkdir ${--folder}
    set rows [simulate $kit ${--corner} ${--copies} ${--seed} $pairs "$stage\n$arbiter" ${--folder} ${--jobs} ${--method}]
    dict set hashes method ${--method}
    set written {}
    for {set column 2} {$column <= [llength $pairs]} {incr column} {
        set path [format ${--out} [expr {$column - 1}]]
        if {$path in $written} {
            error "--out '${--out}' names one file for several conditions; give it a %d"
        }
        write $path $kit ${--corner} ${--seed} $reference [lindex $pairs $column-1] $rows $column $hashes
        lappend written $path
    }
    puts [join $written \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {arbiter_mc::main $argv} message]} {
        puts stderr "study/arbiter_mc.tcl: $message"
        exit 1
    }
}
