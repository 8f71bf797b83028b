package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study stage_cost.tcl]
set cases [file join $root tests cases stage_cost]

proc cost {kit path key} {
    set sizes [netlist::load_sizes $kit $path]
    format %.2f [dict get [stage_cost::tally $kit [netlist::stage $kit $sizes]] $key]
}

# HAND SUM
# Per half: four mux devices with two switched junctions each, 2 x 0.42 x (0.633 + 0.534) fF
# twice, is 1.961 fF, and half of them conduct, adding (0.67 - 0.633) and (0.67 - 0.534) fF/um
# on both terminals, 2 x 0.42 x (0.037 + 0.136) = 0.145 fF; the output inverter's gates
# 0.84 x (1.50 + 1.135), drains 0.84 x (0.633 + 0.534) and doubled overlaps
# 2 x 0.84 x (0.48 + 0.074) are 4.124 fF. Two halves are 12.46 fF, 40.37 fJ at 1.8 V.
test stage_cost-1.1 {the switched capacitance of the 0.84 um SKY130 stage is the hand sum} -body {
    cost sky130 [file join $cases sky130_tg.tcl] capacitance_ff
} -result 12.46

test stage_cost-1.2 {its energy at 1.8 V} -body {
    cost sky130 [file join $cases sky130_tg.tcl] energy_fj
} -result 40.37

test stage_cost-1.3 {its device area, w (l + 2 x 0.29) summed} -body {
    cost sky130 [file join $cases sky130_tg.tcl] area_um2
} -result 7.36

test stage_cost-1.4 {the select nets are quiet and the path nets are not} -body {
    lmap net {s_t sb_b c vdd vss in_t m_b out_t straight_xn_t a_b} {sizing::path_quiet $net}
} -result {1 1 1 1 1 0 0 0 0 0}

# BAD INPUT
test stage_cost-2.1 {a device line without w= fails} -body {
    stage_cost::tally sky130 "Xa out in vss vss sky130_fd_pr__nfet_01v8 l=0.15"
} -returnCodes error -result {no w= in: Xa out in vss vss sky130_fd_pr__nfet_01v8 l=0.15}

test stage_cost-2.2 {a model of another kit fails} -body {
    stage_cost::tally sky130 "Xa out in vss vss sg13_lv_nmos w=1 l=0.15"
} -returnCodes error -result {model 'sg13_lv_nmos' is neither of the kit's devices: Xa out in vss vss sg13_lv_nmos w=1 l=0.15}

test stage_cost-2.3 {a truncated device line fails} -body {
    stage_cost::tally sky130 "Xa out in vss"
} -returnCodes error -result {an unreadable device line: Xa out in vss}

test stage_cost-2.4 {a netlist without devices fails} -body {
    stage_cost::tally sky130 ".subckt topsal_stage in_t in_b c out_t out_b vdd vss\n.ends"
} -returnCodes error -result {the netlist has no devices of kit 'sky130'}

test stage_cost-2.5 {an unknown kit fails} -body {
    stage_cost::main {--kit nokit}
} -returnCodes error -match glob -result {*nokit*}

test stage_cost-2.6 {an unknown stage topology fails} -body {
    netlist::topology {stage {topology nand}}
} -returnCodes error -result {stage topology 'nand' is not one of tg, tristate and tg_buffered}

cleanupTests
