set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study spice.tcl]
source [file join $root netlist cells.tcl]

namespace eval margin {
    variable columns {a_t a_b r rb select xstage8.s_t d_t d_b e_t e_b}
    variable races {10 1 0.1 0.03}          ;# ps, from the balance point
    variable budget_race 0.03               ;# ps
    variable bracket 20.0                   ;# ps either side of zero skew
    variable bisection_steps 12
    variable count_limit 40                 ;# largest inverter count tried
    variable settle_fraction 0.8            ;# outputs must settle before this part of the transient
    variable race_stop 4e-9                 ;# s, first length of a race transient
    variable lengthenings 2                 ;# times a race transient may be doubled
    variable settings {
        coarse {tmax 1p options {reltol=1e-5}}
        fine   {tmax 0.2p options {reltol=1e-6}}
        half   {tmax 0.1p options {reltol=1e-6}}
    }
}

proc margin::corners {kit} {
    set low [format %.4g [expr {0.9 * [kits::value $kit vdd]}]]
    return [list slow [list ss 100 $low] cold [list ss -40 $low]]
}

# CIRCUIT
# Two stages shape the launch ramps into stage outputs. Stage 6 drives the arbiter and stage 7.
# The arbiter's r drives the select path into stage 8's c, and stage 7 drives stage 8 through
# the matched delay. Every delay inverter but the last also drives a stage input.
proc margin::deck {kit sizes header inverters} {
    if {![string is integer -strict $inverters] || $inverters < 2 || $inverters % 2} {
        error "the matched delay needs an even count of 2 or more inverters, not '$inverters'"
    }
    set lines [list "* feed-forward margin, $inverters delay inverters a path" $header]
    lappend lines [netlist::stage $kit $sizes] [netlist::arbiter $kit $sizes] [netlist::select_path $kit $sizes]
    lappend lines ".param skew=0 bit=0 start=100p ramp=100p fall=10n"
    lappend lines "vsupply vdd 0 {vdd}" "vground vss 0 0" "vbit bit 0 {bit*vdd}"
    lappend lines "vlaunch_t launch_t 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)"
    lappend lines "vlaunch_b launch_b 0 pwl(0 0 {start+skew} 0 {start+skew+ramp} {vdd} {fall+skew} {vdd} {fall+skew+ramp} 0)"
    lappend lines "xstage5 launch_t launch_b vss p_t p_b vdd vss topsal_stage"
    lappend lines "xstage6 p_t p_b vss a_t a_b vdd vss topsal_stage"
    lappend lines "xarbiter a_t a_b r rb vdd vss topsal_arbiter"
    lappend lines "xselect r bit select vdd vss select_path"
    lappend lines "xstage7 a_t a_b vss d_t d_b vdd vss topsal_stage"
    set previous d
    for {set index 1} {$index <= $inverters} {incr index} {
        set node [expr {$index == $inverters ? "e" : "n$index"}]
        foreach half {t b} {
            lappend lines {*}[netlist::inverter $kit $sizes stage delay${index}_$half out_n out_p \
                ${previous}_$half ${node}_$half]
        }
        if {$index < $inverters} {
            lappend lines "xload$index ${node}_t ${node}_b vss load${index}_t load${index}_b vdd vss topsal_stage"
        }
        set previous $node
    }
    lappend lines "xstage8 e_t e_b select o_t o_b vdd vss topsal_stage"
    lappend lines "xstage9 o_t o_b vss q_t q_b vdd vss topsal_stage"
    return [join $lines \n]
}

# One transient a run, each written to its own wave file
proc margin::control {runs setting} {
    variable columns
    set lines [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"]
    foreach run $runs {
        dict with run {}
        lappend lines "alterparam skew=[format %.9e [expr {$skew * 1e-12}]]" "alterparam bit=$bit" \
            "alterparam fall=$fall" "reset"
        lappend lines "tran 0.1p $stop 0 [dict get $setting tmax]"
        lappend lines "wrdata $name.txt [join [lmap column $columns {string cat v( $column )}]]"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# WAVE FILES
proc margin::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {$value * 0.0 == 0.0}} zero]} {
        return 0
    }
    return $zero
}

proc margin::read_wave {path} {
    variable columns
    if {![file readable $path]} {
        error "no wave file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    set expected [join [concat time [lmap column $columns {string cat v( $column )}]]]
    if {[catch {llength [lindex $lines 0]}] || [join [lindex $lines 0]] ne $expected} {
        error "$path: columns '[string trim [lindex $lines 0]]', expected '$expected'"
    }
    set wave [dict create]
    foreach name [concat time $columns] {
        dict set wave $name {}
    }
    set count [llength $expected]
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $count} {
            error "$path: unparsed line: $line"
        }
        foreach name [concat time $columns] value $line {
            if {![finite $value]} {
                error "$path: '$value' is not a finite number"
            }
            dict lappend wave $name $value
        }
        if {[lindex $line 0] < $previous} {
            error "$path: time runs backwards at [lindex $line 0]"
        }
        set previous [lindex $line 0]
    }
    if {[llength [dict get $wave time]] < 2} {
        error "$path holds fewer than two points"
    }
    return $wave
}

# A transient that stopped early still writes its wave
proc margin::complete {wave stop path} {
    set end [lindex [dict get $wave time] end]
    if {$end < $stop * (1.0 - 1e-6)} {
        error "$path ends at $end s, before the transient's stop time $stop s"
    }
}

# CROSSINGS
# Every crossing of level, as {time direction} with direction 1 rising and -1 falling,
# interpolated linearly between points.
proc margin::crossings {times values level} {
    set found {}
    set time0 [lindex $times 0]
    set value0 [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$value0 < $level && $value >= $level} {
            lappend found [list [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}] 1]
        } elseif {$value0 >= $level && $value < $level} {
            lappend found [list [expr {$time0 + ($level - $value0) * ($time - $time0) / ($value - $value0)}] -1]
        }
        set time0 $time
        set value0 $value
    }
    return $found
}

# The first crossing in direction after a time, or the last one of all in that direction
proc margin::crossing {wave name level direction which {after -Inf}} {
    set found {}
    foreach crossing [crossings [dict get $wave time] [dict get $wave $name] $level] {
        lassign $crossing time sense
        if {$sense == $direction && $time > $after} {
            lappend found $time
        }
    }
    if {![llength $found]} {
        set edge [expr {$direction > 0 ? "rising" : "falling"}]
        set where [expr {$after == -Inf ? "" : " after [format %.6g $after] s"}]
        error "$name has no $edge crossing of $level V$where"
    }
    return [expr {$which eq "first" ? [lindex $found 0] : [lindex $found end]}]
}

# DECISION
# The arbiter has decided when one output is above half the supply and the other below it,
# and it settles at the last time either output crossed half the supply. Near the balance
# point both outputs can rise together while the latch is undecided, so the deciding output's
# first crossing says nothing.
proc margin::decision {wave vdd} {
    variable settle_fraction
    set half [expr {$vdd / 2.0}]
    set times [dict get $wave time]
    set stop [lindex $times end]
    set r [lindex [dict get $wave r] end]
    set rb [lindex [dict get $wave rb] end]
    if {$r > 0.9 * $vdd && $rb < 0.1 * $vdd} {
        set sign 1
        lassign {r rb} winner loser
    } elseif {$rb > 0.9 * $vdd && $r < 0.1 * $vdd} {
        set sign -1
        lassign {rb r} winner loser
    } else {
        return -code error -errorcode {MARGIN SHORT} \
            "the arbiter is undecided at the end of the transient (r $r V, rb $rb V)"
    }
    set settled [crossing $wave $winner $half 1 last]
    set peak [tcl::mathfunc::max {*}[dict get $wave $loser]]
    if {$peak >= $half} {
        set settled [expr {max($settled, [crossing $wave $loser $half -1 last])}]
    }
    if {$settled > $settle_fraction * $stop} {
        return -code error -errorcode {MARGIN SHORT} \
            "the arbiter settled at [format %.4g $settled] s, too near the end of the transient ($stop s)"
    }
    set first [expr {min([crossing $wave a_t $half 1 first], [crossing $wave a_b $half 1 first])}]
    set race [expr {[crossing $wave a_b $half 1 first] - [crossing $wave a_t $half 1 first]}]
    return [dict create sign $sign first $first settled $settled resolve [expr {$settled - $first}] \
        peak $peak race $race]
}

# BISECTION
# Narrow a bracket of skews whose ends decide differently, for a fixed count of steps.
# decide is a command prefix that returns 1 or -1 for a skew, or 0 where the latch is still
# undecided at the end of its longest transient. Such a skew lies at the balance point within
# the simulator's resolution, and the bisection stops there, since a finer step would only be
# more undecided.
proc margin::bisect {decide low high steps} {
    if {![string is integer -strict $steps] || $steps < 1} {
        error "bisection needs a count of steps of 1 or more, not '$steps'"
    }
    if {$low >= $high} {
        error "bisection bracket $low to $high is empty"
    }
    set at_low [{*}$decide $low]
    set at_high [{*}$decide $high]
    foreach value [list $at_low $at_high] {
        if {$value ni {1 -1}} {
            error "a decision must be 1 or -1, not '$value'"
        }
    }
    if {$at_low == $at_high} {
        error "both ends of the bracket $low to $high decide $at_low"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set value [{*}$decide $middle]
        if {$value == 0 && [string is integer -strict $value]} {
            return [list $middle [expr {$high - $low}]]
        }
        if {$value ni {1 -1}} {
            error "a decision must be 1 or -1, not '$value'"
        }
        if {$value == $at_low} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list [expr {($low + $high) / 2.0}] [expr {$high - $low}]]
}

# LENGTHENING
# Run a command prefix with a transient length, doubling the length a fixed count of times
# while the arbiter has not settled well before the end.
proc margin::lengthened {command stop count} {
    for {set attempt 0} {1} {incr attempt} {
        try {
            return [{*}$command $stop]
        } trap {MARGIN SHORT} message {
            if {$attempt >= $count} {
                return -code error -errorcode {MARGIN UNDECIDED} "$message, after $count doublings of the transient"
            }
            set stop [expr {2.0 * $stop}]
            log "  $message: the transient is doubled to [format %.3g [expr {$stop * 1e9}]] ns"
        }
    }
}

# CONVERGENCE
# Two results of the same quantity at a step and its half must agree within a tolerance.
proc margin::converged {name value half tolerance} {
    foreach number [list $value $half $tolerance] {
        if {![finite $number]} {
            error "$name: '$number' is not a number"
        }
    }
    if {abs($value - $half) > $tolerance} {
        error [format "%s does not converge: %.6g at the step, %.6g at half the step, allowed %.3g" \
            $name $value $half $tolerance]
    }
    return [expr {abs($value - $half)}]
}

# WORST CASES
proc margin::least {values} {
    if {![llength $values]} {
        error "no values to take the least of"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc margin::greatest {values} {
    if {![llength $values]} {
        error "no values to take the greatest of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# INVERTER COUNT
# right is a dictionary of corner -> count -> right side of the budget, left one of
# corner -> left side. The count is the least even one whose right side exceeds the left
# side at every corner.
proc margin::choose_count {right left} {
    set counts {}
    dict for {corner sides} $right {
        if {![dict exists $left $corner]} {
            error "no left side of the budget at corner $corner"
        }
        lappend counts {*}[dict keys $sides]
    }
    foreach corner [dict keys $left] {
        if {![dict exists $right $corner]} {
            error "no right side of the budget at corner $corner"
        }
    }
    foreach count [lsort -integer -unique $counts] {
        if {$count % 2} {
            error "an odd inverter count ($count) inverts the following blocks"
        }
        set holds 1
        dict for {corner sides} $right {
            if {![dict exists $sides $count]} {
                error "no right side at corner $corner for $count inverters"
            }
            if {[dict get $sides $count] <= [dict get $left $corner]} {
                set holds 0
            }
        }
        if {$holds} {
            return $count
        }
    }
    error "no inverter count up to [lindex [lsort -integer $counts] end] meets the budget"
}

# SIMULATION
# runs is a list of dictionaries (name skew bit fall stop); the result maps each name to its wave.
proc margin::simulate {kit corner setting inverters runs folder} {
    variable settings
    variable sizes
    lassign $corner process temp vdd
    set options [dict get $settings $setting]
    set deck [deck $kit $sizes [spice::header $kit $process 1 $temp $vdd 0] $inverters]
    append deck \n ".option [dict get $options options]" \n [control $runs $options] \n
    spice::run $kit $folder margin $deck
    set waves [dict create]
    foreach run $runs {
        set path [file join $folder [dict get $run name].txt]
        set wave [read_wave $path]
        complete $wave [dict get $run stop] $path
        dict set waves [dict get $run name] $wave
    }
    return $waves
}

proc margin::race_run {name skew stop} {
    return [dict create name $name skew $skew bit 0 fall 20e-9 stop $stop]
}

# The decision of one run at a skew, for the bisection
proc margin::decide {kit corner setting folder skew} {
    variable step_count
    variable race_stop
    variable lengthenings
    set name step[format %02d [incr step_count]]
    set run_folder [file join $folder $name]
    try {
        set result [lengthened [list decide_once $kit $corner $setting $run_folder $name $skew] $race_stop $lengthenings]
    } trap {MARGIN UNDECIDED} message {
        log [format "  %s skew %+.5f ps: undecided (%s)" $name $skew $message]
        return 0
    }
    log [format "  %s skew %+.5f ps: %s" $name $skew [expr {[dict get $result sign] > 0 ? "top" : "bottom"}]]
    return [dict get $result sign]
}

proc margin::decide_once {kit corner setting folder name skew stop} {
    set waves [simulate $kit $corner $setting 2 [list [race_run $name $skew $stop]] $folder]
    file delete [file join $folder $name.txt]
    return [decision [dict get $waves $name] [lindex $corner 2]]
}

proc margin::log {text} {
    puts stderr $text
}

proc margin::balance {kit corner folder {settings {fine half}}} {
    variable bracket
    variable bisection_steps
    variable step_count 0
    set coarse [lindex [bisect [list decide $kit $corner coarse [file join $folder coarse]] \
        -$bracket $bracket 10] 0]
    set result {}
    foreach setting $settings {
        set step_count 0
        lassign [bisect [list decide $kit $corner $setting [file join $folder $setting]] \
            [expr {$coarse - 0.25}] [expr {$coarse + 0.25}] $bisection_steps] skew width
        dict set result $setting $skew
        dict set result width $width
    }
    return $result
}

proc margin::race_name {race} {
    return [string map {. p} $race]
}

# Resolve times at every race in both signs from the balance point
proc margin::resolve {kit corner setting balance folder} {
    variable race_stop
    variable lengthenings
    lengthened [list resolve_once $kit $corner $setting $balance $folder] $race_stop $lengthenings
}

proc margin::resolve_once {kit corner setting balance folder stop} {
    variable races
    set runs {}
    foreach race $races {
        foreach sign {1 -1} side {top bottom} {
            lappend runs [race_run [race_name $race]_$side [expr {$balance + $sign * $race}] $stop]
        }
    }
    set waves [simulate $kit $corner $setting 2 $runs $folder]
    set result {}
    foreach race $races {
        foreach sign {1 -1} side {top bottom} {
            set name [race_name $race]_$side
            set found [decision [dict get $waves $name] [lindex $corner 2]]
            if {[dict get $found sign] != $sign} {
                error "a race of $race ps with the $side path first was decided the other way"
            }
            dict set result $name $found
        }
    }
    return $result
}

# Select path: from r's crossing to the select's, for both r edges and both challenge bits.
# The launch falls at 4 ns, which resets the arbiter and returns r low.
proc margin::select_delays {kit corner balance folder} {
    set runs {}
    foreach bit {0 1} {
        lappend runs [dict create name bit$bit skew [expr {$balance + 10}] bit $bit fall 4e-9 stop 7e-9]
    }
    set waves [simulate $kit $corner coarse 2 $runs $folder]
    set result {}
    foreach bit {0 1} {
        dict for {edge delay} [select_from_wave [dict get $waves bit$bit] [lindex $corner 2] $bit 4e-9] {
            dict set result ${edge}_bit$bit $delay
        }
    }
    return $result
}

# With the bit low the select follows r, with it high the select is r inverted
proc margin::select_from_wave {wave vdd bit fall} {
    set half [expr {$vdd / 2.0}]
    set result {}
    foreach edge {rise fall} direction {1 -1} after [list 0 $fall] {
        set r_time [crossing $wave r $half $direction first $after]
        set select_time [crossing $wave select $half [expr {$bit ? -$direction : $direction}] first $r_time]
        if {$edge eq "rise" && $select_time >= $fall} {
            error "the select moves only after the launch falls"
        }
        set internal_time [crossing $wave xstage8.s_t $half [expr {$bit ? -$direction : $direction}] first $select_time]
        dict set result $edge [expr {($select_time - $r_time) * 1e12}]
        dict set result internal_$edge [expr {($internal_time - $r_time) * 1e12}]
    }
    return $result
}

# Right side of the budget for one inverter count: stage 7 and the matched delay on both
# launch edges, from the first of the two stage 6 outputs to the first of the two stage 8 inputs
# The launch falls later for longer chains, so the rising edge is through before it.
proc margin::right_side {kit corner inverters folder} {
    set name right$inverters
    set fall [expr {(2.0 + 0.2 * $inverters) * 1e-9}]
    set waves [simulate $kit $corner coarse $inverters \
        [list [dict create name $name skew 0 bit 0 fall $fall stop [expr {$fall + 3e-9}]]] [file join $folder $name]]
    return [right_from_wave [dict get $waves $name] [lindex $corner 2] $fall]
}

proc margin::right_from_wave {wave vdd fall} {
    set half [expr {$vdd / 2.0}]
    set result {}
    foreach edge {rise fall} direction {1 -1} after [list 0 $fall] {
        set times {}
        foreach node {a d e} sense [list $direction [expr {-$direction}] [expr {-$direction}]] {
            dict set times $node [expr {min([crossing $wave ${node}_t $half $sense first $after], \
                [crossing $wave ${node}_b $half $sense first $after])}]
        }
        if {$edge eq "rise" && [dict get $times e] >= $fall} {
            error "the rising edge reaches stage 8 only after the launch falls"
        }
        dict set result stage_$edge [expr {([dict get $times d] - [dict get $times a]) * 1e12}]
        dict set result delay_$edge [expr {([dict get $times e] - [dict get $times d]) * 1e12}]
    }
    return $result
}

# REPORT
proc margin::report {name value} {
    puts [format "%s = %.4g" $name $value]
}

proc margin::corner_study {kit name corner folder} {
    variable races
    variable budget_race
    set result {}

    # balance point at the step and at half the step
    set balance [balance $kit $corner [file join $folder balance]]
    dict set result balance [dict get $balance fine]
    dict set result balance_half [dict get $balance half]
    dict set result balance_width [dict get $balance width]
    converged "$name balance skew" [dict get $balance fine] [dict get $balance half] 0.003

    # resolve times
    foreach setting {fine half} {
        dict set result resolve_$setting [resolve $kit $corner $setting [dict get $balance $setting] \
            [file join $folder resolve_$setting]]
    }
    set worst 0.0
    dict for {run found} [dict get $result resolve_fine] {
        set value [expr {[dict get $found resolve] * 1e12}]
        set other [expr {[dict get $result resolve_half $run resolve] * 1e12}]
        set worst [expr {max($worst, [converged "$name resolve time $run" $value $other \
            [expr {max(2.0, 0.01 * $value)}]])}]
    }
    dict set result resolve_convergence $worst

    # select path
    dict set result select [select_delays $kit $corner [dict get $balance fine] [file join $folder select]]
    return $result
}

# Right side from one sweep run: the shorter stage delay and the shorter matched delay
proc margin::right_of {found} {
    expr {[least [list [dict get $found stage_rise] [dict get $found stage_fall]]] \
        + [least [list [dict get $found delay_rise] [dict get $found delay_fall]]]}
}

# The slowest select arc, to stage 8's c or to its own internal select
proc margin::select_of {delays {which c}} {
    set values {}
    dict for {arc delay} $delays {
        if {[string match internal_* $arc] == ($which eq "internal")} {
            lappend values $delay
        }
    }
    greatest $values
}

# LEFT SIDE ALONE
# The budget's left side at both slow corners with the fine setting and without its check at
# half the step, which a candidate's sizes need before its matched delay is sized
proc margin::left_only {kit folder} {
    variable budget_race
    puts "kit = $kit"
    foreach {name corner} [corners $kit] {
        log "$kit $name: [join $corner { }]"
        set balance [dict get [balance $kit $corner [file join $folder $name balance] fine] fine]
        set found [resolve $kit $corner fine $balance [file join $folder $name resolve]]
        set select [select_delays $kit $corner $balance [file join $folder $name select]]
        set times [lmap side {top bottom} {
            expr {[dict get $found [race_name $budget_race]_$side resolve] * 1e12}
        }]
        report ${name}_balance_skew_ps $balance
        report ${name}_resolve_[race_name $budget_race]_ps [greatest $times]
        report ${name}_select_ps [select_of $select]
        report ${name}_select_internal_ps [select_of $select internal]
        report ${name}_left_[race_name $budget_race]_ps [expr {[greatest $times] + [select_of $select]}]
        report ${name}_left_internal_[race_name $budget_race]_ps [expr {[greatest $times] + [select_of $select internal]}]
    }
}

proc margin::main {arguments} {
    variable races
    variable budget_race
    variable count_limit
    set options [dict create --kit "" --folder "" --sizes "" --part all]
    if {[llength $arguments] % 2} {
        error "options come in pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set kit [dict get $options --kit]
    if {$kit eq ""} {
        error "--kit is required"
    }
    kits::get $kit
    if {[dict get $options --part] ni {all left}} {
        error "--part is all or left, not '[dict get $options --part]'"
    }
    variable sizes [netlist::load_sizes $kit [dict get $options --sizes]]
    set folder [expr {[dict get $options --folder] eq "" ? [file join $::root build study margin $kit] : [dict get $options --folder]}]
    file mkdir $folder

    # Sizes are read once and kept with the runs, so a run sees one set even if the sizing
    # is rewritten meanwhile.
    set channel [open [file join $folder sizes.txt] w]
    puts $channel $sizes
    close $channel
    if {[dict get $options --part] eq "left"} {
        left_only $kit $folder
        return
    }

    # ARBITER AND SELECT PATH
    # The left side with the stage's own select buffer counted is kept beside the budget's.
    set studies {}
    set left {}
    set left_internal {}
    foreach {name corner} [corners $kit] {
        log "$kit $name: [join $corner { }]"
        set study [corner_study $kit $name $corner [file join $folder $name]]
        dict set studies $name $study
        foreach race $races {
            set times [lmap side {top bottom} {
                expr {[dict get $study resolve_fine [race_name $race]_$side resolve] * 1e12}
            }]
            dict set left $name $race [expr {[greatest $times] + [select_of [dict get $study select]]}]
        }
        dict set left_internal $name [expr {[dict get $left $name $budget_race] \
            + [select_of [dict get $study select] internal] - [select_of [dict get $study select]]}]
    }

    # MATCHED DELAY
    # Each corner is swept up to its own least count for both left sides, and then to the
    # greatest count of all corners.
    set right {}
    set terms {}
    set needed 0
    foreach {name corner} [corners $kit] {
        for {set count 2} {$count <= $count_limit} {incr count 2} {
            set found [right_side $kit $corner $count [file join $folder $name sweep]]
            dict set terms $name $count $found
            dict set right $name $count [right_of $found]
            log [format "  %s %d inverters: right side %.1f ps, left side %.1f ps, %.1f ps to the stage's select" \
                $name $count [right_of $found] [dict get $left $name $budget_race] [dict get $left_internal $name]]
            if {[right_of $found] > [dict get $left_internal $name]} {
                break
            }
        }
        set needed [expr {max($needed, min($count, $count_limit))}]
    }
    foreach {name corner} [corners $kit] {
        for {set count 2} {$count <= $needed} {incr count 2} {
            if {![dict exists $right $name $count]} {
                set found [right_side $kit $corner $count [file join $folder $name sweep]]
                dict set terms $name $count $found
                dict set right $name $count [right_of $found]
            }
        }
    }
    set budget_left [dict map {name sides} $left {dict get $sides $budget_race}]
    set count [choose_count $right $budget_left]
    if {[catch {choose_count $right $left_internal} count_internal]} {
        log "  $count_internal with the stage's own select buffer counted"
        set count_internal none
    }

    # REPORT
    variable settings
    puts "kit = $kit"
    dict for {setting values} $settings {
        puts "${setting}_tmax = [dict get $values tmax]"
        puts "${setting}_options = [dict get $values options]"
    }
    foreach {name corner} [corners $kit] {
        lassign $corner process temp vdd
        set study [dict get $studies $name]
        puts "${name}_process = $process"
        report ${name}_temp_c $temp
        report ${name}_vdd_v $vdd
        report ${name}_balance_skew_ps [dict get $study balance]
        report ${name}_balance_skew_half_step_ps [dict get $study balance_half]
        report ${name}_balance_bracket_ps [dict get $study balance_width]
        foreach race $races {
            set top [dict get $study resolve_fine [race_name $race]_top race]
            set bottom [dict get $study resolve_fine [race_name $race]_bottom race]
            report ${name}_input_race_[race_name $race]_ps [expr {($top - $bottom) / 2.0 * 1e12}]
            foreach side {top bottom} {
                set found [dict get $study resolve_fine [race_name $race]_$side]
                report ${name}_resolve_[race_name $race]_${side}_ps [expr {[dict get $found resolve] * 1e12}]
                report ${name}_loser_peak_[race_name $race]_${side}_v [dict get $found peak]
            }
        }
        report ${name}_resolve_convergence_ps [dict get $study resolve_convergence]
        dict for {arc delay} [dict get $study select] {
            report ${name}_select_${arc}_ps $delay
        }
        report ${name}_select_ps [select_of [dict get $study select]]
        report ${name}_select_internal_ps [select_of [dict get $study select] internal]
        set found [dict get $terms $name $count]
        foreach key {stage_rise stage_fall delay_rise delay_fall} {
            report ${name}_${key}_ps [dict get $found $key]
        }
        report ${name}_stage_ps [least [list [dict get $found stage_rise] [dict get $found stage_fall]]]
        report ${name}_delay_ps [least [list [dict get $found delay_rise] [dict get $found delay_fall]]]
        report ${name}_right_ps [dict get $right $name $count]
        foreach race $races {
            set margin [expr {[dict get $right $name $count] - [dict get $left $name $race]}]
            report ${name}_left_[race_name $race]_ps [dict get $left $name $race]
            report ${name}_margin_[race_name $race]_ps $margin
        }
        set internal [expr {[select_of [dict get $study select] internal] - [select_of [dict get $study select]]}]
        report ${name}_margin_internal_[race_name $budget_race]_ps \
            [expr {[dict get $right $name $count] - [dict get $left $name $budget_race] - $internal}]
        dict for {sweep value} [dict get $right $name] {
            report ${name}_right_${sweep}_inverters_ps $value
        }
    }
    puts "delay_inverters = $count"
    puts "delay_inverters_to_stage_select = $count_internal"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {margin::main $argv} message]} {
        puts stderr "study/margin.tcl: $message"
        exit 1
    }
}
