package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study reliability.tcl]

# POINTS
test reliability-1.1 {the four points of the ber row at 10 % low and high supply} -body {
    reliability::conditions sky130
} -result {cold_low {-40 1.62} cold_high {-40 1.98} hot_low {100 1.62} hot_high {100 1.98}}

test reliability-1.2 {the same on SG13G2} -body {
    dict get [reliability::conditions ihp] hot_high
} -result {100 1.32}

# WORST
test reliability-2.1 {the worst BER is found when it comes first} -body {
    reliability::worst {cold_low 5.1 cold_high 3.0 hot_low 4.9 hot_high 2.0}
} -result {cold_low 5.1}

test reliability-2.2 {the worst BER is found when it comes last} -body {
    reliability::worst {cold_low 3.0 cold_high 2.0 hot_low 4.9 hot_high 5.1}
} -result {hot_high 5.1}

test reliability-2.3 {a BER that is not a number fails} -body {
    reliability::worst {cold_low 3.0 cold_high x}
} -returnCodes error -result {BER at cold_high is not a number: 'x'}

test reliability-2.4 {no BER figures fail} -body {
    reliability::worst {}
} -returnCodes error -result {no BER figures}

# UNIFORMITY NOISE
test reliability-3.1 {a quarter of the challenges doubles the binomial sigma} -body {
    list [format %.4f [reliability::uniformity_binomial_pct 256]] [format %.4f [reliability::uniformity_binomial_pct 64]]
} -result {3.1250 6.2500}

test reliability-3.2 {no challenges fail} -body {
    reliability::uniformity_binomial_pct 0
} -returnCodes error -result {a challenge count of 1 or more is needed, not '0'}

# MODEL OUTPUT
test reliability-4.1 {a model run that prints no BER fails} -body {
    set folder [file join [tcltest::temporaryDirectory] reliability_[pid]]
    file mkdir $folder
    set table [file join $folder missing.csv]
    reliability::model $table {--instances 2 --challenges 4} on
} -returnCodes error -match glob -result {the model on missing.csv failed: *}

test reliability-4.2 {an unknown option fails} -body {
    reliability::main {--kit sky130 --samples 3}
} -returnCodes error -result {unknown option --samples}

test reliability-4.3 {an unknown kit fails} -body {
    reliability::main {--kit nokit}
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test reliability-4.4 {a count of no copies fails} -body {
    reliability::main {--kit sky130 --copies 0}
} -returnCodes error -result {--copies needs a whole number of 1 or more}

# STAGE NETLIST
set cases [file join $root tests cases reliability]

test reliability-5.1 {a netlist given reaches the stage Monte Carlo's command} -body {
    set options [dict create --corner tt --copies 64 --seed 101 --sizes "" \
        --netlist [reliability::netlist_file [file join $cases stage.spice]]]
    set command [reliability::stage_command sky130 $options /runs cold_low {-40 1.62}]
    list [lindex $command [lsearch -exact $command --netlist]+1] [lindex $command [lsearch -exact $command --condition]+1]
} -result [list [file join $cases stage.spice] {-40 1.62}]

test reliability-5.2 {without a netlist the command has none} -body {
    set command [reliability::stage_command sky130 {--corner tt --copies 64 --seed 101 --sizes "" --netlist ""} /runs hot_high {100 1.98}]
    lsearch -exact $command --netlist
} -result -1

test reliability-5.3 {a missing netlist fails before any run} -body {
    reliability::main [list --kit sky130 --netlist [file join $cases missing.spice] --folder /nonexistent/runs]
} -returnCodes error -result "netlist [file join $cases missing.spice]: no such file"

test reliability-5.4 {a folder given as the netlist fails} -body {
    reliability::main [list --kit sky130 --netlist $cases]
} -returnCodes error -result "netlist $cases: not a file"

test reliability-5.5 {a netlist without the stage subcircuit fails} -body {
    reliability::netlist_file [file join $cases no_stage.spice]
} -returnCodes error -result "netlist [file join $cases no_stage.spice]: no topsal_stage subcircuit"

# CACHED TABLES
proc cache_case {name seed hash rows} {
    set path [file join [tcltest::temporaryDirectory] reliability_[pid] $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# kit sky130\n# corner tt\n# seed $seed\n# condition -40 1.62\n# netlist_hash $hash"
    puts $channel "copy,ref,cond"
    for {set row 0} {$row < $rows} {incr row} {
        puts $channel "$row,0.1,0.2"
    }
    close $channel
    return $path
}

set wanted {corner tt seed 101 condition {-40 1.62} netlist_hash abc}

test reliability-6.1 {a table of the same corner, seed, condition and netlist and of the copies asked for is used again} -body {
    reliability::cached [cache_case same.csv 101 abc 3] $wanted 3
} -result 1

test reliability-6.2 {another seed, another netlist or fewer copies are run again} -body {
    list [reliability::cached [cache_case seed.csv 202 abc 3] $wanted 3] \
        [reliability::cached [cache_case hash.csv 101 abd 3] $wanted 3] \
        [reliability::cached [cache_case short.csv 101 abc 2] $wanted 3]
} -result {0 0 0}

test reliability-6.3 {a missing table, or one without the key, is run again} -body {
    list [reliability::cached [file join [tcltest::temporaryDirectory] reliability_[pid] none.csv] $wanted 3] \
        [reliability::cached [cache_case same.csv 101 abc 3] [dict merge $wanted {stage_hash abc}] 3]
} -result {0 0}

test reliability-6.4 {a count of arbiter copies below zero fails} -body {
    reliability::main {--kit sky130 --arbiter-copies -1}
} -returnCodes error -result {--arbiter-copies needs a whole number of 0 or more}

test reliability-6.5 {a stage netlist with a title line is named by its subcircuit, as the arbiter tables name it} -body {
    set path [file join $cases stage.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    expr {[reliability::stage_hash sky130 [list --netlist $path --sizes ""]] eq [spice::hash [spice::subcircuit $text topsal_stage]]
        && [spice::hash [spice::subcircuit $text topsal_stage]] ne [spice::hash $text]}
} -result 1

file delete -force [file join [tcltest::temporaryDirectory] reliability_[pid]]
# DRAWN CELLS
test reliability-5.1 {the drawn delay needs its tables' folder, the folder needs the drawn delay, and it is one element} -body {
    lmap options {{--delay-element drawn --delay-elements 1} {--cells tables --delay-elements 1} {--delay-element drawn --cells tables --delay-elements 2}} {
        catch {reliability::main [concat --kit sky130 $options]} message
        set message
    }
} -result {{--delay-element drawn and --cells go together, the drawn cells' tables and their folder} {--delay-element drawn and --cells go together, the drawn cells' tables and their folder} {the drawn delay is one element a block, not 2}}

test reliability-5.2 {every point needs its table of each drawn cell} -body {
    set folder [file join [tcltest::temporaryDirectory] reliability_cells_[pid]]
    file mkdir $folder
    foreach name {cold_low cold_high hot_low} {
        close [open [file join $folder topsal_delay_$name.csv] w]
    }
    list [catch {reliability::cell_tables $folder topsal_delay} message] [file tail [lindex $message end]] \
        [catch {reliability::cell_tables $folder topsal_launch}]
} -cleanup {
    file delete -force $folder
} -result {1 topsal_delay_hot_high.csv 1}

cleanupTests
