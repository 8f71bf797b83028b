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

cleanupTests
