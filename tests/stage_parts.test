package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study stage_parts.tcl]
set cases [file join $root tests cases stage_parts]
set scratch [file join [tcltest::temporaryDirectory] stage_parts_[pid]]
file delete -force $scratch

proc case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# The line of one device in a netlist text
proc device_line {text device} {
    lsearch -inline -regexp [split $text \n] "^$device "
}

# ngspice stand-in: crossings of every copy, with copy k's top output later than its bottom
# output by k times step ps, and the named measure left out or printed as garbage
proc fake_output {count step {leave ""} {garbage ""}} {
    set lines {}
    for {set copy 0} {$copy < $count} {incr copy} {
        foreach run {s c} {
            foreach edge {rise fall} base {300e-12 1800e-12} {
                set bottom [expr {$base + 70e-12}]
                set top [expr {$bottom + $copy * $step * 1e-12}]
                foreach side {in top bottom} value [list $base $top $bottom] {
                    set name ${run}_${edge}_${side}_$copy
                    if {$name eq $garbage} {
                        lappend lines "$name = $value\x"
                    } elseif {$name ne $leave} {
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

# the drawn topology's devices, as main derives them from the sizes
set stage_parts::devices [stage_parts::table sky130 [netlist::load_sizes sky130 [file join $cases sizes_sky130.tcl]]]
set count [llength [stage_parts::copies]]

# VARIANTS
test stage_parts-1.1 {an nfet's threshold: its gate is lowered behind a source in a renamed copy} -body {
    set text [stage_parts::variant sky130 [case stage_sky130.spice] topsal_stage_straight_n_threshold straight_n threshold]
    list [regexp {\n\.subckt topsal_stage_straight_n_threshold in_t in_b c out_t out_b vdd vss\n} $text] \
        [regexp -all {\nVshift } $text] [regexp {\nVshift shifted_gate sb_t -0.02\n} $text] \
        [regexp {\nXstraight_n_t in_t shifted_gate m_t vss } $text] \
        [regexp {\nXcross_p_t in_b sb_t m_t vdd } $text] [regexp {\nXstraight_n_b in_b sb_b m_b vss } $text]
} -result {1 1 1 1 1 1}

test stage_parts-1.2 {a pfet's threshold: its gate is raised} -body {
    set text [stage_parts::variant sky130 [case stage_sky130.spice] a straight_p threshold]
    list [regexp {\nVshift shifted_gate s_t 0.02\n} $text] [regexp {\nXstraight_p_t in_t shifted_gate m_t vdd } $text]
} -result {1 1}

test stage_parts-1.3 {the current factor: w grows by 1 % and the junctions stay} -body {
    device_line [stage_parts::variant sky130 [case stage_sky130.spice] a out_n current] Xout_t_n
} -result {Xout_t_n out_t m_t vss vss sky130_fd_pr__nfet_01v8 w=0.8484 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26}

test stage_parts-1.4 {a width with a unit keeps its unit} -body {
    device_line [stage_parts::variant ihp [case stage_ihp.spice] a cross_p current] Xcross_p_t
} -result {Xcross_p_t in_b sb_t m_t vdd sg13_lv_pmos w=0.1515u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u}

test stage_parts-1.5 {only the one device changes} -body {
    set plain [split [case stage_sky130.spice] \n]
    set changed [split [stage_parts::variant sky130 [case stage_sky130.spice] a cross_n current] \n]
    lmap before $plain after $changed {expr {$before eq $after ? [continue] : [lindex $after 0]}}
} -result {.subckt Xcross_n_t}

test stage_parts-1.6 {a device written source first is still found} -body {
    set text [stage_parts::variant sky130 [case stage_swapped.spice] a out_n threshold]
    device_line $text Xout_t_n
} -result {Xout_t_n vss shifted_gate out_t vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26}

test stage_parts-1.7 {a device that is not in the netlist fails} -body {
    stage_parts::variant sky130 [case stage_no_out_p.spice] a out_p threshold
} -returnCodes error -result {no device of topsal_stage matches out_p (gate m_t, channel out_t to vdd)}

test stage_parts-1.8 {two devices that match one role fail} -body {
    stage_parts::variant sky130 [case stage_two_straight_n.spice] a straight_n threshold
} -returnCodes error -result {2 devices of topsal_stage match straight_n}

# the committed stage's output pfet in two fingers, as netlist/cells.tcl writes it
proc fingered {} {
    string map [list \
        "Xout_t_p out_t m_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
        "Xout_t_p_f1 out_t m_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42\nXout_t_p_f2 out_t m_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42"] \
        [case stage_sky130.spice]
}

test stage_parts-1.12 {the two fingers of a folded device shift together, from one source} -body {
    set text [stage_parts::variant sky130 [fingered] a out_p threshold]
    list [regexp -all {\nVshift } $text] [regexp -all {\nXout_t_p_f[12] out_t shifted_gate vdd vdd } $text] \
        [regexp -all {\nXout_b_p out_b m_b vdd vdd } $text]
} -result {1 2 1}

test stage_parts-1.13 {the two fingers of a folded device both widen by 1 %} -body {
    set text [stage_parts::variant sky130 [fingered] a out_p current]
    regexp -all {\nXout_t_p_f[12] out_t m_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.4242 } $text
} -result 2

test stage_parts-1.14 {a second device beside two fingers fails} -body {
    set text [string map [list "\nXout_t_n " "\nXout_t_p out_t m_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26\nXout_t_n "] [fingered]]
    stage_parts::variant sky130 $text a out_p threshold
} -returnCodes error -result {3 devices of topsal_stage match out_p}

test stage_parts-1.9 {a device without a width fails its current factor} -body {
    stage_parts::variant sky130 [case stage_no_w.spice] a out_n current
} -returnCodes error -match glob -result {device Xout_t_n of topsal_stage has no single w=: *}

test stage_parts-1.10 {a device of the other type on the same nets does not match} -body {
    set text [string map {"Xout_t_p out_t m_t vdd vdd sky130_fd_pr__pfet_01v8" "Xout_t_p out_t m_t vdd vdd sky130_fd_pr__nfet_01v8"} [case stage_no_out_p.spice]]
    stage_parts::variant sky130 $text a out_p threshold
} -returnCodes error -match glob -result {no device of topsal_stage matches out_p *}

test stage_parts-1.11 {a netlist without the stage fails} -body {
    stage_parts::variant sky130 "Xout_t_n out_t m_t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15" a out_n threshold
} -returnCodes error -result {the netlist has 0 subcircuits topsal_stage, not one}

# DECK
test stage_parts-2.1 {every copy but the first has its own variant, and ngspice runs one thread} -body {
    set sizes [netlist::load_sizes sky130 [file join $cases sizes_sky130.tcl]]
    set deck [stage_parts::deck sky130 $sizes tt 25 1.8 [case stage_sky130.spice]]
    set instances [lmap line [lsearch -all -inline -regexp [split $deck \n] {^xstage}] {lindex $line end}]
    list [llength $instances] [lindex $instances 0] [lindex $instances 1] [lindex $instances end] \
        [llength [lsort -unique $instances]] [regexp {\nset num_threads=1\n} $deck] \
        [regexp {\n\.lib \S+ tt\n} $deck] [regexp -all {\nxload\d+ [^\n]* topsal_stage\n} $deck]
} -result [list $count topsal_stage topsal_stage_sela_n_threshold topsal_stage_out_p_current $count 1 1 $count]

# MEASURES
test stage_parts-3.1 {a later top output gives a positive sensitivity, per mV and per %} -body {
    set sizes [netlist::load_sizes sky130 [file join $cases sizes_sky130.tcl]]
    with_fake [fake_output $count 0.1] {
        set result [stage_parts::simulate sky130 tt $sizes 25 1.8 $scratch]
    }
    set sensitivities [dict get $result sensitivities]
    list [format %.5f [dict get $sensitivities sela_n threshold s_rise]] \
        [format %.5f [dict get $sensitivities sela_n current c_fall]] \
        [format %.5f [dict get $sensitivities out_p current s_fall]] \
        [format %.3f [dict get $result plain c_rise delay]]
} -result {0.00500 0.20000 2.00000 70.000}

test stage_parts-3.2 {an earlier top output gives a negative sensitivity} -body {
    set sizes [netlist::load_sizes sky130 [file join $cases sizes_sky130.tcl]]
    with_fake [fake_output $count -0.4] {
        set result [stage_parts::simulate sky130 tt $sizes 25 1.8 $scratch]
    }
    format %.5f [dict get $result sensitivities straight_n threshold c_rise]
} -result -0.18000

test stage_parts-3.3 {a missing measure fails} -body {
    stage_parts::crossings [fake_output $count 0.1 c_fall_bottom_20] $count
} -returnCodes error -result {ngspice printed no c_fall_bottom_20}

test stage_parts-3.4 {a garbled value fails} -body {
    stage_parts::crossings [fake_output $count 0.1 "" s_rise_top_3] $count
} -returnCodes error -match glob -result {ngspice printed s_rise_top_3 as '*x', not a number}

test stage_parts-3.5 {a value of nan fails} -body {
    stage_parts::crossings "[fake_output $count 0.1 s_fall_in_0]\ns_fall_in_0 = nan" $count
} -returnCodes error -result {ngspice printed s_fall_in_0 as 'nan', not a number}

test stage_parts-3.6 {a value printed twice fails} -body {
    stage_parts::crossings "[fake_output $count 0.1]\nS_RISE_IN_0 = 3e-10" $count
} -returnCodes error -result {ngspice printed s_rise_in_0 twice}

test stage_parts-3.7 {a failed measure in ngspice's output fails} -body {
    with_fake "[fake_output $count 0.1 c_rise_top_7]\nc_rise_top_7 = failed" {
        stage_parts::simulate sky130 tt [netlist::load_sizes sky130 [file join $cases sizes_sky130.tcl]] 25 1.8 $scratch
    }
} -returnCodes error -result {ngspice printed c_rise_top_7 as 'failed', not a number}

test stage_parts-3.8 {a deck with one copy too few fails} -body {
    stage_parts::sensitivities [stage_parts::differences [stage_parts::crossings [fake_output 20 0.1] 20] 20]
} -returnCodes error -result {20 copies for 20 variants and the plain stage}

# MISMATCH SIGMAS
test stage_parts-4.1 {SKY130: the threshold sigma of the kit table and no current factor} -body {
    set sigmas [stage_parts::sigmas sky130 [netlist::load_sizes sky130 [file join $cases sizes_sky130.tcl]]]
    list [expr {[dict get $sigmas out_p threshold] == [sizing::sigma_vt sky130 p 0.84 0.15]}] \
        [dict get $sigmas straight_n current]
} -result {1 0.0}

test stage_parts-4.2 {SG13G2: the current factor of a 0.15/0.13 nmos is the rms of its three terms} -body {
    set sigmas [stage_parts::sigmas ihp [netlist::load_sizes ihp [file join $cases sizes_ihp.tcl]]]
    set expected [expr {100.0 * sqrt((0.005 / sqrt(0.15 * 0.13)) ** 2 + (0.004 / 0.15) ** 2 + (0.002 / 0.13) ** 2)}]
    list [format %.4f [dict get $sigmas cross_n current]] [format %.4f $expected] \
        [format %.4f [dict get $sigmas cross_n threshold]]
} -result {4.7221 4.7221 27.9285}

test stage_parts-4.3 {a kit without current-factor terms fails} -body {
    stage_parts::sigmas nokit {}
} -returnCodes error -result {no current-factor mismatch for kit 'nokit'}

# PREDICTION
test stage_parts-5.1 {terms of a known pair of sources} -body {
    set prediction [stage_parts::predict {x 1.0 y 0.0} {x 2.0 y 1.0} {x 1.0 y 1.0}]
    set parts [dict get $prediction parts]
    list [format %.5f [dict get $prediction sigma_ref]] [format %.5f [dict get $prediction sigma_cond]] \
        [format %.5f [dict get $prediction rho]] [format %.5f [dict get $prediction slope]] \
        [format %.5f [dict get $prediction gain]] \
        [format %.3f [dict get $parts x share_ref]] [format %.3f [dict get $parts y share_cond]] \
        [dict get $parts x ratio] [dict get $parts y ratio] \
        [format %.5f [dict get $parts x decorrelation]] [format %.5f [dict get $parts y decorrelation]]
} -result [list [format %.5f [expr {sqrt(2.0)}]] [format %.5f [expr {sqrt(10.0)}]] \
    [format %.5f [expr {2.0 / sqrt(5.0)}]] 2.00000 [format %.5f [expr {sqrt(5.0)}]] \
    1.000 0.200 2.0 {} 0.00000 0.20000]

test stage_parts-5.2 {the sigmas weight the sensitivities, and the parts sum to 1 - rho^2} -body {
    set prediction [stage_parts::predict {x 0.1 y 0.05 z -0.02} {x 0.15 y 0.05 z -0.01} {x 10.0 y 20.0 z 5.0}]
    set sum 0.0
    dict for {key part} [dict get $prediction parts] {
        set sum [expr {$sum + [dict get $part decorrelation]}]
    }
    set rho [expr {(0.015 * 100 + 0.0025 * 400 + 0.0002 * 25) / sqrt((1.0 + 1.0 + 0.01) * (2.25 + 1.0 + 0.0025))}]
    list [format %.6f [dict get $prediction rho]] [format %.6f $rho] [format %.6f [expr {1.0 - $rho ** 2}]] [format %.6f $sum]
} -result {0.979718 0.979718 0.040153 0.040153}

test stage_parts-5.3 {one common ratio gives a correlation of 1} -body {
    set prediction [stage_parts::predict {x 0.1 y -0.3} {x 0.13 y -0.39} {x 7.0 y 3.0}]
    list [format %.9f [dict get $prediction rho]] [format %.9f [dict get $prediction parts y decorrelation]]
} -result {1.000000000 0.000000000}

test stage_parts-5.4 {a source without a sensitivity at the condition fails} -body {
    stage_parts::predict {x 0.1 y 0.2} {x 0.1} {x 1.0 y 1.0}
} -returnCodes error -result {no sensitivity of y at the condition}

test stage_parts-5.5 {a garbled sensitivity fails} -body {
    stage_parts::predict {x 0.1 y 0.2x} {x 0.1 y 0.2} {x 1.0 y 1.0}
} -returnCodes error -result {no sensitivity of y at the reference}

test stage_parts-5.6 {sources without spread fail} -body {
    stage_parts::predict {x 0.1} {x 0.1} {x 0.0}
} -returnCodes error -result {the predicted difference has no spread}

# LARGEST
test stage_parts-6.1 {the larger of two values first} -body {
    stage_parts::ranked {a 0.2 b 0.5}
} -result {b a}

test stage_parts-6.2 {the larger of two values first, in the other order} -body {
    stage_parts::ranked {a 0.5 b 0.2}
} -result {a b}

test stage_parts-6.3 {a tie keeps the earlier key first} -body {
    stage_parts::ranked {a 0.3 b 0.5 c 0.3}
} -result {b a c}

test stage_parts-6.4 {a garbled value fails} -body {
    stage_parts::ranked {a 0.3 b five}
} -returnCodes error -result {value of b is 'five', not a number}

# STAGE MONTE CARLO TABLE
test stage_parts-7.1 {correlations of a known table and their standard error} -body {
    set figures [stage_parts::monte_carlo [file join $cases mc_good.csv]]
    list [dict get $figures copies] \
        [format %.4f [dict get $figures s_rise rho]] [format %.4f [dict get $figures s_fall rho]] \
        [format %.4f [dict get $figures c_rise rho]] [format %.4f [dict get $figures c_fall rho]] \
        [format %.4f [dict get $figures s_fall error]] [format %.4f [dict get $figures s_rise sigma_cond]] \
        [dict get $figures header condition]
} -result [list 4 1.0000 0.8000 -1.0000 0.8000 0.1800 [format %.4f [expr {sqrt(20.0 / 3.0)}]] {-40 1.62}]

test stage_parts-7.2 {a table without a column fails} -body {
    stage_parts::monte_carlo [file join $cases mc_no_column.csv]
} -returnCodes error -match glob -result {*mc_no_column.csv has no column c_fall_cond}

test stage_parts-7.3 {a garbled value fails} -body {
    stage_parts::monte_carlo [file join $cases mc_garbled.csv]
} -returnCodes error -match glob -result {*mc_garbled.csv:9: '4.0.1' is not a number}

test stage_parts-7.4 {a value of nan fails} -body {
    stage_parts::monte_carlo [file join $cases mc_nan.csv]
} -returnCodes error -match glob -result {*mc_nan.csv:9: 'nan' is not a number}

test stage_parts-7.5 {a short row fails} -body {
    stage_parts::monte_carlo [file join $cases mc_short_row.csv]
} -returnCodes error -match glob -result {*mc_short_row.csv:11: 8 fields, expected 9}

test stage_parts-7.6 {a table without its condition fails} -body {
    stage_parts::monte_carlo [file join $cases mc_no_condition.csv]
} -returnCodes error -match glob -result {*mc_no_condition.csv has no 'condition' line}

test stage_parts-7.7 {a table of two copies fails} -body {
    stage_parts::monte_carlo [file join $cases mc_two_copies.csv]
} -returnCodes error -result {a correlation needs two lists of the same length, 3 or more}

test stage_parts-7.8 {a missing table fails} -body {
    stage_parts::monte_carlo [file join $cases no_such.csv]
} -returnCodes error -match glob -result {no stage Monte Carlo table *no_such.csv}

test stage_parts-7.9 {values without spread fail} -body {
    stage_parts::correlation {1 1 1} {1 2 3}
} -returnCodes error -result {a correlation of values without spread is undefined}

# OPTIONS
test stage_parts-8.1 {an unknown kit fails} -body {
    stage_parts::main {--kit nokit}
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test stage_parts-8.2 {a condition without its supply fails} -body {
    stage_parts::main {--kit sky130 --conditions {-40 1.62 100}}
} -returnCodes error -result {conditions come as pairs of a temperature and a supply: '-40 1.62 100'}

test stage_parts-8.3 {a table at a condition that is not run fails before any simulation} -body {
    stage_parts::main [list --kit sky130 --compare [file join $cases mc_other_condition.csv]]
} -returnCodes error -match glob -result {*mc_other_condition.csv is at the condition 0 1.5, which is not among *}

test stage_parts-8.4 {a shift of zero fails} -body {
    stage_parts::main {--kit sky130 --shift 0}
} -returnCodes error -result {--shift takes a positive step in mV, not '0'}

test stage_parts-8.5 {a table of another kit fails} -body {
    stage_parts::main [list --kit ihp --compare [file join $cases mc_good.csv]]
} -returnCodes error -match glob -result {*mc_good.csv is of kit sky130 at tt, not ihp at tt}

# DEVICES FROM THE NETLISTER
# The roles of a derived table, the top-half device lines of the netlist that each role's gate,
# channel, model and size match, all such lines, and every role whose lines are not one device
# or its two fingers named as the role with its half
proc table_against_netlist {kit sizes_file} {
    set sizes [netlist::load_sizes $kit [file join $::cases $sizes_file]]
    set table [stage_parts::table $kit $sizes]
    set text [netlist::stage $kit $sizes]
    set unit [kits::value $kit size_suffix]
    set top [lsearch -all -inline -regexp [split $text \n] {^X\S*_t(_\S+)?\s}]
    set matched 0
    set wrong {}
    dict for {role entry} $table {
        lassign $entry gate channel type size
        lassign $channel drain source
        lassign [netlist::device_size $kit $sizes stage $size] w l
        set model [kits::value $kit [expr {$type eq "n" ? "nmos" : "pmos"}]]
        set widths [list w=[format %.6g $w]$unit w=[format %.6g [expr {$w / 2.0}]]$unit]
        set names {}
        foreach line $top {
            lassign $line name d g s b m width length
            if {$d eq $drain && $g eq $gate && $s eq $source && $m eq $model && $width in $widths && $length eq "l=$l$unit"} {
                lappend names $name
            }
        }
        incr matched [llength $names]
        set device [regsub {_f[12]$} [lindex $names 0] {}]
        set words [split [string range $device 1 end] _]
        set half [lsearch -exact $words t]
        set fingers [expr {[llength $names] == 1 ? [list $device] : [list ${device}_f1 ${device}_f2]}]
        if {[lsort $names] ne $fingers || [join [lreplace $words $half $half] _] ne $role} {
            lappend wrong $role
        }
    }
    list [dict keys $table] $matched [llength $top] $wrong
}

# netlist::stage replaced by a script for the length of a test
proc with_stage {body script} {
    rename netlist::stage netlist::real_stage
    proc netlist::stage {kit sizes} $body
    set code [catch {uplevel 1 $script} result]
    rename netlist::stage {}
    rename netlist::real_stage netlist::stage
    return -code $code $result
}

test stage_parts-9.1 {the drawn topology's table, gates, channels, types and size keys} -body {
    stage_parts::table sky130 [netlist::load_sizes sky130 [file join $cases sizes_sky130.tcl]]
} -result [list \
    sela_n {c {sb_t vss} n sel_n} sela_p {c {sb_t vdd} p sel_p} \
    selb_n {sb_t {s_t vss} n sel_n} selb_p {sb_t {s_t vdd} p sel_p} \
    straight_n {sb_t {in_t m_t} n tg_n} straight_p {s_t {in_t m_t} p tg_p} \
    cross_n {s_t {in_b m_t} n tg_n} cross_p {sb_t {in_b m_t} p tg_p} \
    out_n {m_t {out_t vss} n out_n} out_p {m_t {out_t vdd} p out_p}]

test stage_parts-9.2 {tg on SKY130: every top device of the netlist has its role, the output pfet in two fingers} -body {
    table_against_netlist sky130 sizes_sky130.tcl
} -result {{sela_n sela_p selb_n selb_p straight_n straight_p cross_n cross_p out_n out_p} 11 11 {}}

test stage_parts-9.3 {tg on SG13G2: every top device of the netlist has its role} -body {
    table_against_netlist ihp sizes_ihp.tcl
} -result {{sela_n sela_p selb_n selb_p straight_n straight_p cross_n cross_p out_n out_p} 10 10 {}}

test stage_parts-9.4 {tg_buffered: the input inverters and the mux on their outputs} -body {
    table_against_netlist sky130 sizes_sky130_tg_buffered.tcl
} -result {{sela_n sela_p selb_n selb_p in_n in_p straight_n straight_p cross_n cross_p out_n out_p} 13 13 {}}

test stage_parts-9.5 {tristate: input and enable devices of both paths} -body {
    table_against_netlist sky130 sizes_sky130_tristate.tcl
} -result {{sela_n sela_p selb_n selb_p straight_in_n straight_en_n straight_in_p straight_en_p cross_in_n cross_en_n cross_in_p cross_en_p} 12 12 {}}

test stage_parts-9.6 {the tristate table by its nets, where the size keys share one size} -body {
    set table [stage_parts::table sky130 [netlist::load_sizes sky130 [file join $cases sizes_sky130_tristate.tcl]]]
    list [dict get $table straight_en_n] [dict get $table cross_in_p]
} -result {{sb_t {out_t straight_xn_t} n en_n} {in_b {cross_xp_t vdd} p in_p}}

test stage_parts-9.7 {an unknown topology fails, and the trace is gone} -body {
    set code [catch {stage_parts::table sky130 [netlist::load_sizes sky130 [file join $cases sizes_unknown_topology.tcl]]} message]
    list $code $message [trace info execution ::netlist::mos]
} -result {1 {stage topology 'nand' is not one of tg, tristate and tg_buffered} {}}

test stage_parts-9.8 {a garbled topology fails} -body {
    stage_parts::table sky130 [netlist::load_sizes sky130 [file join $cases sizes_garbled_topology.tcl]]
} -returnCodes error -result {stage topology 'tg tristate' is not one of tg, tristate and tg_buffered}

test stage_parts-9.9 {a device whose name has no half fails} -body {
    with_stage {
        return [netlist::mos $kit $sizes stage keeper_n nmos sel_n out_t c vss]
    } {
        stage_parts::table sky130 [netlist::load_sizes sky130 [file join $cases sizes_sky130.tcl]]
    }
} -returnCodes error -result {device 'keeper_n' of topsal_stage names no single half, t or b}

test stage_parts-9.10 {a device line that netlist::mos did not write fails} -body {
    with_stage {
        string map [list "\n.ends topsal_stage" "\nXkeeper_t out_t c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends topsal_stage"] \
            [netlist::real_stage $kit $sizes]
    } {
        stage_parts::table sky130 [netlist::load_sizes sky130 [file join $cases sizes_sky130.tcl]]
    }
} -returnCodes error -result {device Xkeeper_t of topsal_stage is not written by netlist::mos, so it has no role}

test stage_parts-9.11 {two devices of one role fail} -body {
    with_stage {
        return "[netlist::real_stage $kit $sizes]\n[netlist::mos $kit $sizes stage out_n_t nmos out_n out_t m_t vss]"
    } {
        stage_parts::table sky130 [netlist::load_sizes sky130 [file join $cases sizes_sky130.tcl]]
    }
} -returnCodes error -result {devices 'out_t_n' and 'out_n_t' of topsal_stage both take the role out_n}

test stage_parts-9.12 {copies without a derived table fail} -body {
    set kept $stage_parts::devices
    set stage_parts::devices {}
    set code [catch {stage_parts::copies} message]
    set stage_parts::devices $kept
    list $code $message
} -result {1 {no devices of the top half: set stage_parts::devices from stage_parts::table}}

file delete -force $scratch
cleanupTests
