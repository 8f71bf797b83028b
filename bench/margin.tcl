set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench spice.tcl]
source [file join $root netlist cells.tcl]

namespace eval margin {
    variable columns {a_t a_b r rb select d_t d_b e_t e_b}
    variable races {10 1 0.1 0.03}          ;# ps, from the balance point
    variable budget_race 0.03               ;# ps
    variable bracket 20.0                   ;# ps either side of zero skew
    variable bisection_steps 16
    variable count_limit 40                 ;# largest inverter count tried
    variable settle_fraction 0.8            ;# outputs must settle before this part of the transient
    variable settings {
        coarse {tmax 1p options {reltol=1e-4}}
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
proc margin::select_path {kit sizes} {
    set lines [list ".subckt select_path r bit sel vdd vss"]
    lappend lines {*}[netlist::inverter $kit $sizes stage bit_inv sel_n sel_p bit bit_b]
    lappend lines {*}[netlist::inverter $kit $sizes stage r_inv sel_n sel_p r r_b]
    lappend lines [netlist::mos $kit $sizes stage pass_r_n nmos tg_n r bit_b x]
    lappend lines [netlist::mos $kit $sizes stage pass_r_p pmos tg_p r bit x]
    lappend lines [netlist::mos $kit $sizes stage pass_rb_n nmos tg_n r_b bit x]
    lappend lines [netlist::mos $kit $sizes stage pass_rb_p pmos tg_p r_b bit_b x]
    lappend lines {*}[netlist::inverter $kit $sizes stage buffer_a sel_n sel_p x y]
    lappend lines {*}[netlist::inverter $kit $sizes stage buffer_b sel_n sel_p y sel]
    lappend lines ".ends select_path"
    return [join $lines \n]
}

proc margin::deck {kit sizes header inverters} {
    if {![string is integer -strict $inverters] || $inverters < 2 || $inverters % 2} {
        error "the matched delay needs an even count of 2 or more inverters, not '$inverters'"
    }
    set lines [list "* feed-forward margin, $inverters delay inverters a path" $header]
    lappend lines [netlist::stage $kit $sizes] [netlist::arbiter $kit $sizes] [select_path $kit $sizes]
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
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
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
        error "$name has no $edge crossing of $level after $after"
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
        error "the arbiter is undecided at the end of the transient (r $r V, rb $rb V)"
    }
    set settled [crossing $wave $winner $half 1 last]
    set peak [tcl::mathfunc::max {*}[dict get $wave $loser]]
    if {$peak >= $half} {
        set settled [expr {max($settled, [crossing $wave $loser $half -1 last])}]
    }
    if {$settled > $settle_fraction * $stop} {
        error "the arbiter settled at [format %.4g $settled] s, too near the end of the transient ($stop s)"
    }
    set first [expr {min([crossing $wave a_t $half 1 first], [crossing $wave a_b $half 1 first])}]
    set race [expr {[crossing $wave a_b $half 1 first] - [crossing $wave a_t $half 1 first]}]
    return [dict create sign $sign first $first settled $settled resolve [expr {$settled - $first}] \
        peak $peak race $race]
}

# BISECTION
# Narrow a bracket of skews whose ends decide differently, for a fixed count of steps.
# decide is a command prefix that returns 1 or -1 for a skew.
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

# CONVERGENCE
# Two results of the same quantity at a step and its half must agree within a tolerance.
proc margin::converged {name value half tolerance} {
    foreach number [list $value $half $tolerance] {
        if {![string is double -strict $number]} {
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
    lassign $corner process temp vdd
    set sizes [netlist::load_sizes $kit]
    set options [dict get $settings $setting]
    set deck [deck $kit $sizes [spice::header $kit $process 1 $temp $vdd 0] $inverters]
    append deck \n ".option [dict get $options options]" \n [control $runs $options] \n
    spice::run $kit $folder margin $deck
    set waves [dict create]
    foreach run $runs {
        set path [file join $folder [dict get $run name].txt]
        dict set waves [dict get $run name] [read_wave $path]
    }
    return $waves
}

proc margin::race_run {name skew {stop 5n}} {
    return [dict create name $name skew $skew bit 0 fall 20n stop $stop]
}

# The decision of one run at a skew, for the bisection
proc margin::decide {kit corner setting folder skew} {
    variable step_count
    set name step[format %02d [incr step_count]]
    set run_folder [file join $folder $name]
    set waves [simulate $kit $corner $setting 2 [list [race_run $name $skew]] $run_folder]
    set result [decision [dict get $waves $name] [lindex $corner 2]]
    file delete [file join $run_folder $name.txt]
    log [format "  %s skew %+.5f ps: %s" $name $skew [expr {[dict get $result sign] > 0 ? "top" : "bottom"}]]
    return [dict get $result sign]
}

proc margin::log {text} {
    puts stderr $text
}

proc margin::balance {kit corner folder} {
    variable bracket
    variable bisection_steps
    variable step_count 0
    set coarse [lindex [bisect [list decide $kit $corner coarse [file join $folder coarse]] \
        -$bracket $bracket 10] 0]
    set result {}
    foreach setting {fine half} {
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
    variable races
    set runs {}
    foreach race $races {
        foreach sign {1 -1} side {top bottom} {
            lappend runs [race_run [race_name $race]_$side [expr {$balance + $sign * $race}]]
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
# The launch falls at 6 ns, which resets the arbiter and returns r low.
proc margin::select_delays {kit corner balance folder} {
    set half [expr {[lindex $corner 2] / 2.0}]
    set runs {}
    foreach bit {0 1} {
        lappend runs [dict create name bit$bit skew [expr {$balance + 10}] bit $bit fall 6n stop 10n]
    }
    set waves [simulate $kit $corner coarse 2 $runs $folder]
    set result {}
    foreach bit {0 1} {
        set wave [dict get $waves bit$bit]
        foreach edge {rise fall} direction {1 -1} {
            set r_time [crossing $wave r $half $direction first [expr {$edge eq "rise" ? 0 : 6e-9}]]
            set select_direction [expr {$bit ? -$direction : $direction}]
            set select_time [crossing $wave select $half $select_direction first $r_time]
            dict set result r_${edge}_bit$bit [expr {($select_time - $r_time) * 1e12}]
        }
    }
    return $result
}

# Right side of the budget for one inverter count: stage 7 and the matched delay on both
# launch edges, from the first of the two stage 6 outputs to the first of the two stage 8 inputs
proc margin::right_side {kit corner inverters folder} {
    set half [expr {[lindex $corner 2] / 2.0}]
    set name right$inverters
    set waves [simulate $kit $corner coarse $inverters \
        [list [dict create name $name skew 0 bit 0 fall 6n stop 10n]] [file join $folder $name]]
    set wave [dict get $waves $name]
    set result {}
    foreach edge {rise fall} direction {1 -1} after {0 6e-9} {
        set times {}
        foreach node {a d e} sense [list $direction [expr {-$direction}] [expr {-$direction}]] {
            dict set times $node [expr {min([crossing $wave ${node}_t $half $sense first $after], \
                [crossing $wave ${node}_b $half $sense first $after])}]
        }
        dict set result stage_$edge [expr {([dict get $times d] - [dict get $times a]) * 1e12}]
        dict set result delay_$edge [expr {([dict get $times e] - [dict get $times d]) * 1e12}]
    }
    return $result
}
