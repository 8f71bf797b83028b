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
    variable cell_ports {
        topsal_stage   {in_t in_b c out_t out_b vdd vss}
        topsal_arbiter {in_t in_b r rb vdd vss}
        topsal_ffxor   {r rb bit sel vdd vss}
        topsal_delay   {in_t in_b out_t out_b vdd vss}
    }
    variable cases {{0 0} {0 1} {1 0} {1 1}}  ;# stage 7's select and the XOR's bit
    variable cells {}
    variable result_keys {
        balance_skew_ps balance_skew_half_step_ps balance_bracket_ps input_race_ps moving_side resolve_ps
        resolve_convergence_ps loser_peak_v select_arc_ps select_arc_internal_ps left_ps left_internal_ps
        stage7_ps delay_ps right_ps margin_ps margin_internal_ps select_glitch_v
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

# DRAWN CELLS
# Every subcircuit of a netlist's text, by its name in lower case. Only comments, blank lines
# and .end may stand outside them.
proc margin::subcircuits {text where} {
    set parts [dict create]
    set name ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$name eq ""} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found]} {
                set name [string tolower $found]
                if {[dict exists $parts $name]} {
                    error "$where: subcircuit $name is defined twice"
                }
                set body [list $line]
            } elseif {[string trim $line] ne "" && ![regexp {^\s*\*} $line]
                    && ![regexp -nocase {^\s*\.end\s*$} $line]} {
                error "$where: line $number stands outside any subcircuit: [string trim $line]"
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\M} $line]} {
            error "$where: line $number opens a subcircuit inside $name"
        }
        lappend body $line
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            dict set parts $name [join $body \n]
            set name ""
        }
    }
    if {$name ne ""} {
        error "$where: subcircuit $name has no .ends"
    }
    return $parts
}

# Port names of a subcircuit, in order, from its .subckt line and any continuation lines
proc margin::subcircuit_ports {text} {
    set lines [split $text \n]
    set header [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\s*\+(.*)$} $line -> rest]} {
            break
        }
        append header " " $rest
    }
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} $header] 2 end] {
        if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
            break
        }
        lappend ports [string tolower $word]
    }
    return $ports
}

# The cells of the deck, from a netlist file or from the schematic writer with the sizes. Each
# instance is wired by port name, since an extracted cell may list its ports in another order.
proc margin::cells_from {kit sizes netlist} {
    variable cell_ports
    if {$netlist eq ""} {
        set where "the schematic writer"
        set text [join [list [netlist::stage $kit $sizes] [netlist::arbiter $kit $sizes] \
            [netlist::ffxor $kit $sizes] [netlist::delay $kit $sizes]] \n]
    } else {
        set where "netlist $netlist"
        if {![file readable $netlist]} {
            error "$where: no such file"
        }
        set channel [open $netlist]
        set text [read $channel]
        close $channel
    }
    set parts [subcircuits $text $where]
    set ports {}
    dict for {cell expected} $cell_ports {
        if {![dict exists $parts $cell]} {
            error "$where has no subcircuit $cell"
        }
        set found [subcircuit_ports [dict get $parts $cell]]
        if {[lsort $found] ne [lsort $expected]} {
            error "$where: $cell has the ports '$found', not '$expected' in some order"
        }
        dict set ports $cell $found
    }
    if {![regexp -nocase -line {^[^*].*\ms_t\M} [join [lrange [split [dict get $parts topsal_stage] \n] 1 end] \n]]} {
        error "$where: topsal_stage has no net s_t, to which the budget is also counted"
    }
    return [dict create text [join [dict values $parts] \n] ports $ports]
}

proc margin::instance {cells name cell connections} {
    set nets {}
    foreach port [dict get $cells ports $cell] {
        if {![dict exists $connections $port]} {
            error "no net for port $port of $cell"
        }
        lappend nets [dict get $connections $port]
    }
    return "$name [join $nets] $cell"
}

# The same slice with the drawn cells: the arbiter's r and rb drive topsal_ffxor, whose sel is
# stage 8's c, and topsal_delay stands between stages 7 and 8. Stage 7's select is a parameter.
proc margin::cells_deck {cells header} {
    set lines [list "* feed-forward margin with the drawn cells" $header [dict get $cells text]]
    lappend lines ".param skew=0 bit=0 select7=0 start=100p ramp=100p fall=10n"
    lappend lines "vsupply vdd 0 {vdd}" "vground vss 0 0" "vbit bit 0 {bit*vdd}" "vselect7 c7 0 {select7*vdd}"
    lappend lines "vlaunch_t launch_t 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)"
    lappend lines "vlaunch_b launch_b 0 pwl(0 0 {start+skew} 0 {start+skew+ramp} {vdd} {fall+skew} {vdd} {fall+skew+ramp} 0)"
    foreach {name cell nets} {
        xstage5  topsal_stage   {in_t launch_t in_b launch_b c vss out_t p_t out_b p_b}
        xstage6  topsal_stage   {in_t p_t in_b p_b c vss out_t a_t out_b a_b}
        xarbiter topsal_arbiter {in_t a_t in_b a_b r r rb rb}
        xffxor   topsal_ffxor   {r r rb rb bit bit sel select}
        xstage7  topsal_stage   {in_t a_t in_b a_b c c7 out_t d_t out_b d_b}
        xdelay   topsal_delay   {in_t d_t in_b d_b out_t e_t out_b e_b}
        xstage8  topsal_stage   {in_t e_t in_b e_b c select out_t o_t out_b o_b}
        xstage9  topsal_stage   {in_t o_t in_b o_b c vss out_t q_t out_b q_b}
    } {
        lappend lines [instance $cells $name $cell [dict merge {vdd vdd vss vss} $nets]]
    }
    return [join $lines \n]
}

# One transient a run, each written to its own wave file
proc margin::control {runs setting} {
    variable columns
    set lines [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"]
    foreach run $runs {
        dict with run {}
        lappend lines "alterparam skew=[format %.9e [expr {$skew * 1e-12}]]" "alterparam bit=$bit" \
            "alterparam fall=$fall"
        if {[dict exists $run select7]} {
            lappend lines "alterparam select7=[dict get $run select7]"
        }
        lappend lines "reset"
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
# runs is a list of dictionaries (name skew bit fall stop, and select7 for the drawn cells); the
# result maps each name to its wave. form is the inverter count of the stand-in delay, or cells.
proc margin::simulate {kit corner setting form runs folder} {
    variable settings
    variable sizes
    variable cells
    lassign $corner process temp vdd
    set options [dict get $settings $setting]
    set header [spice::header $kit $process 1 $temp $vdd 0]
    if {$form eq "cells"} {
        set deck [cells_deck $cells $header]
    } else {
        set deck [deck $kit $sizes $header $form]
    }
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

# A case holds the form of the deck and, for the drawn cells, the challenge bits of stage 7's
# select and of the XOR
proc margin::race_run {name skew stop {case {}}} {
    set run [dict create name $name skew $skew bit 0 fall 20e-9 stop $stop]
    foreach key {bit select7} {
        if {[dict exists $case $key]} {
            dict set run $key [dict get $case $key]
        }
    }
    return $run
}

proc margin::form {case} {
    expr {[dict exists $case form] ? [dict get $case form] : 2}
}

# The decision of one run at a skew, for the bisection
proc margin::decide {kit corner setting folder case skew} {
    variable step_count
    variable race_stop
    variable lengthenings
    set name step[format %02d [incr step_count]]
    set run_folder [file join $folder $name]
    try {
        set result [lengthened [list decide_once $kit $corner $setting $run_folder $name $case $skew] \
            $race_stop $lengthenings]
    } trap {MARGIN UNDECIDED} message {
        log [format "  %s skew %+.5f ps: undecided (%s)" $name $skew $message]
        return 0
    }
    log [format "  %s skew %+.5f ps: %s" $name $skew [expr {[dict get $result sign] > 0 ? "top" : "bottom"}]]
    return [dict get $result sign]
}

proc margin::decide_once {kit corner setting folder name case skew stop} {
    set waves [simulate $kit $corner $setting [form $case] [list [race_run $name $skew $stop $case]] $folder]
    file delete [file join $folder $name.txt]
    return [decision [dict get $waves $name] [lindex $corner 2]]
}

proc margin::log {text} {
    puts stderr $text
}

proc margin::balance {kit corner folder {settings {fine half}} {case {}}} {
    variable bracket
    variable bisection_steps
    variable step_count 0
    set coarse [lindex [bisect [list decide $kit $corner coarse [file join $folder coarse] $case] \
        -$bracket $bracket 10] 0]
    set result {}
    foreach setting $settings {
        set step_count 0
        lassign [bisect [list decide $kit $corner $setting [file join $folder $setting] $case] \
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

# DRAWN CELLS: FIGURES OF A RACE
# First edge of any of the nodes, in either direction: each node of the path makes one edge
# a launch, and the stage's polarity sets its direction
proc margin::first_edge {wave names level} {
    set times {}
    foreach name $names {
        set found [crossings [dict get $wave time] [dict get $wave $name] $level]
        if {![llength $found]} {
            # a slow delay may reach stage 8 after the transient ends, which a longer one mends
            return -code error -errorcode {MARGIN SHORT} "$name never crosses $level V"
        }
        lappend times [lindex $found 0 0]
    }
    least $times
}

proc margin::level {high} {
    expr {$high ? "high" : "low"}
}

# From one race: the decision, whether the select moves, the arcs from r to the select and to
# stage 8's s_t where it does, the select's largest excursion from rest, and stage 7 and the
# delay from the first edge at stage 6's outputs to the first at stage 7's and stage 8's inputs
proc margin::race_figures {wave vdd bit} {
    set half [expr {$vdd / 2.0}]
    set found [decision $wave $vdd]
    set select [dict get $wave select]
    set rest [expr {[lindex $select 0] > $half}]
    set final [expr {[lindex $select end] > $half}]
    set decided [expr {[dict get $found sign] > 0}]
    if {$rest != $bit} {
        error "the select rests [level $rest] with the bit [level $bit]"
    }
    if {$final != ($decided ^ $bit)} {
        error "the select ends [level $final] with r [level $decided] and the bit [level $bit]"
    }
    set start [lindex $select 0]
    dict set found excursion [greatest [lmap value $select {expr {abs($value - $start)}}]]
    dict set found moves [expr {$final != $rest}]
    if {$final != $rest} {
        set r_time [crossing $wave r $half [expr {$decided ? 1 : -1}] last]
        set direction [expr {$final ? 1 : -1}]
        set select_time [crossing $wave select $half $direction last]
        set internal_time [crossing $wave xstage8.s_t $half $direction last]
        if {$select_time < $r_time || $internal_time < $select_time} {
            error "the select settles before r, or stage 8's s_t before the select"
        }
        dict set found arc [expr {($select_time - $r_time) * 1e12}]
        dict set found arc_internal [expr {($internal_time - $r_time) * 1e12}]
    }
    set launch [first_edge $wave {a_t a_b} $half]
    set stage [first_edge $wave {d_t d_b} $half]
    set delay [first_edge $wave {e_t e_b} $half]
    dict set found stage [expr {($stage - $launch) * 1e12}]
    dict set found delay [expr {($delay - $stage) * 1e12}]
    dict set found right [expr {($delay - $launch) * 1e12}]
    return $found
}

# The sign that moves the select, and the other. With the XOR after r the select moves when r
# does, whatever the bit, so a netlist in which both signs move it or neither is refused.
proc margin::moving_side {races} {
    set moving [lmap side {top bottom} {
        if {![dict get $races $side moves]} continue
        set side
    }]
    if {[llength $moving] != 1} {
        error "the select moves in [expr {[llength $moving] ? "both signs" : "neither sign"}] of the race"
    }
    set moving [lindex $moving 0]
    return [list $moving [expr {$moving eq "top" ? "bottom" : "top"}]]
}

# Both signs of the budget's race from the balance point, for one case
proc margin::race_once {kit corner setting balance case folder stop} {
    variable budget_race
    set runs {}
    foreach sign {1 -1} side {top bottom} {
        lappend runs [race_run $side [expr {$balance + $sign * $budget_race}] $stop $case]
    }
    set waves [simulate $kit $corner $setting cells $runs $folder]
    set result {}
    foreach sign {1 -1} side {top bottom} {
        set found [race_figures [dict get $waves $side] [lindex $corner 2] [dict get $case bit]]
        if {[dict get $found sign] != $sign} {
            error "a race of $budget_race ps with the $side path first was decided the other way"
        }
        dict set result $side $found
    }
    return $result
}

# DRAWN CELLS: ONE CASE AT ONE CORNER
proc margin::case_study {kit name corner case folder} {
    variable race_stop
    variable lengthenings
    set balance [balance $kit $corner [file join $folder balance] {fine half} $case]
    converged "$name balance skew" [dict get $balance fine] [dict get $balance half] 0.003
    foreach setting {fine half} {
        set races($setting) [lengthened [list race_once $kit $corner $setting [dict get $balance $setting] $case \
            [file join $folder race_$setting]] $race_stop $lengthenings]
    }
    set convergence 0.0
    foreach side {top bottom} {
        set value [expr {[dict get $races(fine) $side resolve] * 1e12}]
        set other [expr {[dict get $races(half) $side resolve] * 1e12}]
        set convergence [expr {max($convergence, [converged "$name resolve time, $side first" $value $other \
            [expr {max(2.0, 0.01 * $value)}]])}]
    }
    lassign [moving_side $races(fine)] moving resting
    set found [dict get $races(fine) $moving]
    set resolve [expr {[dict get $found resolve] * 1e12}]
    set left [expr {$resolve + [dict get $found arc]}]
    set left_internal [expr {$resolve + [dict get $found arc_internal]}]
    return [dict create \
        balance_skew_ps [dict get $balance fine] \
        balance_skew_half_step_ps [dict get $balance half] \
        balance_bracket_ps [dict get $balance width] \
        input_race_ps [expr {([dict get $races(fine) top race] - [dict get $races(fine) bottom race]) / 2.0 * 1e12}] \
        moving_side $moving \
        resolve_ps $resolve \
        resolve_convergence_ps $convergence \
        loser_peak_v [dict get $found peak] \
        select_arc_ps [dict get $found arc] \
        select_arc_internal_ps [dict get $found arc_internal] \
        left_ps $left \
        left_internal_ps $left_internal \
        stage7_ps [dict get $found stage] \
        delay_ps [dict get $found delay] \
        right_ps [dict get $found right] \
        margin_ps [expr {[dict get $found right] - $left}] \
        margin_internal_ps [expr {[dict get $found right] - $left_internal}] \
        select_glitch_v [dict get $races(fine) $resting excursion]]
}

# Name of a case's figures, as in slow_select7_0_bit_1
proc margin::case_name {name case} {
    return ${name}_select7_[dict get $case select7]_bit_[dict get $case bit]
}

proc margin::write_result {path result} {
    set channel [open $path.new w]
    puts $channel $result
    close $channel
    file rename -force $path.new $path
}

# A case's result must come from the run's own cells
proc margin::read_result {path hash} {
    variable result_keys
    if {![file readable $path]} {
        error "no result $path"
    }
    set channel [open $path]
    set result [string trim [read $channel]]
    close $channel
    if {[catch {dict size $result}]} {
        error "$path is not a list of names and figures"
    }
    if {![dict exists $result cells_hash] || [dict get $result cells_hash] ne $hash} {
        error "$path comes from other cells than the run's"
    }
    set result [dict remove $result cells_hash]
    foreach key $result_keys {
        if {![dict exists $result $key]} {
            error "$path has no $key"
        }
        if {$key ne "moving_side" && ![finite [dict get $result $key]]} {
            error "$path: $key '[dict get $result $key]' is not a finite number"
        }
    }
    return $result
}

# WORKERS
# Each case at each corner runs in its own process and folder, jobs at a time. After a failure
# no worker is started, and those running are waited for, so that none is left behind.
proc margin::run_workers {jobs units arguments} {
    set running {}
    set index 0
    set failure ""
    while {($failure eq "" && $index < [llength $units]) || [llength $running]} {
        while {$failure eq "" && $index < [llength $units] && [llength $running] < $jobs} {
            lassign [lindex $units $index] name case folder
            file mkdir $folder
            set command [list [info nameofexecutable] [file join $::root study margin.tcl] {*}$arguments \
                --folder $folder --case [list $name [dict get $case select7] [dict get $case bit]]]
            lappend running [list [open |[concat $command [list >& [file join $folder worker.log]]] w] $folder]
            incr index
        }
        lassign [lindex $running 0] pipe folder
        set running [lrange $running 1 end]
        if {[catch {close $pipe}] && $failure eq ""} {
            set channel [open [file join $folder worker.log]]
            set lines [split [string trim [read $channel]] \n]
            close $channel
            set failure "the worker in $folder failed: [lindex $lines end]"
        }
    }
    if {$failure ne ""} {
        error $failure
    }
}

# DRAWN CELLS: EVERY CASE AT EVERY CORNER
proc margin::cells_study {kit folder jobs arguments} {
    variable cases
    set start [clock seconds]
    set units {}
    foreach {name corner} [corners $kit] {
        foreach pair $cases {
            lassign $pair select7 bit
            set case [dict create form cells select7 $select7 bit $bit]
            set unit_folder [file join $folder $name select7_${select7}_bit_$bit]
            file delete [file join $unit_folder result.txt]
            lappend units [list $name $case $unit_folder]
        }
    }
    if {$jobs == 1} {
        foreach unit $units {
            lassign $unit name case unit_folder
            log "$kit [case_name $name $case]: [join [dict get [corners $kit] $name] { }]"
            run_case $kit $name $case $unit_folder
        }
    } else {
        run_workers $jobs $units $arguments
    }
    variable cells
    set lines [cells_report $kit $units [spice::hash [dict get $cells text]]]
    lappend lines "run_time_s = [expr {[clock seconds] - $start}]"
    set channel [open [file join $folder figures.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

# Lines of the report from each case's result file, and the worst margins
proc margin::cells_report {kit units hash} {
    variable settings
    variable result_keys
    set lines [list "kit = $kit" "cells_hash = $hash"]
    dict for {setting values} $settings {
        lappend lines "${setting}_tmax = [dict get $values tmax]" "${setting}_options = [dict get $values options]"
    }
    set margins {}
    set internal {}
    foreach {name corner} [corners $kit] {
        lassign $corner process temp vdd
        lappend lines "${name}_process = $process" [figure ${name}_temp_c $temp] [figure ${name}_vdd_v $vdd]
    }
    foreach unit $units {
        lassign $unit name case unit_folder
        set prefix [case_name $name $case]
        set result [read_result [file join $unit_folder result.txt] $hash]
        foreach key $result_keys {
            set value [dict get $result $key]
            lappend lines [expr {$key eq "moving_side" ? "${prefix}_$key = $value" : [figure ${prefix}_$key $value]}]
        }
        dict set margins $prefix [dict get $result margin_ps]
        dict set internal $prefix [dict get $result margin_internal_ps]
    }
    foreach {label values} [list margin $margins margin_internal $internal] {
        lassign [worst $values] case value
        lappend lines [figure worst_${label}_ps $value] "worst_${label}_case = $case"
    }
    return $lines
}

# The least of named values, with its name; the first of equal ones
proc margin::worst {values} {
    set least [least [dict values $values]]
    dict for {name value} $values {
        if {$value == $least} {
            return [list $name $value]
        }
    }
}

proc margin::figure {name value} {
    format "%s = %.4g" $name $value
}

proc margin::run_case {kit name case folder} {
    variable cells
    file mkdir $folder
    set result [case_study $kit [case_name $name $case] [dict get [corners $kit] $name] $case $folder]
    write_result [file join $folder result.txt] \
        [dict merge $result [dict create cells_hash [spice::hash [dict get $cells text]]]]
    return $result
}

proc margin::main {arguments} {
    variable races
    variable budget_race
    variable count_limit
    set options [dict create --kit "" --folder "" --sizes "" --part "" --netlist "" --jobs 1 --case ""]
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
    set netlist [dict get $options --netlist]
    set part [dict get $options --part]
    if {$part eq ""} {
        set part [expr {$netlist eq "" ? "all" : "cells"}]
    }
    if {$part ni {all left cells}} {
        error "--part is all, left or cells, not '$part'"
    }
    if {$part ne "cells"} {
        foreach key {--netlist --case} {
            if {[dict get $options $key] ne ""} {
                error "$key serves only --part cells"
            }
        }
    }
    set jobs [dict get $options --jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "--jobs is a count of 1 or more, not '$jobs'"
    }
    set case [dict get $options --case]
    if {$case ne ""} {
        if {[catch {llength $case} count] || $count != 3 || ![dict exists [corners $kit] [lindex $case 0]]
                || [lindex $case 1] ni {0 1} || [lindex $case 2] ni {0 1}} {
            error "--case is a corner ([join [dict keys [corners $kit]] { or }]), stage 7's select and the bit, not '$case'"
        }
    }
    variable sizes [netlist::load_sizes $kit [dict get $options --sizes]]
    set default [expr {$part eq "cells" ? "margin_cells" : "margin"}]
    set folder [file normalize [expr {[dict get $options --folder] eq "" ? [file join $::root build study $default $kit] : [dict get $options --folder]}]]
    file mkdir $folder

    # Sizes are read once and kept with the runs, so a run sees one set even if the sizing
    # is rewritten meanwhile.
    set channel [open [file join $folder sizes.txt] w]
    puts $channel $sizes
    close $channel
    if {$part eq "left"} {
        left_only $kit $folder
        return
    }

    # DRAWN CELLS
    # Workers read the cells that the run wrote, so every case sees the same netlist.
    if {$part eq "cells"} {
        variable cells [cells_from $kit $sizes $netlist]
        if {$case ne ""} {
            lassign $case name select7 bit
            set case [dict create form cells select7 $select7 bit $bit]
            log "$kit [case_name $name $case]: [join [dict get [corners $kit] $name] { }]"
            dict for {key value} [run_case $kit $name $case $folder] {
                puts [expr {$key eq "moving_side" ? "$key = $value" : [figure $key $value]}]
            }
            return
        }
        set path [file join $folder cells.spice]
        set channel [open $path w]
        puts $channel [dict get $cells text]
        close $channel
        cells_study $kit $folder $jobs [list --kit $kit --part cells --netlist $path]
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
