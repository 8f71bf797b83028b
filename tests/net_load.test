package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study net_load.tcl]
set cases [file join $root tests cases net_load]
set command [file join $root study net_load.tcl]

# LOADS
# in_b: 12 + 6 + 2 = 20 aF, in_t: 10 + 5 + 2 = 17 aF
test net_load-1.1 {each net sums its capacitors to every other net} -body {
    set loads [net_load::loads [file join $cases pair.spice]]
    list [format %.2f [dict get $loads in_b]] [format %.2f [dict get $loads in_t]]
} -result {20.00 17.00}

test net_load-1.2 {the difference of the heavier less the lighter is positive} -body {
    format %.2f [net_load::difference [net_load::loads [file join $cases pair.spice]] in_b in_t]
} -result 3.00

test net_load-1.3 {the other order gives the opposite sign} -body {
    format %.2f [net_load::difference [net_load::loads [file join $cases pair.spice]] in_t in_b]
} -result -3.00

# FAILURES
test net_load-2.1 {a missing netlist fails} -body {
    net_load::loads [file join $cases none.spice]
} -returnCodes error -match glob -result {*none.spice: no such file}

test net_load-2.2 {a capacitor line that does not parse fails} -body {
    net_load::loads [file join $cases garbled.spice]
} -returnCodes error -match glob -result {*garbled.spice:6: unparsed capacitor*}

test net_load-2.3 {a netlist without capacitors fails} -body {
    net_load::loads [file join $cases empty.spice]
} -returnCodes error -match glob -result {*empty.spice: no capacitors}

test net_load-2.4 {a net that the netlist does not load fails} -body {
    net_load::difference [net_load::loads [file join $cases pair.spice]] in_t out_t
} -returnCodes error -result {no capacitance on net 'out_t'}

test net_load-2.5 {the command fails on an odd list of nets} -body {
    list [catch {exec tclsh $command [file join $cases pair.spice] in_t} message] $message
} -match glob -result {1 {net_load: usage:*}}

test net_load-2.6 {the command prints the pair's difference} -body {
    exec tclsh $command [file join $cases pair.spice] in_b in_t
} -result {in_b 20.00 in_t 17.00 difference 3.00}

cleanupTests
