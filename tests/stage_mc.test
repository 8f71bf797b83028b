package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study stage_mc.tcl]
source [file join $root model additive.tcl]

set scratch [file join [tcltest::temporaryDirectory] stage_mc_[pid]]
file delete -force $scratch

# ngspice stand-in: crossing times for every copy, top output later by the given ps
proc fake_output {copies later {leave ""}} {
    set lines {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        foreach run {s_ref c_ref s_cond c_cond} {
            foreach edge {rise fall} base {300e-12 1800e-12} {
                set top [expr {$base + 60e-12 + $later * 1e-12}]
                set bottom [expr {$base + 60e-12}]
                foreach side {in top bottom} value [list $base $top $bottom] {
                    set name ${run}_${edge}_${side}_$copy
                    if {$name ne $leave} {
                        lappend lines "$name = $value"
                    }
                }
            }
        }
    }
    return [join $lines \n]
}

proc with_fake {output script} {
    rename spice::run spice::real_run
    proc spice::run {kit folder name deck} [list return $output]
    set code [catch {uplevel 1 $script} result]
    rename spice::run {}
    rename spice::real_run spice::run
    return -code $code $result
}

# MEASURES
test stage_mc-1.1 {a later top output gives a positive difference in every column} -body {
    with_fake [fake_output 3 2.5] {
        lassign [stage_mc::simulate sky130 tt 3 1 {25 1.8} {-40 1.62} $scratch] rows delays
    }
    lsort -unique [lmap value [lrange [lindex $rows 1] 1 end] {format %.6f $value}]
} -result 2.500000

test stage_mc-1.2 {an earlier top output gives a negative difference} -body {
    with_fake [fake_output 3 -1.5] {
        lassign [stage_mc::simulate sky130 tt 3 1 {25 1.8} {-40 1.62} $scratch] rows delays
    }
    lsort -unique [lmap value [lrange [lindex $rows 2] 1 end] {format %.6f $value}]
} -result -1.500000

test stage_mc-1.3 {the mean delays are taken from the input to the outputs} -body {
    with_fake [fake_output 3 2.0] {
        lassign [stage_mc::simulate sky130 tt 3 1 {25 1.8} {-40 1.62} $scratch] rows delays
    }
    format %.3f [stage_mc::mean [dict get $delays rise_ref]]
} -result 61.000

test stage_mc-1.4 {a missing measure fails} -body {
    with_fake [fake_output 3 1.0 c_cond_fall_bottom_2] {
        stage_mc::simulate sky130 tt 3 1 {25 1.8} {-40 1.62} $scratch
    }
} -returnCodes error -result {the stage Monte Carlo printed no c_cond_fall_bottom_2}

test stage_mc-1.5 {a failed measure in ngspice's output fails} -body {
    spice::check "[fake_output 3 1.0]\ns_ref_rise_top_0 = failed" run.log
} -returnCodes error -result {ngspice: s_ref_rise_top_0 = failed (in run.log)}

test stage_mc-1.6 {an error line in ngspice's output fails} -body {
    spice::check "a = 1\nError: no such vector v(x)" run.log
} -returnCodes error -result {ngspice: Error: no such vector v(x) (in run.log)}

test stage_mc-1.7 {a value printed twice fails} -body {
    spice::values "a = 1\nA = 2"
} -returnCodes error -result {ngspice printed a twice}

test stage_mc-1.8 {two copies are too few, three are enough} -body {
    set two [catch {with_fake [fake_output 2 1.0] {stage_mc::simulate sky130 tt 2 1 {25 1.8} {-40 1.62} $scratch}} message]
    set three [catch {with_fake [fake_output 3 1.0] {stage_mc::simulate sky130 tt 3 1 {25 1.8} {-40 1.62} $scratch}}]
    list $two $message $three
} -result {1 {the stage Monte Carlo needs at least 3 copies, not 2} 0}

test stage_mc-1.9 {copies run in chunks and are numbered on across them} -body {
    with_fake [fake_output 4 1.0] {
        lassign [stage_mc::simulate sky130 tt 10 1 {25 1.8} {-40 1.62} $scratch "" "" 4] rows delays
    }
    list [lmap row $rows {lindex $row 0}] [llength [dict get $delays rise_ref]]
} -result {{0 1 2 3 4 5 6 7 8 9} 20}

test stage_mc-1.10 {a given header without a seed line fails} -body {
    with_fake [fake_output 4 1.0] {
        stage_mc::simulate sky130 tt 4 1 {25 1.8} {-40 1.62} $scratch ".temp 25" "" 4
    }
} -returnCodes error -result {the header given has no '.option seed=' line}

test stage_mc-1.11 {each chunk gets a seed of its own} -body {
    set seeds {}
    rename spice::run spice::real_run
    proc spice::run {kit folder name deck} {
        regexp {\.option seed=(\S+)} $deck -> seed
        lappend ::seeds $seed
        return [fake_output 4 1.0]
    }
    catch {stage_mc::simulate sky130 tt 8 3 {25 1.8} {-40 1.62} $scratch ".option seed=3\n.temp 25" "" 4}
    rename spice::run {}
    rename spice::real_run spice::run
    set seeds
} -result {3000 3001}

# TABLE
test stage_mc-2.1 {the written table is read back by the model} -body {
    with_fake [fake_output 4 0.75] {
        lassign [stage_mc::simulate sky130 tt 4 7 {25 1.8} {-40 1.62} $scratch] rows delays
    }
    stage_mc::write [file join $scratch table.csv] sky130 tt 7 {25 1.8} {-40 1.62} $rows $delays
    set table [additive::read_table [file join $scratch table.csv]]
    llength [dict get $table rows]
} -result 4

# OPTIONS
test stage_mc-3.1 {an unknown option fails} -body {
    stage_mc::main {--kit sky130 --copy 3}
} -returnCodes error -result {unknown option --copy}

test stage_mc-3.2 {a condition needs a temperature and a supply} -body {
    stage_mc::main {--kit sky130 --condition -40 --out x --folder y}
} -returnCodes error -result {--reference and --condition each take a temperature and a supply}

test stage_mc-3.3 {a garbled seed fails} -body {
    stage_mc::main {--kit sky130 --condition {-40 1.62} --seed x1 --out x --folder y}
} -returnCodes error -result {'x1' is not a number}

test stage_mc-3.4 {a wrong kit fails} -body {
    stage_mc::main {--kit nokit --condition {-40 1.62} --out x --folder y}
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

# NGSPICE
test stage_mc-4.1 {three copies of the schematic in ngspice give every column} -body {
    lassign [stage_mc::simulate sky130 tt 3 5 {25 1.8} {-40 1.62} [file join $scratch ngspice]] rows delays
    list [llength $rows] [llength [lindex $rows 0]] [expr {[stage_mc::mean [dict get $delays rise_ref]] > 20}]
} -result {3 9 1}

file delete -force $scratch
cleanupTests
