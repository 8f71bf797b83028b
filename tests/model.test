package require tcltest
package require math::statistics
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model additive.tcl]
set cases [file join $root tests cases model]
set command [file join $root model additive.tcl]

# HELPERS
proc case {name} {
    file join $::cases $name
}

proc run_model {table args} {
    additive::run [dict create table [case $table] {*}$args]
}

# Exit status, standard output and standard error of the command line
proc command {args} {
    set status [catch {exec [info nameofexecutable] $::command {*}$args} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            return [list error $output]
        }
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    list 0 $output
}

proc population {table count seed {offsets {}} {arbiter_sigma 0} {delay_sigma 0} {drift_sigma 0} {tap_scale 1.0}} {
    if {![llength $offsets]} {
        set offsets [additive::zero_offsets]
    }
    additive::seed $seed
    additive::draw [additive::fit [dict get [additive::read_table [case $table]] rows]] $count $offsets \
        $arbiter_sigma $delay_sigma $drift_sigma $tap_scale
}

# Response strings of every instance at one condition
proc responses {instances challenges which feed_forward} {
    set codes [additive::codes $challenges]
    set index [expr {$which eq "reference" ? 0 : 1}]
    lmap instance $instances {
        lassign $instance reference condition arbiters final matched_reference matched_condition
        additive::bits [additive::deltas [lindex $instance $index] $arbiters [lindex $instance 4+$index] \
            $codes $feed_forward] $final
    }
}

proc ones {bits} {
    string length [string map {0 {}} $bits]
}

# Least and largest delta over every select pattern of a chain of any length
proc brute_force_bounds {straight crossed} {
    set stages [llength $straight]
    set least Inf
    set largest -Inf
    for {set pattern 0} {$pattern < (1 << $stages)} {incr pattern} {
        set delta 0.0
        for {set index 0} {$index < $stages} {incr index} {
            set delta [additive::stage $delta [expr {($pattern >> $index) & 1}] \
                [lindex $straight $index] [lindex $crossed $index]]
        }
        set least [expr {min($least, $delta)}]
        set largest [expr {max($largest, $delta)}]
    }
    list $least $largest
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# One instance with the same straight and crossed values in every stage
proc uniform_instance {straight crossed {arbiters {0 0 0 0}} {final 0} {matched {0 0 0 0}}} {
    set values [concat {*}[lrepeat 32 [list $straight $crossed]]]
    additive::instance $values $values $arbiters $final $matched $matched
}

set challenges_seed 0x9E3779B9
set pi [expr {acos(-1)}]

# CHALLENGE LFSR
test lfsr-1.1 {consecutive states from seed 1 by hand} -body {
    lfsr::states 1 7
} -result {1 3 6 13 27 54 109}

test lfsr-1.2 {every tap feeds bit 0 and no other bit does} -body {
    lmap state {0x80000000 0x00200000 0x00000002 0x00400000 0x40000000 0xFFFFFFFF} {
        format 0x%08X [lfsr::step $state]
    }
} -result {0x00000001 0x00400001 0x00000005 0x00800000 0x80000000 0xFFFFFFFE}

test lfsr-1.3 {no state repeats in the first 10000 steps} -body {
    lmap seed [list 1 $challenges_seed] {
        set states [lfsr::states $seed 10000]
        list [llength [lsort -unique -integer $states]] [expr {0 in $states}]
    }
} -result {{10000 0} {10000 0}}

test lfsr-1.4 {seed 0 fails} -body {
    lfsr::states 0 4
} -returnCodes error -result {LFSR seed 0 is the lock-up state of the challenge LFSR}

test lfsr-1.5 {seeds outside 32 bits or not integers fail, the largest passes} -body {
    list {*}[lmap seed {0x100000000 -1 seed 1.0} {catch {lfsr::states $seed 1}}] [lfsr::states 0xFFFFFFFF 1]
} -result {1 1 1 1 4294967295}

# RANDOM NUMBERS
test random-1.1 {splitmix64 gives the published sequence from state 0} -body {
    additive::seed 0
    lmap index {1 2 3} {format %016llx [additive::next64]}
} -result {e220a8397b1dcdaf 6e789e6aa1b965f4 06c45d188009454f}

test random-1.2 {normals repeat for a seed and have mean 0 and sigma 1} -body {
    additive::seed 5
    set first [additive::normals 20000]
    additive::seed 5
    set second [additive::normals 20000]
    # Standard errors are 0.007 for the mean and 0.005 for the sigma; 4 of each are allowed.
    list [expr {$first eq $second}] [near [stats::mean $first] 0 0.028] [near [stats::stdev $first] 1 0.02]
} -result {1 ok ok}

test random-1.3 {a model seed outside 64 bits fails} -body {
    list [catch {additive::seed -1}] [catch {additive::seed 0x10000000000000000}] [catch {additive::seed x}]
} -result {1 1 1}

# SIGN CONVENTIONS
test sign-1.1 {a straight stage adds its delay difference, a crossed one negates delta first} -body {
    list [additive::stage 3.0 0 1.0 10.0] [additive::stage 3.0 1 1.0 10.0]
} -result {4.0 7.0}

test sign-1.2 {the response is high only when delta plus offset is negative} -body {
    list [additive::decide -0.5 0] [additive::decide 0.5 0] [additive::decide 0.0 0] \
        [additive::decide -0.5 1.0] [additive::decide 0.5 -1.0]
} -result {1 0 0 0 1}

# constant.csv: straight 1 ps rising and 2 ps falling, crossed 10 and 20, at the condition 3, 4, 30, 40
test sign-2.1 {all straight with positive stages: delta is +48 ps and the bottom path wins} -body {
    set instance [lindex [population constant.csv 1 1] 0]
    list [additive::evaluate $instance reference 0 0] [additive::evaluate $instance condition 0 0]
} -result {{48.0 0 {0 0 0 0}} {112.0 0 {0 0 0 0}}}

test sign-2.2 {stage 1 sees the rising edge} -body {
    set instance [lindex [population constant.csv 1 1] 0]
    lindex [additive::evaluate $instance reference 1 0] 0
} -result 57.0

test sign-2.3 {a crossed last stage turns the race: delta is -26 ps and the top path wins} -body {
    set instance [lindex [population constant.csv 1 1] 0]
    lrange [additive::evaluate $instance reference 0x80000000 0] 0 1
} -result {-26.0 1}

test sign-2.4 {feed-forward crosses stage 8 of a block whose 6th-stage delta is negative} -body {
    set instance [uniform_instance -1.0 10.0]
    list [additive::evaluate $instance reference 0 1] [additive::evaluate $instance reference 0 0]
} -result {{16.0 0 {1 0 0 1}} {-32.0 1 {1 1 1 1}}}

test sign-2.5 {an intermediate arbiter decides on delta after stage 6, its offset in the same sense} -body {
    additive::evaluate [uniform_instance -1.0 10.0 {6.5 0 0 0}] reference 0 1
} -result {9.0 0 {0 1 0 0}}

test sign-2.6 {the matched delay lies between stages 7 and 8} -body {
    lindex [additive::evaluate [uniform_instance 1.0 0.0 {0 0 0 0} 0 {100.0 0 0 0}] reference 0x80 0] 0
} -result -83.0

test sign-2.7 {a final arbiter offset shifts the response with the same sense} -body {
    lrange [additive::evaluate [uniform_instance 1.0 0.0 {0 0 0 0} -40.0] reference 0 0] 0 1
} -result {32.0 1}

# BLOCK TABLES AGAINST STAGE BY STAGE
test path-1.1 {block-wise deltas equal the stage-by-stage evaluation, with every random part on} -body {
    set offsets [additive::zero_offsets]
    additive::seed 9
    foreach key {s_rise s_fall c_rise c_fall arbiter} {
        dict set offsets $key [additive::normals [llength [dict get $offsets $key]]]
    }
    dict set offsets final 0.7
    set instances [population rho090.csv 4 3 $offsets 3.0 4.0 2.0]
    set challenges [lfsr::states $challenges_seed 64]
    set codes [additive::codes $challenges]
    set worst 0.0
    set mismatches 0
    foreach instance $instances {
        lassign $instance reference condition arbiters final matched_reference matched_condition
        foreach feed_forward {0 1} {
            foreach which {reference condition} values [list $reference $condition] \
                matched [list $matched_reference $matched_condition] {
                set deltas [additive::deltas $values $arbiters $matched $codes $feed_forward]
                foreach challenge $challenges delta $deltas {
                    lassign [additive::evaluate $instance $which $challenge $feed_forward] expected response
                    set worst [expr {max($worst, abs($delta - $expected))}]
                    incr mismatches [expr {[additive::decide $delta $final] != $response}]
                }
            }
        }
    }
    list [expr {$worst < 1e-9}] $mismatches
} -result {1 0}

# STAGE TABLE
test table-1.1 {a missing table fails} -body {
    additive::read_table [case nofile.csv]
} -returnCodes error -match glob -result {stage table */nofile.csv: no such file}

test table-1.2 {a header with two columns swapped fails} -body {
    additive::read_table [case wrong_header.csv]
} -returnCodes error -match glob -result {*wrong_header.csv:6: header 'copy,s_fall_ref,s_rise_ref,*' is not 'copy,s_rise_ref,s_fall_ref,*'}

test table-1.3 {a value with a unit fails} -body {
    additive::read_table [case non_numeric.csv]
} -returnCodes error -match glob -result {*non_numeric.csv:8: s_fall_cond: '0.4ps' is not a number}

test table-1.4 {a row with 8 columns fails} -body {
    additive::read_table [case wrong_columns.csv]
} -returnCodes error -match glob -result {*wrong_columns.csv:8: 8 columns, expected 9}

test table-1.5 {NaN fails} -body {
    additive::read_table [case nan.csv]
} -returnCodes error -match glob -result {*nan.csv:8: c_fall_ref: 'NaN' is not a number}

test table-1.6 {a value beyond the double range fails} -body {
    additive::read_table [case infinite.csv]
} -returnCodes error -match glob -result {*infinite.csv:9: s_fall_cond: '1e400' is out of range}

test table-1.7 {a copy given twice fails} -body {
    additive::read_table [case duplicate_copy.csv]
} -returnCodes error -match glob -result {*duplicate_copy.csv:9: copy 1 given twice}

test table-1.8 {a table without its condition fails} -body {
    additive::read_table [case missing_condition.csv]
} -returnCodes error -match glob -result {stage table *missing_condition.csv: no '# condition' line}

test table-1.9 {2 copies fail} -body {
    additive::read_table [case two_copies.csv]
} -returnCodes error -match glob -result {stage table *two_copies.csv: 2 copies, a fit needs at least 3}

test table-1.10 {3 copies pass, with their metadata, and fit by hand} -body {
    set table [additive::read_table [case three_copies.csv]]
    set fit [additive::fit [dict get $table rows]]
    list [dict get $table metadata condition] [lindex [dict get $fit mean] 0] \
        [lindex [dict get $fit covariance] 0 0] [lindex [dict get $fit covariance] 0 2]
} -result {{-40 1.62} 2.0 1.0 0.125}

test table-1.11 {a singular covariance still factors, and an indefinite one fails} -body {
    set lower [additive::cholesky {{4.0 2.0 0.0} {2.0 1.0 0.0} {0.0 0.0 9.0}}]
    list $lower [catch {additive::cholesky {{1.0 2.0} {2.0 1.0}}} message] $message
} -result {{{2.0 0.0 0.0} {1.0 0.0 0.0} {0.0 0.0 3.0}} 1 {covariance is not positive semi-definite}}

# SYSTEMATIC OFFSETS
test offsets-1.1 {an offsets file is read key by key} -body {
    set offsets [additive::read_offsets [case offsets_equal.txt]]
    list [lsort -unique [dict get $offsets s_fall]] [llength [dict get $offsets c_rise]] [dict get $offsets final]
} -result {0.25 32 0.0}

test offsets-1.2 {a vector one short fails} -body {
    additive::read_offsets [case offsets_short.txt]
} -returnCodes error -match glob -result {*offsets_short.txt:1: 's_rise' has 31 values, expected 32}

test offsets-1.3 {a file without the final arbiter fails} -body {
    additive::read_offsets [case offsets_missing.txt]
} -returnCodes error -match glob -result {offsets *offsets_missing.txt: no 'final' line}

test offsets-1.4 {a missing offsets file fails} -body {
    run_model rho099.csv instances 2 challenges 1 offsets [case nofile.txt]
} -returnCodes error -match glob -result {offsets */nofile.txt: no such file}

# WORST SYSTEMATIC SKEW
test skew-1.1 {equal positive straight offsets: the largest, 32 times the offset, is the worst} -body {
    set straight [lrepeat 32 0.25]
    set crossed [lrepeat 32 0.0]
    list [additive::skew_bounds $straight $crossed] [additive::worst_skew $straight $crossed]
} -result {{-7.75 8.0} 8.0}

test skew-1.2 {equal negative straight offsets: the least is the worst} -body {
    set straight [lrepeat 32 -0.25]
    set crossed [lrepeat 32 0.0]
    list [additive::skew_bounds $straight $crossed] [additive::worst_skew $straight $crossed]
} -result {{-8.0 7.75} 8.0}

test skew-1.3 {the dynamic programme equals brute force over 256 challenges of 8 stages} -body {
    additive::seed 21
    set differences {}
    for {set trial 0} {$trial < 5} {incr trial} {
        set straight [additive::normals 8]
        set crossed [additive::normals 8]
        set exact [brute_force_bounds $straight $crossed]
        lappend differences [expr {max(abs([lindex $exact 0] - [lindex [additive::skew_bounds $straight $crossed] 0]), \
            abs([lindex $exact 1] - [lindex [additive::skew_bounds $straight $crossed] 1])) < 1e-12}]
    }
    set differences
} -result {1 1 1 1 1}

test skew-1.4 {each position takes the offset of the edge it sees} -body {
    set offsets [additive::zero_offsets]
    dict set offsets s_rise [lrepeat 32 1.0]
    lassign [additive::systematic $offsets] straight crossed
    list [lrange $straight 0 3] [additive::worst_skew $straight $crossed]
} -result {{1.0 0.0 1.0 0.0} 16.0}

# STATISTICS
test stats-1.1 {percentiles interpolate between order statistics, in any input order} -body {
    lmap percent {0 5 50 95 100} {format %.6g [stats::percentile {4 1 5 3 2} $percent]}
} -result {1 1.2 3 4.8 5}

test stats-1.2 {the 5th percentile is picked when it lies farther from 50} -body {
    format %.6g [stats::farther_tail {55 48 10 52 50} 50]
} -result 17.6

test stats-1.3 {the 95th percentile is picked when it lies farther from 50} -body {
    format %.6g [stats::farther_tail {90 48 45 52 50} 50]
} -result 82.4

test stats-1.4 {empty and one-value lists fail} -body {
    list [catch {stats::mean {}}] [catch {stats::percentile {} 50}] [catch {stats::stdev {3}}]
} -result {1 1 1}

test stats-1.5 {popcount of small and wide words} -body {
    list [stats::popcount 0] [stats::popcount 0b1011] [stats::popcount [expr {(1 << 200) + 1}]]
} -result {0 3 2}

# FIGURES FROM THE BITS
test figures-1.1 {each figure equals its definition on the response bits} -body {
    set instances [population rho090.csv 12 4 {} 2.0 3.0 1.0]
    set challenges [lfsr::states $challenges_seed 40]
    set figures [additive::figures $instances $challenges 1 [additive::zero_offsets]]
    set reference [responses $instances $challenges reference 1]
    set condition [responses $instances $challenges condition 1]

    set uniformity [lmap bits $reference {expr {100.0 * [ones $bits] / 40}}]
    set flips 0
    foreach first $reference second $condition {
        foreach a [split $first ""] b [split $second ""] {
            incr flips [expr {$a ne $b}]
        }
    }
    set distances {}
    for {set i 0} {$i < 12} {incr i} {
        for {set j [expr {$i + 1}]} {$j < 12} {incr j} {
            set count 0
            foreach a [split [lindex $reference $i] ""] b [split [lindex $reference $j] ""] {
                incr count [expr {$a ne $b}]
            }
            lappend distances [expr {100.0 * $count / 40}]
        }
    }
    set expected [dict create \
        uniformity_pct [stats::farther_tail $uniformity 50] \
        uniformity_mean_pct [stats::mean $uniformity] \
        interdie_hd_pct [stats::mean $distances] \
        interdie_hd_p5_pct [stats::percentile $distances 5] \
        interdie_hd_p50_pct [stats::percentile $distances 50] \
        interdie_hd_p95_pct [stats::percentile $distances 95] \
        ber_pct [expr {100.0 * $flips / (12 * 40)}]]
    lmap name [dict keys $expected] {
        if {abs([dict get $figures $name] - [dict get $expected $name]) < 1e-9} continue
        list $name [dict get $figures $name] [dict get $expected $name]
    }
} -result {}

test figures-1.2 {a population without spread fails instead of a zero chain sigma} -body {
    run_model constant.csv instances 2 challenges 4
} -returnCodes error -result {chain sigma is zero, so skew_ratio is undefined}

test figures-1.3 {a seed repeats its figures and another seed changes them} -body {
    set first [run_model rho099.csv instances 20 challenges 16 seed 7]
    set second [run_model rho099.csv instances 20 challenges 16 seed 7]
    set third [run_model rho099.csv instances 20 challenges 16 seed 8]
    list [expr {$first eq $second}] [expr {$first eq $third}]
} -result {1 0}

test figures-1.4 {arbiter and delay sigmas leave the stage draws as they were} -body {
    set plain [population rho099.csv 5 2]
    set random [population rho099.csv 5 2 {} 3.0 4.0 1.0]
    list [expr {[lmap instance $plain {lrange $instance 0 1}] eq [lmap instance $random {lrange $instance 0 1}]}] \
        [expr {[lindex $random 0 2] ne [lindex $plain 0 2]}]
} -result {1 1}

test figures-1.5 {arbiter offsets, matched delays and their drift follow their sigmas} -body {
    set instances [population rho099.csv 500 6 {} 3.0 4.0 1.5]
    set arbiters [concat {*}[lmap instance $instances {lindex $instance 2}]]
    set delays [concat {*}[lmap instance $instances {lindex $instance 4}]]
    set drifts [concat {*}[lmap instance $instances {
        lmap reference [lindex $instance 4] condition [lindex $instance 5] {expr {$condition - $reference}}
    }]]
    # 2000 values each: the sample sigma's standard error is 1.6 %, and 6 % is allowed.
    list [near [stats::stdev $arbiters] 3.0 0.18] [near [stats::stdev $delays] 4.0 0.24] \
        [near [stats::stdev $drifts] 1.5 0.09]
} -result {ok ok ok}

test figures-1.6 {a tap scale of 2 doubles the spread of stages 7 and 8 of each block and of no other} -body {
    set plain [population rho099.csv 300 8]
    set scaled [population rho099.csv 300 8 {} 0 0 0 2.0]
    set ratios {}
    foreach stage {6 7 8 9 15 16} {
        # two values a stage in the reference list: straight and crossed
        set index [expr {2 * ($stage - 1)}]
        set a [lmap instance $plain {lindex $instance 0 $index}]
        set b [lmap instance $scaled {lindex $instance 0 $index}]
        lappend ratios [format %.3f [expr {[stats::stdev $b] / [stats::stdev $a]}]]
    }
    set ratios
} -result {1.000 2.000 2.000 1.000 2.000 2.000}

test figures-1.7 {a negative tap scale fails} -body {
    run_model rho099.csv instances 4 challenges 4 tap-scale -1
} -returnCodes error -result {tap-scale: '-1.0' is negative}

# LIMITS
test limits-1.1 {1 instance fails, 2 pass} -body {
    list [catch {run_model rho099.csv instances 1 challenges 4} message] $message \
        [dict size [run_model rho099.csv instances 2 challenges 4]]
} -result {1 {instances '1' must be an integer of at least 2} 11}

test limits-1.2 {0 challenges fail, 1 passes} -body {
    list [catch {run_model rho099.csv instances 2 challenges 0} message] $message \
        [dict size [run_model rho099.csv instances 2 challenges 1]]
} -result {1 {challenges '0' must be an integer of at least 1} 11}

test limits-1.3 {LFSR seed 0 fails in a run} -body {
    run_model rho099.csv instances 2 challenges 1 lfsr-seed 0
} -returnCodes error -result {LFSR seed 0 is the lock-up state of the challenge LFSR}

test limits-1.4 {3 copies run, 2 fail} -body {
    list [dict size [run_model three_copies.csv instances 2 challenges 4]] \
        [catch {run_model two_copies.csv instances 2 challenges 4}]
} -result {11 1}

test limits-1.5 {a bad feed-forward word, a negative sigma and an unknown option fail} -body {
    list [catch {run_model rho099.csv feed-forward yes} first] $first \
        [catch {run_model rho099.csv delay-sigma -0.1} second] $second \
        [catch {run_model rho099.csv stages 16} third] $third
} -result {1 {feed-forward 'yes' must be on or off} 1 {delay-sigma: '-0.1' is negative} 1 {unknown option --stages}}

# COMMAND LINE
test command-1.1 {a run prints every figure as name = number} -body {
    lassign [command --table [case rho099.csv] --instances 10 --challenges 8 --feed-forward off] status output
    set names {}
    foreach line [split $output \n] {
        if {![regexp {^([a-z0-9_]+) = (-?[0-9]+\.[0-9]+)$} $line -> name value]} {
            return "unparsed line: $line"
        }
        lappend names $name
    }
    list $status $names
} -result {0 {uniformity_pct uniformity_mean_pct interdie_hd_pct interdie_hd_p5_pct interdie_hd_p50_pct interdie_hd_p95_pct ber_pct chain_sigma_ps skew_ratio final_sigma_ps last_constant_sigma_ps}}

test command-1.2 {a missing table exits 1 with its reason} -body {
    command --table [case nofile.csv]
} -match glob -result {1 {model/additive.tcl: stage table */nofile.csv: no such file}}

test command-1.3 {no arguments print the usage and exit 2} -body {
    command
} -match glob -result {2 {usage: tclsh model/additive.tcl --table FILE *}}

test command-1.4 {an option without its value fails} -body {
    command --table [case rho099.csv] --instances
} -result {1 {model/additive.tcl: option '--instances' has no value}}

test command-1.5 {equal offsets reach skew_ratio as 32 times the offset over the chain sigma} -body {
    lassign [command --table [case rho099.csv] --instances 20 --challenges 8 --offsets [case offsets_equal.txt]] status output
    set figures [dict create {*}[string map {= {}} $output]]
    list $status [near [expr {[dict get $figures skew_ratio] * [dict get $figures chain_sigma_ps]}] 8.0 0.01]
} -result {0 ok}

# HAND CHECKS OF THE PLAIN CHAIN
# rho099.csv and rho090.csv hold zero-mean independent stages of sigma 1 ps rising and 2 ps falling,
# with exact sample moments, so the chain sigma is sqrt(16 * 1 + 16 * 4) = sqrt(80) ps.
set chain_sigma [expr {sqrt(80.0)}]

test hand-1.1 {the plain chain's inter-die distance is 50 % and its chain sigma sqrt(80) ps} -body {
    set figures [run_model rho099.csv instances 300 challenges 128 feed-forward off]
    # With n of N = 300 instances high on one challenge, that challenge's mean pair distance is
    # n(N - n) / (N(N - 1)/2), which spreads by 1/(sqrt(2) N) = 0.24 % around 50 %; 1 % is allowed.
    # A sample sigma of 300 values spreads by 1/sqrt(2 * 299) = 4.1 %; 12 % is allowed, which
    # still fails a chain of rising (5.7 ps) or falling (11.3 ps) values only.
    list [near [dict get $figures interdie_hd_pct] 50 1] [near [dict get $figures interdie_hd_p50_pct] 50 2] \
        [expr {[dict get $figures interdie_hd_p5_pct] < 50 && [dict get $figures interdie_hd_p95_pct] > 50}] \
        [near [dict get $figures chain_sigma_ps] $chain_sigma [expr {0.12 * $chain_sigma}]]
} -result {ok ok 1 ok}

# Instances are independent, so a mean over N instances of any fraction q in [0, 1] spreads by at
# most sqrt(q(1 - q)/N); 3 times that is allowed. N = 3000 gives 1.1 % at q = 4.5 %.
proc flip_rate {table count} {
    set instances [population $table $count 31]
    set challenges [lfsr::states $::challenges_seed 16]
    set flips 0
    foreach first [responses $instances $challenges reference 0] second [responses $instances $challenges condition 0] {
        foreach a [split $first ""] b [split $second ""] {
            incr flips [expr {$a ne $b}]
        }
    }
    expr {double($flips) / ($count * 16)}
}

test hand-1.2 {BER of the plain chain is arccos(rho)/pi at rho 0.99 and 0.9} -body {
    lmap {table rho} {rho099.csv 0.99 rho090.csv 0.90} {
        set expected [expr {acos($rho) / $pi}]
        near [flip_rate $table 3000] $expected [expr {3 * sqrt($expected * (1 - $expected) / 3000)}]
    }
} -result {ok ok}

test hand-1.3 {a final arbiter offset of one chain sigma gives Phi(-1) ones} -body {
    set offsets [additive::zero_offsets]
    dict set offsets final [list $chain_sigma]
    set instances [population rho099.csv 3000 32 $offsets]
    set challenges [lfsr::states $challenges_seed 16]
    set total 0
    foreach bits [responses $instances $challenges reference 0] {
        incr total [ones $bits]
    }
    set expected [math::statistics::pnorm -1.0]
    near [expr {double($total) / (3000 * 16)}] $expected [expr {3 * sqrt($expected * (1 - $expected) / 3000)}]
} -result ok

# FEED-FORWARD
test feedforward-1.1 {ideal intermediate arbiters pull the distance below 30 %, most bits follow c30 xor c31} -body {
    set figures [run_model rho099.csv instances 300 challenges 128]
    set instances [population rho099.csv 300 1]
    set challenges [lfsr::states $challenges_seed 128]
    set equal 0
    foreach bits [responses $instances $challenges reference 1] {
        foreach bit [split $bits ""] challenge $challenges {
            incr equal [expr {$bit == ((($challenge >> 30) ^ ($challenge >> 31)) & 1)}]
        }
    }
    set fraction [expr {double($equal) / (300 * 128)}]
    list [expr {[dict get $figures interdie_hd_pct] < 30}] [expr {max($fraction, 1 - $fraction) > 0.8}]
} -result {1 1}


# ARBITER TABLES
proc run_parts {args} {
    additive::run [dict create table [case rho099_hashed.csv] instances 2 challenges 4 {*}$args]
}

test arbiter-1.1 {a missing arbiter table fails} -body {
    run_parts arbiters [case nofile.csv]
} -returnCodes error -match glob -result {arbiter table */nofile.csv: no such file}

test arbiter-1.2 {an empty arbiter table fails} -body {
    run_parts final [case arbiters_empty.csv]
} -returnCodes error -match glob -result {arbiter table */arbiters_empty.csv: no header line}

test arbiter-1.3 {a garbled balance point fails with its place} -body {
    run_parts arbiters [case arbiters_garbled.csv]
} -returnCodes error -match glob -result {*arbiters_garbled.csv:10: ref: '0.0ps' is not a number}

test arbiter-1.4 {arbiters behind another stage netlist fail} -body {
    run_parts final [case arbiters_other_netlist.csv]
} -returnCodes error -match glob -result {*arbiters_other_netlist.csv: arbiters behind another stage netlist (stage_hash 0123456789abcdef, the stage table's netlist_hash 5eed0000c0ffee)}

test arbiter-1.5 {arbiters at another condition fail} -body {
    run_parts arbiters [case arbiters_other_condition.csv]
} -returnCodes error -match glob -result {*arbiters_other_condition.csv: condition '100 1.98' is not the stage table's '-40 1.62'}

test arbiter-1.6 {a stage table without a netlist hash cannot take arbiters} -body {
    run_model rho099.csv instances 2 challenges 4 arbiters [case arbiters_two.csv]
} -returnCodes error -match glob -result {*arbiters_two.csv: the stage table */rho099.csv gives no netlist_hash, so the arbiters cannot be matched to its netlist}

test arbiter-1.7 {one copy fails, two pass} -body {
    list [catch {run_parts final [case arbiters_one_copy.csv]} message] $message \
        [dict size [run_parts final [case arbiters_two.csv]]]
} -match glob -result {1 {arbiter table */arbiters_one_copy.csv: 1 copies, a fit needs at least 2} 11}

test arbiter-1.8 {a table and a sigma for the same arbiters fail} -body {
    run_parts arbiters [case arbiters_two.csv] arbiter-sigma 1.0
} -returnCodes error -result {--arbiters and --arbiter-sigma both give the intermediate arbiters a random offset}

# Two copies (2, 3) and (0, -1) put every draw on cond = 2 ref - 1, so each arbiter moves to
# the condition by its own drift, ref - 1, whichever order the copies come in.
proc drawn_arbiters {table} {
    set stage [additive::read_table [case rho099_hashed.csv]]
    set part [additive::read_arbiter_table [case $table]]
    additive::seed 5
    set parts [dict create arbiters [additive::pair_fit [dict get $part rows]] final [additive::pair_fit [dict get $part rows]]]
    additive::draw [additive::fit [dict get $stage rows]] 200 [additive::zero_offsets] 0 0 0 1.0 $parts
}

test arbiter-2.1 {each drawn offset moves to the condition by its copy's own drift, in both orders} -body {
    lmap table {arbiters_two.csv arbiters_two_reversed.csv} {
        set worst 0.0
        set references {}
        foreach instance [drawn_arbiters $table] {
            lassign $instance reference condition arbiters final matched_reference matched_condition arbiters_condition final_condition
            foreach at_reference [list {*}$arbiters $final] at_condition [list {*}$arbiters_condition $final_condition] {
                set worst [expr {max($worst, abs($at_condition - (2 * $at_reference - 1)))}]
                lappend references $at_reference
            }
        }
        list [expr {$worst < 1e-9}] [near [stats::mean $references] 1.0 0.15] [near [stats::stdev $references] [expr {sqrt(2)}] 0.1]
    }
} -result {{1 ok ok} {1 ok ok}}

test arbiter-2.2 {the two orders of the copies draw the same offsets} -body {
    expr {[drawn_arbiters arbiters_two.csv] eq [drawn_arbiters arbiters_two_reversed.csv]}
} -result 1

test arbiter-2.3 {arbiter tables leave the stage draws, and a final table the intermediate draws, as they were} -body {
    set plain [run_parts instances 20 challenges 32]
    set stages [lmap instance [population rho099_hashed.csv 20 1] {lrange $instance 0 1}]
    additive::seed 1
    set stage [additive::read_table [case rho099_hashed.csv]]
    set part [dict get [additive::read_arbiter_table [case arbiters_two.csv]] rows]
    set with_final [additive::draw [additive::fit [dict get $stage rows]] 20 [additive::zero_offsets] 0 0 0 1.0 \
        [dict create final [additive::pair_fit $part]]]
    additive::seed 1
    set with_both [additive::draw [additive::fit [dict get $stage rows]] 20 [additive::zero_offsets] 0 0 0 1.0 \
        [dict create final [additive::pair_fit $part] arbiters [additive::pair_fit $part]]]
    list [expr {[lmap instance $with_final {lrange $instance 0 1}] eq $stages}] \
        [expr {[lmap instance $with_both {lrange $instance 0 1}] eq $stages}] \
        [expr {[lmap instance $with_final {lindex $instance 3}] eq [lmap instance $with_both {lindex $instance 3}]}]
} -result {1 1 1}

# The plain chain's delta is normal with sigma sqrt(80) ps (hand-1.1), so a constant final
# balance point b gives Phi(-b / sigma) ones: 41.15 % at +2 ps and 58.85 % at -2 ps. Twice the
# offset would give 32.8 %, and the other sign 58.85 %.
test arbiter-3.1 {a constant final offset shifts the mean uniformity as the chain's distribution says, either sign} -body {
    set sigma [expr {sqrt(80.0)}]
    lmap table {arbiters_late.csv arbiters_early.csv} offset {2.0 -2.0} {
        set figures [run_parts instances 2000 challenges 64 feed-forward off final [case $table]]
        near [dict get $figures uniformity_mean_pct] [expr {100 * [math::statistics::pnorm [expr {-$offset / $sigma}]]}] 1.5
    }
} -result {ok ok}

test arbiter-3.2 {the final offset's sigma is printed, and is zero without a table} -body {
    list [near [dict get [run_parts instances 400 challenges 4 final [case arbiters_two.csv]] final_sigma_ps] [expr {sqrt(2)}] 0.15] \
        [dict get [run_parts instances 10 challenges 4] final_sigma_ps]
} -result {ok 0.0}

# DELAY TABLES
proc delay_spread {table count {stage rho099_hashed.csv}} {
    set chain [additive::read_table [case $stage]]
    additive::polarity $chain $stage
    additive::seed 3
    set fit [additive::delay_fit [additive::read_table [case $table]] $count]
    set instances [additive::draw [additive::fit [dict get $chain rows]] 1500 [additive::zero_offsets] 0 0 0 1.0 \
        [dict create delay $fit]]
    stats::stdev [concat {*}[lmap instance $instances {lindex $instance 4}]]
}

# After stage 7 of an inverting chain the edge falls, so an inverting element starts on the
# falling column (2 ps) and alternates with the rising one (1 ps); a non-inverting element
# keeps the falling edge throughout.
test delay-1.1 {the delay sums its elements at the edge each one sees} -body {
    list [near [delay_spread rho099_hashed.csv 2] [expr {sqrt(5)}] 0.15] \
        [near [delay_spread rho099_hashed.csv 4] [expr {sqrt(10)}] 0.2] \
        [near [delay_spread rho099_non_inverting.csv 3] [expr {2 * sqrt(3)}] 0.2]
} -result {ok ok ok}

test delay-1.2 {an odd count of inverting elements fails, of non-inverting ones passes} -body {
    list [catch {additive::delay_fit [additive::read_table [case rho099_hashed.csv]] 3} message] $message \
        [dict exists [additive::delay_fit [additive::read_table [case rho099_non_inverting.csv]] 3] mean]
} -result {1 {an inverting delay element needs an even count, since an odd one inverts the blocks after it, not 3} 1}

test delay-1.3 {a delay table without a count, a count without a table and a table with a delay sigma fail} -body {
    lmap options [list [list delay [case rho099_hashed.csv]] {delay-elements 2} \
            [list delay [case rho099_hashed.csv] delay-elements 2 delay-sigma 1.0]] {
        catch {run_parts {*}$options} message
        set message
    }
} -result {{--delay and --delay-elements go together, the table of the element and a count of 1 or more} {--delay and --delay-elements go together, the table of the element and a count of 1 or more} {--delay and --delay-sigma or --delay-drift-sigma both give the matched delay a random part}}

test delay-1.4 {a delay element at another condition fails} -body {
    run_parts delay [case rho099_hot.csv] delay-elements 2
} -returnCodes error -match glob -result {*rho099_hot.csv: condition '100 1.98' is not the stage table's '-40 1.62'}

# DRAWN DELAY AND LAUNCH BUFFER
# Tables of study/delay_mc.tcl --cell: the delay's falling input (the edge out of stage 7) and
# the launch buffer's rising edge each spread 12 and 15 ps (sample sigma 3 ps times 4 and 5).
proc drawn_parts {args} {
    set table [additive::read_table [case rho099_hashed.csv]]
    set options [additive::check_options [dict create table [case rho099_hashed.csv] {*}$args]]
    additive::draw [additive::fit [dict get $table rows]] 3000 [additive::zero_offsets] 0 0 0 1.0 \
        [additive::parts $options $table]
}

test drawn-1.1 {the model draws each block's delay from the drawn delay's table at the race edge} -body {
    set instances [drawn_parts delay [case delay_cell.csv] delay-elements 1]
    set delays [concat {*}[lmap instance $instances {lindex $instance 4}]]
    near [stats::stdev $delays] 12.0 0.6
} -result ok

test drawn-1.2 {the model draws one launch skew an instance at the rising edge, at both conditions} -body {
    set instances [drawn_parts launch [case launch_cell.csv]]
    set reference [lmap instance $instances {lindex $instance 8 0}]
    set condition [lmap instance $instances {lindex $instance 8 1}]
    list [near [stats::stdev $reference] 15.0 0.75] [near [stats::stdev $condition] [expr {5.0 * sqrt(1.21 * 9.0 + 0.09 * 8 / 7)}] 0.9]
} -result {ok ok}

test drawn-1.3 {a launch skew enters stage 1, so a lone launch skew reaches the arbiter through the challenge's signs} -body {
    set values [lrepeat 64 0.0]
    set instance [additive::instance $values $values {0 0 0 0} 0.0 {0 0 0 0} {0 0 0 0} {} {} {2.5 -1.5}]
    list [lindex [additive::evaluate $instance reference 0 0] 0] [lindex [additive::evaluate $instance condition 1 0] 0]
} -result {2.5 1.5}

test drawn-1.4 {a missing delay table fails} -body {
    drawn_parts delay [case nofile.csv] delay-elements 1
} -returnCodes error -match glob -result {delay table */nofile.csv: no such file}

test drawn-1.5 {an empty delay table fails} -body {
    drawn_parts delay [case delay_empty.csv] delay-elements 1
} -returnCodes error -match glob -result {*delay_empty.csv: no header line}

test drawn-1.6 {a garbled delay table fails at its line} -body {
    drawn_parts delay [case delay_garbled.csv] delay-elements 1
} -returnCodes error -match glob -result {*delay_garbled.csv:15: rise_cond*}

test drawn-1.7 {a launch table of another cell, or of none, fails} -body {
    list [catch {drawn_parts launch [case delay_cell.csv]} first] $first [catch {drawn_parts launch [case launch_no_cell.csv]} second] $second
} -match glob -result {1 {launch table */delay_cell.csv: not a Monte Carlo of topsal_launch*} 1 {launch table */launch_no_cell.csv: not a Monte Carlo of topsal_launch*}}

test drawn-1.8 {a missing launch table fails} -body {
    drawn_parts launch [case nofile.csv]
} -returnCodes error -match glob -result {delay table */nofile.csv: no such file}

cleanupTests
