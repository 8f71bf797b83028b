package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study stage_mc.tcl]
source [file join $root model additive.tcl]

set scratch [file join [tcltest::temporaryDirectory] stage_mc_[pid]]
file delete -force $scratch

# ngspice stand-in: crossing times for every copy, top output later by the given ps and by
# step ps more for each further copy
proc fake_output {copies later {leave ""} {step 0}} {
    set lines {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        foreach run {s_ref c_ref s_cond c_cond} {
            foreach edge {rise fall} base {300e-12 1800e-12} {
                set top [expr {$base + 60e-12 + ($later + $copy * $step) * 1e-12}]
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
    with_fake [fake_output 4 0.75 "" 0.5] {
        lassign [stage_mc::simulate sky130 tt 4 7 {25 1.8} {-40 1.62} $scratch] rows delays
    }
    stage_mc::write [file join $scratch table.csv] sky130 tt 7 {25 1.8} {-40 1.62} $rows $delays
    set table [additive::read_table [file join $scratch table.csv]]
    list [llength [dict get $table rows]] [dict get $table metadata sigma_rise_ref_ps] [dict get $table metadata drift_fall]
} -result {4 0.645 0.000}

test stage_mc-2.2 {a table of a given netlist names it, and the model still reads it} -body {
    with_fake [fake_output 4 0.75 "" 0.5] {
        lassign [stage_mc::simulate sky130 tt 4 7 {25 1.8} {-40 1.62} $scratch] rows delays
    }
    stage_mc::write [file join $scratch extracted.csv] sky130 tt 7 {25 1.8} {-40 1.62} $rows $delays /cells/stage.spice
    set table [additive::read_table [file join $scratch extracted.csv]]
    list [llength [dict get $table rows]] [dict get $table metadata netlist]
} -result {4 /cells/stage.spice}

# Rows of three copies: column values by name, the others zero
proc rows {values} {
    set rows {}
    for {set copy 0} {$copy < 3} {incr copy} {
        set row [list $copy]
        foreach column $stage_mc::columns {
            lappend row [expr {[dict exists $values $column] ? [lindex [dict get $values $column] $copy] : 0.0}]
        }
        lappend rows $row
    }
    return $rows
}

# SPREAD
# Straight sigmas 1 and 3, crossed 2 and 1; the straight rising difference moves by 0, 0 and 3 ps.
set spread_rows [rows {
    s_rise_ref {0 1 2} c_rise_ref {0 2 4} s_rise_cond {0 1 5} c_rise_cond {0 2 4}
    s_fall_ref {0 3 6} c_fall_ref {0 1 2} s_fall_cond {0 3 6} c_fall_cond {0 1 2}
}]

test stage_mc-5.1 {the reference sigma is the rms of straight and crossed} -body {
    set spread [stage_mc::spread $spread_rows]
    list [format %.4f [dict get $spread sigma_rise_ref_ps]] [format %.4f [dict get $spread sigma_fall_ref_ps]]
} -result {1.5811 2.2361}

test stage_mc-5.2 {the drift is the sigma of the change over the reference sigma} -body {
    set spread [stage_mc::spread $spread_rows]
    list [format %.4f [dict get $spread drift_rise]] [format %.4f [dict get $spread drift_fall]]
} -result {0.7746 0.0000}

test stage_mc-5.3 {no spread at the reference fails} -body {
    stage_mc::spread [rows {s_rise_ref {1 1 1} c_rise_ref {2 2 2} s_fall_ref {0 1 2}}]
} -returnCodes error -result {the differences on the rise edge have no spread at the reference, so their drift is undefined}

test stage_mc-5.4 {two copies are too few for a spread} -body {
    stage_mc::spread [lrange $spread_rows 0 1]
} -returnCodes error -result {a spread needs at least 3 copies, not 2}

test stage_mc-5.5 {a copy with a value missing fails} -body {
    stage_mc::spread [lreplace $spread_rows 1 1 [lrange [lindex $spread_rows 1] 0 end-1]]
} -returnCodes error -result {copy 1 has 7 values, expected 8}

test stage_mc-5.6 {a garbled value fails} -body {
    stage_mc::spread [lreplace $spread_rows 2 2 [lreplace [lindex $spread_rows 2] 1 1 x2]]
} -returnCodes error -result {copy 2: 'x2' is not a number}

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
# Without mismatch every difference of the symmetric schematic is 0.0, and the spread fails. With it
# the sigmas come near those of the sizing note (6.9 ps rising, 2.7 ps falling).
test stage_mc-4.1 {three copies of the schematic in ngspice give every column, spread by mismatch} -body {
    lassign [stage_mc::simulate sky130 tt 3 5 {25 1.8} {-40 1.62} [file join $scratch ngspice]] rows delays
    set spread [stage_mc::spread $rows]
    list [llength $rows] [llength [lindex $rows 0]] [expr {[stage_mc::mean [dict get $delays rise_ref]] > 20}] \
        [expr {[dict get $spread sigma_rise_ref_ps] > 1.0}] [expr {[dict get $spread sigma_fall_ref_ps] > 0.5}]
} -result {3 9 1 1 1}

# The extracted devices are the kit's own models, so the seed draws their mismatch as on the
# schematic. Without it the copies are alike to the last digit and keep the layout's own skew.
test stage_mc-4.2 {the extracted stage is spread by mismatch and by nothing else} -body {
    set channel [open [file join $root tests cases stage_mc sky130_extracted.spice]]
    set cells [read $channel]
    close $channel
    set result {}
    foreach mismatch {0 1} {
        set header [spice::header sky130 tt 5 25 1.8 $mismatch]
        lassign [stage_mc::simulate sky130 tt 3 5 {25 1.8} {-40 1.62} [file join $scratch extracted_$mismatch] $header $cells] rows
        set column [lmap row $rows {lindex $row 1}]
        lappend result [expr {[stats::stdev $column] > 1.0}] [llength [lsort -unique $column]]
    }
    set result
} -result {0 1 1 3}

# EDGES OF A NON-INVERTING STAGE
# The output is measured on the edge that the stage gives it: the opposite edge of an inverting
# stage, the same edge of a buffered one.
proc out_edges {topology} {
    set sizes [netlist::load_sizes sky130]
    dict set sizes stage topology $topology
    foreach device {in_n in_p} {
        dict set sizes stage $device {w 0.42 l 0.15}
    }
    stage_mc::deck sky130 $sizes 1 "" ""
    set stage_mc::copies 1
    set lines [stage_mc::run_lines s 0 25 1.8]
    lmap edge {rise fall} {
        lindex [lsearch -inline -regexp $lines "s_${edge}_top_0 when"] end
    }
}

test stage_mc-6.1 {an inverting stage's output falls on the rising input} -body {
    out_edges tg
} -result {fall=1 rise=1}

test stage_mc-6.2 {a buffered stage's output rises on the rising input} -body {
    out_edges tg_buffered
} -result {rise=1 fall=1}

test stage_mc-6.3 {a table of buffered stages says so, and the model then gives every stage the rising edge} -body {
    set sizes_path [file join $root tests cases stage_mc sky130_buffered.tcl]
    with_fake [fake_output 4 0.75 "" 0.5] {
        lassign [stage_mc::simulate sky130 tt 4 7 {25 1.8} {-40 1.62} $scratch "" "" 8 $sizes_path] rows delays
    }
    stage_mc::write [file join $scratch buffered.csv] sky130 tt 7 {25 1.8} {-40 1.62} $rows $delays
    set table [additive::read_table [file join $scratch buffered.csv]]
    set polarity [additive::polarity $table buffered.csv]
    list [dict get $table metadata stage] $polarity [lmap stage {1 2 3} {additive::edge $stage}]
} -cleanup {
    set stage_mc::inverting 1
    additive::polarity {metadata {}} none
} -result {non-inverting 0 {rise rise rise}}

test stage_mc-6.4 {a table without a stage line is of inverting stages} -body {
    list [additive::polarity {metadata {kit sky130}} plain.csv] [lmap stage {1 2 3} {additive::edge $stage}]
} -result {1 {rise fall rise}}

test stage_mc-6.5 {a garbled stage line fails} -body {
    additive::polarity {metadata {stage sideways}} garbled.csv
} -returnCodes error -result {stage table garbled.csv: stage 'sideways' is not 'non-inverting'}

file delete -force $scratch
cleanupTests
