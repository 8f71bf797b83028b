package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study margin.tcl]
set cases [file join $root tests cases margin]
set command [file join $root study margin.tcl]

# HELPERS
proc case {name} {
    file join $::cases $name
}

# A wave of straight segments between corner points. Each signal is a list of
# {time value} pairs, and every signal is sampled at the union of all corner times.
proc wave {signals} {
    set times {}
    dict for {name points} $signals {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set wave [dict create time $times]
    dict for {name points} $signals {
        dict set wave $name [lmap time $times {at $points $time}]
    }
    return $wave
}

proc at {points time} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    if {$time <= $previous_time} {
        return $previous_value
    }
    foreach {corner value} [lrange $points 2 end] {
        if {$time <= $corner} {
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($corner - $previous_time)}]
        }
        set previous_time $corner
        set previous_value $value
    }
    return $previous_value
}

# Arbiter inputs that cross 0.9 V at 1.0 ns (top) and 1.0 ns plus race (bottom), on a 1.8 V
# supply, and outputs given as corner points, over 0 to 10 ns
proc arbiter_wave {race r rb} {
    set top {0 0 0.9e-9 0 1.1e-9 1.8 10e-9 1.8}
    set bottom [list 0 0 [expr {0.9e-9 + $race}] 0 [expr {1.1e-9 + $race}] 1.8 10e-9 1.8]
    wave [dict create a_t $top a_b $bottom r [concat $r 10e-9 [lindex $r end]] rb [concat $rb 10e-9 [lindex $rb end]]]
}

proc rounded {value {digits 6}} {
    format %.${digits}g $value
}

proc calls {skew} {
    incr ::calls
    expr {$skew > $::threshold ? $::above : -$::above}
}

# Exit status and output of the command line
proc command {args} {
    set status [catch {exec [info nameofexecutable] $::command {*}$args} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $output]
        }
        return [list [lindex $code 2] $output]
    }
    list 0 $output
}

# CROSSINGS
test crossing-1.1 {a crossing is interpolated between points, with its direction} -body {
    margin::crossings {0 1 2 3} {0 0.5 1 0} 0.75
} -result {{1.5 1} {2.25 -1}}

test crossing-1.2 {first and last crossing in one direction, and after a time} -body {
    set wave [wave {r {0 0 1 1 2 0 3 1 4 0}}]
    list [margin::crossing $wave r 0.5 1 first] [margin::crossing $wave r 0.5 1 last] \
        [margin::crossing $wave r 0.5 -1 first 2] [margin::crossing $wave r 0.5 1 first 1]
} -result {0.5 2.5 3.5 2.5}

test crossing-1.3 {no crossing in the asked direction fails} -body {
    margin::crossing [wave {r {0 0 1 1}}] r 0.5 -1 first
} -returnCodes error -result {r has no falling crossing of 0.5 V}

test crossing-1.4 {a crossing just before the time asked for is not counted} -body {
    margin::crossing [wave {r {0 0 1 1}}] r 0.5 1 first 0.5000001
} -returnCodes error -match glob -result {r has no rising crossing*}

# WAVE FILES
test wave-2.1 {an ngspice wave file with every column reads} -body {
    set wave [margin::read_wave [case wave_good.txt]]
    list [dict keys $wave] [dict get $wave time] [dict get $wave select]
} -result {{time a_t a_b r rb select xstage8.s_t d_t d_b e_t e_b} {0.000000000000e+00 1.000000000000e-10 2.000000000000e-10} {0.0e+00 0.0e+00 1.8e+00}}

test wave-2.2 {a missing wave file fails, as after an aborted run} -body {
    margin::read_wave [case no_such_wave.txt]
} -returnCodes error -match glob -result {no wave file *no_such_wave.txt}

test wave-2.3 {a short line fails} -body {
    margin::read_wave [case wave_garbled.txt]
} -returnCodes error -match glob -result {*wave_garbled.txt: unparsed line:*}

test wave-2.4 {a different column fails} -body {
    margin::read_wave [case wave_columns.txt]
} -returnCodes error -match glob -result {*wave_columns.txt: columns *v(sel)*}

test wave-2.5 {a value that is not a finite number fails} -body {
    margin::read_wave [case wave_nan.txt]
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test wave-2.6 {time running backwards fails} -body {
    margin::read_wave [case wave_backwards.txt]
} -returnCodes error -match glob -result {*time runs backwards*}

test wave-2.7 {a header alone fails} -body {
    margin::read_wave [case wave_empty.txt]
} -returnCodes error -match glob -result {*fewer than two points}

test wave-2.8 {a wave that ends before the stop time fails, one that reaches it passes} -body {
    set wave [margin::read_wave [case wave_good.txt]]
    list [margin::complete $wave 2e-10 good] [catch {margin::complete $wave 2.001e-10 short} message] $message
} -result {{} 1 {short ends at 2.000000000000e-10 s, before the transient's stop time 2.001e-10 s}}

# DECISION
test decision-3.1 {top first: r rises and rb stays low} -body {
    set found [margin::decision [arbiter_wave 0.03e-12 {0 0 1.2e-9 0 1.3e-9 1.8} {0 0}] 1.8]
    list [dict get $found sign] [rounded [dict get $found resolve]] [rounded [dict get $found race]] \
        [rounded [dict get $found first]]
} -result {1 2.5e-10 3e-14 1e-09}

test decision-3.2 {bottom first: the mirror image, measured from the bottom input} -body {
    set found [margin::decision [arbiter_wave -0.03e-12 {0 0} {0 0 1.2e-9 0 1.3e-9 1.8}] 1.8]
    list [dict get $found sign] [rounded [dict get $found resolve]] [rounded [dict get $found first]]
} -result {-1 2.5003e-10 9.9997e-10}

test decision-3.3 {an output that rises with the other and falls back later sets the settling time} -body {
    set r {0 0 1.2e-9 0 1.3e-9 1.8}
    set rb {0 0 1.2e-9 0 1.3e-9 1.4 2.0e-9 1.4 2.1e-9 0}
    set found [margin::decision [arbiter_wave 0 $r $rb] 1.8]
    list [dict get $found sign] [rounded [dict get $found settled]] [rounded [dict get $found peak]]
} -result {1 2.03571e-09 1.4}

test decision-3.4 {the loser falling back before the winner's last rise leaves the winner's time} -body {
    set r {0 0 1.2e-9 0 1.3e-9 1.8 1.4e-9 0 2.4e-9 0 2.5e-9 1.8}
    set rb {0 0 1.2e-9 0 1.3e-9 1.4 2.0e-9 1.4 2.1e-9 0}
    set found [margin::decision [arbiter_wave 0 $r $rb] 1.8]
    list [rounded [dict get $found settled]] [rounded [dict get $found peak]]
} -result {2.45e-09 1.4}

test decision-3.5 {the same two outputs exchanged give the other sign and the same time} -body {
    set r {0 0 1.2e-9 0 1.3e-9 1.8 1.4e-9 0 2.4e-9 0 2.5e-9 1.8}
    set rb {0 0 1.2e-9 0 1.3e-9 1.4 2.0e-9 1.4 2.1e-9 0}
    set found [margin::decision [arbiter_wave 0 $rb $r] 1.8]
    list [dict get $found sign] [rounded [dict get $found settled]]
} -result {-1 2.45e-09}

test decision-3.6 {outputs that end undecided fail} -body {
    margin::decision [arbiter_wave 0 {0 0 1.2e-9 0 1.3e-9 1.0} {0 0 1.2e-9 0 1.3e-9 0.7}] 1.8
} -returnCodes error -match glob -result {the arbiter is undecided at the end of the transient*}

test decision-3.7 {settling just inside the allowed part of the transient passes, just past it fails} -body {
    set inside [margin::decision [arbiter_wave 0 {0 0 7.95e-9 0 7.99e-9 1.8} {0 0}] 1.8]
    list [rounded [dict get $inside settled] 4] \
        [catch {margin::decision [arbiter_wave 0 {0 0 7.97e-9 0 8.05e-9 1.8} {0 0}] 1.8} message] $message
} -match glob -result {7.97e-09 1 {the arbiter settled at 8.01e-09 s, too near the end of the transient*}}

test decision-3.8 {an input that never crosses fails} -body {
    set wave [arbiter_wave 0 {0 0 1.2e-9 0 1.3e-9 1.8} {0 0}]
    dict set wave a_b [lrepeat [llength [dict get $wave time]] 0.0]
    margin::decision $wave 1.8
} -returnCodes error -result {a_b has no rising crossing of 0.9 V}

# BISECTION
test bisect-4.1 {a flip at 0.3 ps is found within the final bracket, in a fixed count of steps} -body {
    set ::calls 0
    set ::threshold 0.3
    set ::above 1
    lassign [margin::bisect calls -20 20 12] skew width
    list [expr {abs($skew - 0.3) <= $width / 2.0}] [rounded $width] $::calls
} -result {1 0.00976562 14}

test bisect-4.2 {the same flip with the signs the other way round} -body {
    set ::calls 0
    set ::threshold -7.1
    set ::above -1
    lassign [margin::bisect calls -20 20 16] skew width
    list [expr {abs($skew + 7.1) <= $width / 2.0}] $::calls
} -result {1 18}

test bisect-4.3 {a bracket whose ends decide alike fails} -body {
    set ::threshold 25
    set ::above 1
    margin::bisect calls -20 20 8
} -returnCodes error -result {both ends of the bracket -20 to 20 decide -1}

test bisect-4.4 {a count of no steps fails, one step runs} -body {
    set ::threshold 0.3
    set ::above 1
    set ::calls 0
    list [catch {margin::bisect calls -20 20 0} message] $message [lindex [margin::bisect calls -20 20 1] 1] $::calls
} -result {1 {bisection needs a count of steps of 1 or more, not '0'} 20.0 3}

test bisect-4.5 {a failed run stops the bisection} -body {
    margin::bisect {apply {skew {error "ngspice: failed"}}} -20 20 8
} -returnCodes error -result {ngspice: failed}

test bisect-4.6 {a decision other than 1 or -1 fails} -body {
    margin::bisect {apply {skew {expr {$skew > 0 ? 1 : 0}}}} -20 20 8
} -returnCodes error -result {a decision must be 1 or -1, not '0'}

test bisect-4.7 {an undecided latch in the middle stops the bisection at that skew} -body {
    set ::calls 0
    lassign [margin::bisect {apply {skew {incr ::calls; expr {$skew < -5 ? -1 : ($skew > 5 ? 1 : 0)}}}} -20 20 8] skew width
    list $skew $width $::calls
} -result {0.0 40 3}

test bisect-4.8 {an undecided latch at an end of the bracket fails} -body {
    margin::bisect {apply {skew {expr {$skew > 0 ? 1 : ($skew < -19 ? 0 : -1)}}}} -20 20 8
} -returnCodes error -result {a decision must be 1 or -1, not '0'}

# LENGTHENING
proc needs {length stop} {
    lappend ::stops [format %.3g $stop]
    if {$stop < $length} {
        return -code error -errorcode {MARGIN SHORT} "settled too near the end"
    }
    return "ran [format %.3g $stop]"
}

test lengthen-4.7 {a short transient is doubled up to the count of doublings} -body {
    set ::stops {}
    list [margin::lengthened {needs 16e-9} 4e-9 2] $::stops
} -result {{ran 1.6e-08} {4e-09 8e-09 1.6e-08}}

test lengthen-4.8 {one doubling too few fails with the last message} -body {
    set ::stops {}
    list [catch {margin::lengthened {needs 16e-9} 4e-9 1} message] $message $::stops
} -result {1 {settled too near the end, after 1 doublings of the transient} {4e-09 8e-09}}

test lengthen-4.10 {a transient still too short after every doubling is marked undecided} -body {
    set ::stops {}
    catch {margin::lengthened {needs 16e-9} 4e-9 1} message options
    dict get $options -errorcode
} -result {MARGIN UNDECIDED}

test lengthen-4.9 {any other error is not retried} -body {
    set ::stops {}
    list [catch {margin::lengthened {apply {stop {lappend ::stops $stop; error "ngspice failed"}}} 4e-9 2} message] \
        $message $::stops
} -result {1 {ngspice failed} 4e-9}

test lengthen-4.10 {an undecided or late arbiter is a short transient, a missing crossing is not} -body {
    set undecided [arbiter_wave 0 {0 0 1.2e-9 0 1.3e-9 1.0} {0 0 1.2e-9 0 1.3e-9 0.7}]
    set late [arbiter_wave 0 {0 0 7.97e-9 0 8.05e-9 1.8} {0 0}]
    set broken [arbiter_wave 0 {0 0 1.2e-9 0 1.3e-9 1.8} {0 0}]
    dict set broken a_t [lrepeat [llength [dict get $broken time]] 0.0]
    lmap wave [list $undecided $late $broken] {
        catch {margin::decision $wave 1.8} message options
        lindex [dict get $options -errorcode] 1
    }
} -result {SHORT SHORT {}}

# CONVERGENCE
test converged-5.1 {a difference just inside the tolerance passes, in both orders} -body {
    list [rounded [margin::converged balance -0.2650 -0.2679 0.003]] \
        [rounded [margin::converged balance -0.2679 -0.2650 0.003]]
} -result {0.0029 0.0029}

test converged-5.2 {a difference just past the tolerance fails} -body {
    margin::converged balance -0.2650 -0.2681 0.003
} -returnCodes error -result {balance does not converge: -0.265 at the step, -0.2681 at half the step, allowed 0.003}

test converged-5.3 {the other order fails alike} -body {
    margin::converged balance -0.2681 -0.2650 0.003
} -returnCodes error -match glob -result {balance does not converge*}

test converged-5.4 {a value that is not a number fails} -body {
    margin::converged balance -0.2650 NaN 0.003
} -returnCodes error -result {balance: 'NaN' is not a number}

# WORST CASES
test worst-6.1 {least and greatest of unequal values in both orders} -body {
    list [margin::least {120.5 98.25}] [margin::least {98.25 120.5}] \
        [margin::greatest {120.5 98.25}] [margin::greatest {98.25 120.5}]
} -result {98.25 98.25 120.5 120.5}

test worst-6.2 {no values fail} -body {
    list [catch {margin::least {}} one] $one [catch {margin::greatest {}} two] $two
} -result {1 {no values to take the least of} 1 {no values to take the greatest of}}

# INVERTER COUNT
test count-7.1 {the count is the least that holds at every corner, in both orders of the corners} -body {
    set right_a {slow {2 300 4 400 6 500} cold {2 250 4 350 6 450}}
    set right_b {cold {2 250 4 350 6 450} slow {2 300 4 400 6 500}}
    list [margin::choose_count $right_a {slow 450 cold 300}] [margin::choose_count $right_b {slow 450 cold 300}] \
        [margin::choose_count $right_a {slow 350 cold 400}]
} -result {6 6 6}

test count-7.2 {a right side equal to the left side does not hold, just above it does} -body {
    list [margin::choose_count {slow {2 300 4 400}} {slow 300}] \
        [margin::choose_count {slow {2 300.001 4 400}} {slow 300}]
} -result {4 2}

test count-7.3 {no count that holds fails} -body {
    margin::choose_count {slow {2 300 4 400}} {slow 400}
} -returnCodes error -result {no inverter count up to 4 meets the budget}

test count-7.4 {an odd count fails} -body {
    margin::choose_count {slow {2 300 3 350}} {slow 320}
} -returnCodes error -result {an odd inverter count (3) inverts the following blocks}

test count-7.5 {a corner on one side only fails} -body {
    list [catch {margin::choose_count {slow {2 300}} {slow 200 cold 200}} one] $one \
        [catch {margin::choose_count {slow {2 300} cold {2 300}} {slow 200}} two] $two
} -result {1 {no right side of the budget at corner cold} 1 {no left side of the budget at corner cold}}

test count-7.6 {a count missing at one corner fails} -body {
    margin::choose_count {slow {2 300 4 400} cold {2 300}} {slow 350 cold 350}
} -returnCodes error -result {no right side at corner cold for 4 inverters}

# SELECT PATH AND RIGHT SIDE
# r rises at 1.05 ns and falls at 5.05 ns, the select follows 200 and 350 ps later and the
# stage's own select 100 ps after that
set r {0 0 1.0e-9 0 1.1e-9 1.8 5.0e-9 1.8 5.1e-9 0}
set select_low {0 0 1.2e-9 0 1.3e-9 1.8 5.3e-9 1.8 5.5e-9 0}
set internal_low {0 0 1.3e-9 0 1.4e-9 1.8 5.4e-9 1.8 5.6e-9 0}

test select-8.1 {with the bit low the select follows r on both edges} -body {
    set wave [wave [dict create r $r select $select_low xstage8.s_t $internal_low]]
    dict map {edge delay} [margin::select_from_wave $wave 1.8 0 4e-9] {rounded $delay}
} -result {rise 200 internal_rise 300 fall 350 internal_fall 450}

test select-8.2 {with the bit high the select is r inverted} -body {
    set select_high {0 1.8 1.2e-9 1.8 1.3e-9 0 5.3e-9 0 5.5e-9 1.8}
    set internal_high {0 1.8 1.3e-9 1.8 1.4e-9 0 5.4e-9 0 5.6e-9 1.8}
    set wave [wave [dict create r $r select $select_high xstage8.s_t $internal_high]]
    dict map {edge delay} [margin::select_from_wave $wave 1.8 1 4e-9] {rounded $delay}
} -result {rise 200 internal_rise 300 fall 350 internal_fall 450}

test select-8.3 {a select that moves the wrong way fails} -body {
    set wave [wave [dict create r $r select {0 0 1.2e-9 0 1.3e-9 1.8 8.3e-9 1.8 8.5e-9 0} xstage8.s_t $internal_low]]
    set short [wave {r {0 0 1.0e-9 0 1.1e-9 1.8} select {0 0 1.2e-9 0 1.3e-9 1.8} xstage8.s_t {0 0}}]
    list [catch {margin::select_from_wave $wave 1.8 1 4e-9} message] $message \
        [catch {margin::select_from_wave $short 1.8 1 4e-9} other] $other
} -result {1 {the select moves only after the launch falls} 1 {select has no falling crossing of 0.9 V after 1.05e-09 s}}

test select-8.4 {a select that moves only after the launch falls fails} -body {
    set wave [wave [dict create r $r select {0 0 4.2e-9 0 4.3e-9 1.8 5.3e-9 1.8 5.5e-9 0} xstage8.s_t $internal_low]]
    margin::select_from_wave $wave 1.8 0 4e-9
} -returnCodes error -result {the select moves only after the launch falls}

test select-8.5 {a stage select that never follows fails} -body {
    set wave [wave [dict create r $r select $select_low xstage8.s_t {0 0}]]
    margin::select_from_wave $wave 1.8 0 4e-9
} -returnCodes error -result {xstage8.s_t has no rising crossing of 0.9 V after 1.25e-09 s}

test select-8.6 {the slowest arc to c and to the stage's select, whichever comes first in the list} -body {
    list [margin::select_of {rise_bit0 150 internal_rise_bit0 240 fall_bit1 170 internal_fall_bit1 230}] \
        [margin::select_of {fall_bit1 170 internal_fall_bit1 230 rise_bit0 150 internal_rise_bit0 240} internal] \
        [margin::right_of {stage_rise 120 stage_fall 110 delay_rise 400 delay_fall 420}] \
        [margin::right_of {stage_rise 110 stage_fall 120 delay_rise 420 delay_fall 400}]
} -result {170 240 510 510}

proc path_wave {e_top e_bottom} {
    wave [dict create \
        a_t {0 0 0.3e-9 0 0.5e-9 1.8 4.3e-9 1.8 4.5e-9 0} \
        a_b {0 0 0.31e-9 0 0.51e-9 1.8 4.31e-9 1.8 4.51e-9 0} \
        d_t {0 1.8 0.5e-9 1.8 0.6e-9 0 4.5e-9 0 4.6e-9 1.8} \
        d_b {0 1.8 0.52e-9 1.8 0.62e-9 0 4.52e-9 0 4.62e-9 1.8} \
        e_t $e_top e_b $e_bottom]
}

test right-8.7 {stage and delay run from the first of each pair, in both orders of the pair} -body {
    set early {0 1.8 1.0e-9 1.8 1.1e-9 0 5.2e-9 0 5.3e-9 1.8}
    set late {0 1.8 1.2e-9 1.8 1.3e-9 0 5.0e-9 0 5.1e-9 1.8}
    list [dict map {key value} [margin::right_from_wave [path_wave $early $late] 1.8 4e-9] {rounded $value}] \
        [dict map {key value} [margin::right_from_wave [path_wave $late $early] 1.8 4e-9] {rounded $value}]
} -result {{stage_rise 150 delay_rise 500 stage_fall 150 delay_fall 500} {stage_rise 150 delay_rise 500 stage_fall 150 delay_fall 500}}

test right-8.8 {a rising edge that reaches stage 8 only after the launch falls fails} -body {
    set late {0 1.8 4.1e-9 1.8 4.2e-9 0 5.2e-9 0 5.3e-9 1.8}
    margin::right_from_wave [path_wave $late $late] 1.8 4e-9
} -returnCodes error -result {the rising edge reaches stage 8 only after the launch falls}

# DECK
test deck-9.1 {the deck has two delay inverters a path for each count step and a stage load on all but the last} -body {
    set sizes [netlist::load_sizes sky130 [file join $root tests cases netlist sizes_fingers_at_min.tcl]]
    set deck [margin::deck sky130 $sizes "* header" 4]
    list [llength [regexp -all -inline -line {^Xdelay\d_[tb]_n } $deck]] \
        [llength [regexp -all -inline -line {^xload\d } $deck]] \
        [regexp -line {^xstage8 e_t e_b select } $deck] [regexp -line {^xarbiter a_t a_b r rb } $deck]
} -result {8 3 1 1}

test deck-9.2 {an odd count or none fails} -body {
    set sizes [netlist::load_sizes sky130 [file join $root tests cases netlist sizes_fingers_at_min.tcl]]
    list [catch {margin::deck sky130 $sizes "* header" 3} one] $one [catch {margin::deck sky130 $sizes "* header" 0} two]
} -result {1 {the matched delay needs an even count of 2 or more inverters, not '3'} 1}

# COMMAND LINE
test command-10.1 {an unknown kit fails before any run} -body {
    command --kit nokit
} -match glob -result {1 {study/margin.tcl: unknown kit 'nokit'*}}

test command-10.2 {no kit and an unknown option fail} -body {
    list [command] [command --kit sky130 --corner slow]
} -result {{1 {study/margin.tcl: --kit is required}} {1 {study/margin.tcl: unknown option --corner}}}

# DRAWN CELLS: NETLISTS
set scratch [file join $root build tests margin-[pid]]
file mkdir $scratch

test cells-11.1 {a netlist's subcircuits are read whole, by name, and the ports wired by name} -body {
    set cells [margin::cells_from sky130 {} [case cells_good.spice]]
    list [dict get $cells ports] [llength [regexp -all -inline -line {^\.ends} [dict get $cells text]]]
} -result {{topsal_stage {in_t in_b c out_t out_b vdd vss} topsal_arbiter {in_t in_b r rb vdd vss} topsal_ffxor {sel bit r rb vss vdd} topsal_delay {in_t in_b out_t out_b vdd vss}} 4}

test cells-11.2 {ports end at a parameter, and continuation lines count} -body {
    list [margin::subcircuit_ports ".subckt cell a B c w=1\n+ d"] \
        [margin::subcircuit_ports ".subckt cell a b params: w=1"] \
        [margin::subcircuit_ports ".subckt cell a\n+ b\n+ c\nX1 a b c model"]
} -result {{a b c} {a b} {a b c}}

test cells-11.3 {a netlist without topsal_delay fails} -body {
    margin::cells_from sky130 {} [case cells_no_delay.spice]
} -returnCodes error -match glob -result {netlist */cells_no_delay.spice has no subcircuit topsal_delay}

test cells-11.4 {a missing netlist fails} -body {
    margin::cells_from sky130 {} [case no_such_cells.spice]
} -returnCodes error -match glob -result {netlist */no_such_cells.spice: no such file}

test cells-11.5 {a device outside a subcircuit, an unclosed, a nested and a repeated subcircuit fail} -body {
    lmap name {cells_outside cells_unclosed cells_nested cells_twice} {
        catch {margin::cells_from sky130 {} [case $name.spice]} message
        lindex [split $message :] end
    }
} -result {{ Xstray r bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} { subcircuit topsal_delay has no .ends} { line 8 opens a subcircuit inside topsal_stage} { subcircuit topsal_arbiter is defined twice}}

test cells-11.6 {a cell with another port fails, and so does a stage without s_t} -body {
    list [catch {margin::cells_from sky130 {} [case cells_ports.spice]} one] [lindex [split $one :] end] \
        [catch {margin::cells_from sky130 {} [case cells_no_select.spice]} two] [lindex [split $two :] end]
} -result {1 { topsal_ffxor has the ports 'out bit r rb vss vdd', not 'r rb bit sel vdd vss' in some order} 1 { topsal_stage has no net s_t, to which the budget is also counted}}

test cells-11.7 {the schematic writer gives all four cells} -body {
    set sizes [netlist::load_sizes sky130]
    dict keys [dict get [margin::cells_from sky130 $sizes ""] ports]
} -result {topsal_stage topsal_arbiter topsal_ffxor topsal_delay}

test cells-11.8 {the deck puts the XOR between the arbiter and stage 8 and the delay between stages 7 and 8} -body {
    set deck [margin::cells_deck [margin::cells_from sky130 {} [case cells_good.spice]] "* header"]
    lmap pattern {{^xffxor select bit r rb vss vdd topsal_ffxor$} {^xarbiter a_t a_b r rb vdd vss topsal_arbiter$}
            {^xstage7 a_t a_b c7 d_t d_b vdd vss topsal_stage$} {^xdelay d_t d_b e_t e_b vdd vss topsal_delay$}
            {^xstage8 e_t e_b select o_t o_b vdd vss topsal_stage$} {^vselect7 c7 0 \{select7\*vdd\}$} {^xload} {select_path}} {
        regexp -line $pattern $deck
    }
} -result {1 1 1 1 1 1 0 0}

test cells-11.9 {a run's control sets stage 7's select only where the run gives it} -body {
    set settings {tmax 0.2p}
    set cells [margin::control [list [margin::race_run top 0.03 4e-9 {form cells bit 1 select7 1}]] $settings]
    set plain [margin::control [list [margin::race_run top 0.03 4e-9]] $settings]
    list [regexp -line {^alterparam select7=1$} $cells] [regexp -line {^alterparam bit=1$} $cells] \
        [regexp {select7} $plain] [regexp -line {^alterparam bit=0$} $plain] \
        [margin::form {form cells bit 0 select7 0}] [margin::form {}]
} -result {1 1 0 1 cells 2}

# DRAWN CELLS: FIGURES OF A RACE
# On a 1.8 V supply the arbiter's inputs cross at 1.0 ns, stage 7's outputs fall through
# 0.9 V at 1.15 and 1.16 ns and stage 8's inputs at 1.65 and 1.66 ns. r crosses at 1.25 ns.
proc race_wave {race r rb select internal {e_t {0 1.8 1.6e-9 1.8 1.7e-9 0}} {e_b {0 1.8 1.61e-9 1.8 1.71e-9 0}}} {
    set signals [dict create a_t {0 0 0.9e-9 0 1.1e-9 1.8 10e-9 1.8} \
        a_b [list 0 0 [expr {0.9e-9 + $race}] 0 [expr {1.1e-9 + $race}] 1.8 10e-9 1.8]]
    foreach {name points} [list r $r rb $rb select $select xstage8.s_t $internal d_t {0 1.8 1.1e-9 1.8 1.2e-9 0} \
            d_b {0 1.8 1.11e-9 1.8 1.21e-9 0} e_t $e_t e_b $e_b] {
        dict set signals $name [concat $points 10e-9 [lindex $points end]]
    }
    wave $signals
}

set r_up {0 0 1.2e-9 0 1.3e-9 1.8}
set low {0 0}

proc figures {found} {
    dict map {key value} [dict remove $found first settled race] {rounded $value}
}

test race-12.1 {bit low, top first: the select follows r and moves} -body {
    figures [margin::race_figures [race_wave 0.03e-12 $r_up $low {0 0 1.4e-9 0 1.5e-9 1.8} {0 0 1.5e-9 0 1.6e-9 1.8}] 1.8 0]
} -result {sign 1 resolve 2.5e-10 peak 0 excursion 1.8 moves 1 arc 200 arc_internal 300 stage 150 delay 500 right 650}

test race-12.2 {bit high, top first: the select rests high and falls, so it moves} -body {
    figures [margin::race_figures [race_wave 0.03e-12 $r_up $low {0 1.8 1.4e-9 1.8 1.5e-9 0} {0 1.8 1.5e-9 1.8 1.6e-9 0}] 1.8 1]
} -result {sign 1 resolve 2.5e-10 peak 0 excursion 1.8 moves 1 arc 200 arc_internal 300 stage 150 delay 500 right 650}

test race-12.3 {bit high, bottom first: the select stays high, and its dip is the excursion} -body {
    set found [margin::race_figures [race_wave -0.03e-12 {0 0 1.2e-9 0 1.25e-9 0.4 1.3e-9 0} $r_up \
        {0 1.8 1.4e-9 1.8 1.45e-9 1.5 1.5e-9 1.8} {0 1.8}] 1.8 1]
    list [dict get $found sign] [dict get $found moves] [rounded [dict get $found excursion]] [dict exists $found arc] \
        [rounded [dict get $found right]]
} -result {-1 0 0.3 0 650.03}

test race-12.4 {a select resting at the other level, or ending at the wrong one, fails} -body {
    set rests_high [race_wave 0.03e-12 $r_up $low {0 1.8 1.4e-9 1.8 1.5e-9 0} {0 1.8 1.5e-9 1.8 1.6e-9 0}]
    set stays_low [race_wave 0.03e-12 $r_up $low {0 0} {0 0}]
    list [catch {margin::race_figures $rests_high 1.8 0} one] $one [catch {margin::race_figures $stays_low 1.8 0} two] $two
} -result {1 {the select rests high with the bit low} 1 {the select ends low with r high and the bit low}}

test race-12.5 {a select that settles just after r passes, just before it fails} -body {
    set after [race_wave 0.03e-12 $r_up $low {0 0 1.2001e-9 0 1.3001e-9 1.8} {0 0 1.3e-9 0 1.4e-9 1.8}]
    set before [race_wave 0.03e-12 $r_up $low {0 0 1.1999e-9 0 1.2999e-9 1.8} {0 0 1.3e-9 0 1.4e-9 1.8}]
    list [rounded [dict get [margin::race_figures $after 1.8 0] arc] 3] \
        [catch {margin::race_figures $before 1.8 0} message] $message
} -result {0.1 1 {the select settles before r, or stage 8's s_t before the select}}

test race-12.6 {the right side runs from the first edge of each pair, in both orders of the pair} -body {
    set early {0 1.8 1.6e-9 1.8 1.7e-9 0}
    set late {0 1.8 1.8e-9 1.8 1.9e-9 0}
    set select {0 0 1.4e-9 0 1.5e-9 1.8}
    set internal {0 0 1.5e-9 0 1.6e-9 1.8}
    lmap pair [list [list $early $late] [list $late $early]] {
        rounded [dict get [margin::race_figures [race_wave 0.03e-12 $r_up $low $select $internal {*}$pair] 1.8 0] right]
    }
} -result {650 650}

test race-12.7 {a first edge is taken in either direction, and a node that never moves fails} -body {
    set wave [wave {up {0 0 1e-9 0 2e-9 1.8} down {0 1.8 0.5e-9 1.8 1.5e-9 0} still {0 0.2}}]
    list [rounded [margin::first_edge $wave {up down} 0.9]] [rounded [margin::first_edge $wave {down up} 0.9]] \
        [catch {margin::first_edge $wave {up still} 0.9} message] $message
} -result {1e-09 1e-09 1 {still never crosses 0.9 V}}

test race-12.9 {a stage 8 input that has not moved by the transient's end asks for a longer transient, and the doubled one serves} -body {
    set short [wave {d {0 0 1e-9 0 2e-9 1.8} e {0 1.8 4e-9 1.8}}]
    set long [wave {d {0 0 1e-9 0 2e-9 1.8} e {0 1.8 4e-9 1.8 6e-9 0}}]
    set count 0
    proc figures_of {stop} {
        incr ::count
        set wave [expr {$stop > 4e-9 ? $::long : $::short}]
        margin::first_edge $wave {e} 0.9
    }
    list [catch {margin::first_edge $short {e} 0.9} message options] [dict get $options -errorcode] \
        [rounded [margin::lengthened figures_of 4e-9 2]] $count
} -result {1 {MARGIN SHORT} 5e-09 2}

test race-12.8 {the moving sign is the one that moves the select; both or neither fails} -body {
    list [margin::moving_side {top {moves 1} bottom {moves 0}}] [margin::moving_side {top {moves 0} bottom {moves 1}}] \
        [catch {margin::moving_side {top {moves 1} bottom {moves 1}}} one] $one \
        [catch {margin::moving_side {top {moves 0} bottom {moves 0}}} two] $two
} -result {{top bottom} {bottom top} 1 {the select moves in both signs of the race} 1 {the select moves in neither sign of the race}}

# DRAWN CELLS: RESULTS AND REPORT
proc result_file {folder margin internal {hash abc}} {
    file mkdir $folder
    set result {}
    foreach key $margin::result_keys {
        dict set result $key 1.5
    }
    dict set result moving_side top
    dict set result margin_ps $margin
    dict set result margin_internal_ps $internal
    dict set result cells_hash $hash
    margin::write_result [file join $folder result.txt] $result
    file join $folder result.txt
}

test result-13.1 {a result reads back without its hash} -body {
    set path [result_file [file join $scratch read] 80.5 -20.25]
    set result [margin::read_result $path abc]
    list [dict get $result margin_ps] [dict get $result moving_side] [dict exists $result cells_hash]
} -result {80.5 top 0}

test result-13.2 {a missing, garbled, incomplete, unfinished or foreign result fails} -body {
    set folder [file join $scratch bad]
    file mkdir $folder
    set garbled [file join $folder garbled.txt]
    set channel [open $garbled w]
    puts $channel "margin_ps \{80"
    close $channel
    set short [result_file [file join $folder short] 80 70]
    set channel [open $short w]
    puts $channel "margin_ps 80 cells_hash abc"
    close $channel
    set nan [result_file [file join $folder nan] NaN 70]
    set foreign [result_file [file join $folder foreign] 80 70 other]
    lmap path [list [file join $folder none.txt] $garbled $short $nan $foreign] {
        catch {margin::read_result $path abc} message
        lrange [split $message] 1 end
    }
} -match glob -result {{result *none.txt} {is not a list of names and figures} {has no balance_skew_ps} {margin_ps 'NaN' is not a finite number} {comes from other cells than the run's}}

test result-13.3 {the worst margins over the cases, with unequal values in both orders} -body {
    lmap values {{slow_a 80 cold_b 40.5} {cold_b 40.5 slow_a 80} {slow_a -12 cold_b 3}} {
        margin::worst $values
    }
} -result {{cold_b 40.5} {cold_b 40.5} {slow_a -12}}

test result-13.4 {the report takes each case's figures and its worst margins, whichever corner holds them} -body {
    set units {}
    foreach name {slow cold} margin {312.5 80.25} internal {-10 40} {
        set case {form cells select7 1 bit 0}
        set folder [file join $scratch report $name]
        result_file $folder $margin $internal
        lappend units [list $name $case $folder]
    }
    set lines [margin::cells_report sky130 $units abc]
    lmap pattern {{^slow_select7_1_bit_0_margin_ps = 312.5$} {^cold_select7_1_bit_0_moving_side = top$}
            {^worst_margin_ps = 80.25$} {^worst_margin_case = cold_select7_1_bit_0$}
            {^worst_margin_internal_ps = -10$} {^worst_margin_internal_case = slow_select7_1_bit_0$}} {
        regexp -line $pattern [join $lines \n]
    }
} -result {1 1 1 1 1 1}

test result-13.5 {a case without its result fails the report} -body {
    set units [list [list slow {form cells select7 0 bit 1} [file join $scratch report empty]]]
    margin::cells_report sky130 $units abc
} -returnCodes error -match glob -result {no result *empty/result.txt}

test command-10.3 {the drawn cells' options are refused with the stand-ins, and checked} -body {
    list [command --kit sky130 --part all --netlist [case cells_good.spice]] \
        [command --kit sky130 --part wide] [command --kit sky130 --part cells --jobs 0] \
        [command --kit sky130 --part cells --case {warm 0 1}]
} -result {{1 {study/margin.tcl: --netlist serves only --part cells}} {1 {study/margin.tcl: --part is all, left or cells, not 'wide'}} {1 {study/margin.tcl: --jobs is a count of 1 or more, not '0'}} {1 {study/margin.tcl: --case is a corner (slow or cold), stage 7's select and the bit, not 'warm 0 1'}}}

test command-10.4 {a netlist without topsal_delay fails before any run} -body {
    set folder [file join $scratch no_delay]
    list [command --kit sky130 --netlist [case cells_no_delay.spice] --folder $folder] [file exists [file join $folder slow]]
} -match glob -result {{1 {study/margin.tcl: netlist */cells_no_delay.spice has no subcircuit topsal_delay}} 0}

test command-10.5 {a failed worker fails the run and names its folder, after the others end} -body {
    set folder [file join $scratch unrunnable]
    lassign [command --kit sky130 --netlist [case cells_unrunnable.spice] --jobs 2 --folder $folder] status message
    list $status $message [lsort [glob -tails -directory [file join $folder slow] *]]
} -match glob -result {1 {study/margin.tcl: the worker in */unrunnable/slow/select7_0_bit_0 failed: *ngspice*} {select7_0_bit_0 select7_0_bit_1}}

file delete -force $scratch

cleanupTests
