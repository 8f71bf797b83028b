package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root netlist cells.tcl]
set cases [file join $root tests cases netlist]
set scratch [file join $root build tests netlist-[pid]]
file delete -force $scratch
file mkdir $scratch

# READING A CELL
# Ports and devices of the one subcircuit in a file; any other line is an error.
proc read_cell {path} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set ports {}
    set devices {}
    set ends 0
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set cell $name
        } elseif {[regexp {^\.ends\s+(\S+)$} $line -> name] && [info exists cell] && $name eq $cell} {
            incr ends
        } elseif {[regexp {^([A-Z])(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)\s+ad=(\S+)\s+as=(\S+)\s+pd=(\S+)\s+ps=(\S+)$} $line -> prefix name drain gate source bulk model w l ad as pd ps]} {
            lappend devices [list $name $drain $gate $source $bulk $model $w $l $ad $as $pd $ps]
        } else {
            error "$path: unparsed line: $line"
        }
    }
    if {![info exists cell] || $ends != 1} {
        error "$path: not exactly one subcircuit"
    }
    return [list cell $cell ports $ports devices $devices]
}

test netlist-1.5 {every device carries the junctions of a contacted diffusion on a side of its own, half of a shared one on the stage's shared sides, and a finger half of its shared drain} -body {
    set wrong {}
    foreach each {sky130 ihp} {
        netlist::write $each [file join $scratch $each]
        set length [kits::value $each diffusion_length]
        set pitch [kits::value $each stage_pitch]
        set unit [kits::value $each size_suffix]
        set area_unit [kits::value $each area_suffix]
        foreach cell {topsal_stage topsal_arbiter} {
            foreach device [dict get [read_cell [file join $scratch $each $cell.spice]] devices] {
                lassign $device name drain gate source bulk model w l ad as pd ps
                set w [string map [list $unit {}] $w]
                set l [string map [list $unit {}] $l]
                set area [format %.6g [expr {$w * $length}]]$area_unit
                set perimeter [format %.6g [expr {2.0 * ($w + $length)}]]$unit
                set drain_area $area
                set drain_perimeter $perimeter
                set source_area $area
                set source_perimeter $perimeter
                if {[regexp {_f[12]$} $name]} {
                    set drain_area [format %.6g [expr {$w * $length / 2.0}]]$area_unit
                    set drain_perimeter [format %.6g [expr {$w + $length}]]$unit
                }
                if {$cell eq "topsal_stage" && [regexp {^(sel|straight|cross)} $name]} {
                    set source_area [format %.6g [expr {$w * ($pitch - $l) / 2.0}]]$area_unit
                    set source_perimeter [format %.6g [expr {$pitch - $l}]]$unit
                }
                if {$ad ne $drain_area || $as ne $source_area || $pd ne $drain_perimeter || $ps ne $source_perimeter} {
                    lappend wrong $each/$name
                }
            }
        }
    }
    set wrong
} -result {}

test netlist-1.8 {a side shared with a neighbour takes half of the diffusion between two gates a stage pitch apart} -body {
    set sizes [netlist::load_sizes sky130]
    netlist::mos sky130 $sizes stage probe nmos tg_n d g s 1 {drain source}
} -result {Xprobe d g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=0.29 ps=0.29}

test netlist-1.9 {a shared side that is neither drain nor source fails} -body {
    set sizes [netlist::load_sizes sky130]
    netlist::mos sky130 $sizes stage probe nmos tg_n d g s 1 {gate}
} -returnCodes error -result {device 'probe' of 'stage': a shared side is drain or source, not 'gate'}

test netlist-1.10 {the stages that are not drawn keep a contacted diffusion on every side} -body {
    set sizes [netlist::load_sizes sky130]
    dict set sizes stage topology tristate
    foreach device {in_n in_p en_n en_p} {
        dict set sizes stage $device {w 0.42 l 0.15}
    }
    lsearch -all -inline -regexp [split [netlist::stage sky130 $sizes] \n] {ps=0.29}
} -result {}

# MIRROR IMAGES
# Devices whose image, with t and b exchanged in the name and the paired nodes exchanged, is missing.
proc unmirrored {devices pairs} {
    set swap {}
    foreach {top bottom} $pairs {
        lappend swap $top $bottom $bottom $top
    }
    set present [dict create]
    foreach device $devices {
        dict set present $device 1
    }
    set found {}
    foreach device $devices {
        set tokens [split [lindex $device 0] _]
        if {([lsearch -all $tokens t] ne "") + ([lsearch -all $tokens b] ne "") != 1} {
            lappend found [lindex $device 0]
            continue
        }
        set name [join [lmap token $tokens {
            expr {$token eq "t" ? "b" : $token eq "b" ? "t" : $token}
        }] _]
        set nodes [lmap node [lrange $device 1 4] {
            expr {[dict exists $swap $node] ? [dict get $swap $node] : $node}
        }]
        if {![dict exists $present [list $name {*}$nodes {*}[lrange $device 5 end]]]} {
            lappend found [lindex $device 0]
        }
    }
    return [lsort $found]
}

set stage_pairs {in_t in_b out_t out_b m_t m_b s_t s_b sb_t sb_b}
set arbiter_pairs {in_t in_b sensed_t sensed_b driven_t driven_b q_t q_b x_t x_b r rb}

# WRITER ON THE COMMITTED SIZES
test netlist-1.1 {every cell is written} -body {
    netlist::write sky130 $scratch
    lsort [glob -tails -directory $scratch *.spice]
} -result {topsal_arbiter.spice topsal_delay.spice topsal_dummy.spice topsal_ffxor.spice topsal_launch.spice topsal_ring.spice topsal_row.spice topsal_stage.spice topsal_stage_pair.spice topsal_tap.spice}

test netlist-1.6 {the pair chains two stages, the first's outputs into the second's inputs} -body {
    set channel [open [file join $scratch topsal_stage_pair.spice]]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    join $lines \n
} -result {.subckt topsal_stage_pair in_t in_b c_first c_second out_t out_b vdd vss
Xfirst in_t in_b c_first middle_t middle_b vdd vss topsal_stage
Xsecond middle_t middle_b c_second out_t out_b vdd vss topsal_stage
.ends topsal_stage_pair}

test netlist-1.2 {the stage has its ports and 22 devices, each output pfet in two fingers} -body {
    set stage [read_cell [file join $scratch topsal_stage.spice]]
    list [dict get $stage cell] [dict get $stage ports] [llength [dict get $stage devices]]
} -result {topsal_stage {in_t in_b c out_t out_b vdd vss} 22}

test netlist-1.7 {the output pfet's two fingers have half its width and share the drain out_t} -body {
    lmap device [dict get [read_cell [file join $scratch topsal_stage.spice]] devices] {
        if {![string match out_t_p* [lindex $device 0]]} continue
        lrange $device 0 6
    }
} -result {{out_t_p_f1 out_t m_t vdd vdd sky130_fd_pr__pfet_01v8 1.26} {out_t_p_f2 out_t m_t vdd vdd sky130_fd_pr__pfet_01v8 1.26}}

test netlist-1.3 {the arbiter has its ports and 20 devices} -body {
    set arbiter [read_cell [file join $scratch topsal_arbiter.spice]]
    list [dict get $arbiter cell] [dict get $arbiter ports] [llength [dict get $arbiter devices]]
} -result {topsal_arbiter {in_t in_b r rb vdd vss} 20}

test netlist-1.4 {the devices are the kit's own} -body {
    set models {}
    foreach cell {topsal_stage topsal_arbiter} {
        foreach device [dict get [read_cell [file join $scratch $cell.spice]] devices] {
            dict set models [lindex $device 5] 1
        }
    }
    lsort [dict keys $models]
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}

# MIRROR IMAGES
test netlist-2.1 {the stage's two halves are mirror images} -body {
    unmirrored [dict get [read_cell [file join $scratch topsal_stage.spice]] devices] $stage_pairs
} -result {}

test netlist-2.2 {the stage has eleven devices in each half} -body {
    set halves {}
    foreach device [dict get [read_cell [file join $scratch topsal_stage.spice]] devices] {
        dict incr halves [expr {"t" in [split [lindex $device 0] _] ? "t" : "b"}]
    }
    set halves
} -result {t 11 b 11}

test netlist-2.3 {the arbiter's two halves are mirror images} -body {
    unmirrored [dict get [read_cell [file join $scratch topsal_arbiter.spice]] devices] $arbiter_pairs
} -result {}

test netlist-2.4 {a widened device in one half is found, with its twin} -body {
    unmirrored [dict get [read_cell [file join $cases stage_unmirrored.spice]] devices] $stage_pairs
} -result {cross_n_b cross_n_t}

test netlist-2.5 {a gate on the other half's select is found, with its twin} -body {
    unmirrored [dict get [read_cell [file join $cases stage_rewired.spice]] devices] $stage_pairs
} -result {cross_n_b cross_n_t}

test netlist-2.6 {a garbled device line fails} -body {
    read_cell [file join $cases stage_garbled.spice]
} -returnCodes error -match glob -result {*unparsed line: Xout_b_p out_b m_b}

# SIZES AT AND PAST THE LIMITS
test netlist-3.1 {sizes exactly at the kit's minimum are accepted, the output pfet's fingers too} -body {
    netlist::write sky130 [file join $scratch at_min] [file join $cases sizes_fingers_at_min.tcl]
    llength [dict get [read_cell [file join $scratch at_min topsal_stage.spice]] devices]
} -result 22

test netlist-3.9 {an output pfet at the minimum fails, since its two fingers fall below it} -body {
    netlist::write sky130 [file join $scratch garbled] [file join $cases sizes_at_min.tcl]
} -returnCodes error -result {sizes of 'stage' 'out_p': 2 fingers of w 0.21 are below the kit's minimum 0.42}

test netlist-3.10 {an output pfet one grid step below twice the minimum fails} -body {
    netlist::write sky130 [file join $scratch garbled] [file join $cases sizes_fingers_below_min.tcl]
} -returnCodes error -result {sizes of 'stage' 'out_p': 2 fingers of w 0.415 are below the kit's minimum 0.42}

test netlist-3.2 {a missing device fails} -body {
    netlist::write sky130 [file join $scratch garbled] [file join $cases sizes_missing_device.tcl]
} -returnCodes error -result {sizes of 'stage' have no device 'tg_p'}

test netlist-3.3 {a w that is not a number fails} -body {
    netlist::write sky130 [file join $scratch garbled] [file join $cases sizes_nonnumeric_w.tcl]
} -returnCodes error -result {sizes of 'stage' 'tg_n': w '0.4x' is not a positive number}

test netlist-3.4 {a w one grid step below wmin fails} -body {
    netlist::write sky130 [file join $scratch garbled] [file join $cases sizes_w_below_min.tcl]
} -returnCodes error -result {sizes of 'stage' 'tg_n': w 0.415 is below the kit's minimum 0.42}

test netlist-3.5 {an l one grid step below lmin fails} -body {
    netlist::write sky130 [file join $scratch garbled] [file join $cases sizes_l_below_min.tcl]
} -returnCodes error -result {sizes of 'arbiter' 'latch_n': l 0.145 is below the kit's minimum 0.15}

test netlist-3.6 {a sizes file that does not set sizes fails} -body {
    netlist::write sky130 [file join $scratch garbled] [file join $cases sizes_unset.tcl]
} -returnCodes error -match glob -result {*sizes_unset.tcl sets no 'sizes'}

test netlist-3.7 {a sizes file that is not valid Tcl fails} -body {
    netlist::write sky130 [file join $scratch garbled] [file join $cases sizes_unbalanced.tcl]
} -returnCodes error -match glob -result {*sizes_unbalanced.tcl: missing close-brace}

test netlist-3.8 {a missing sizes file fails} -body {
    netlist::write sky130 [file join $scratch garbled] [file join $cases nofile.tcl]
} -returnCodes error -match glob -result {no sizes for kit 'sky130': *nofile.tcl is missing}

# OTHER KITS AND THE COMMAND LINE
test netlist-4.1 {the same sizes on SG13G2 give its own devices} -body {
    netlist::write ihp [file join $scratch ihp] [file join $cases sizes_at_min.tcl]
    set stage [read_cell [file join $scratch ihp topsal_stage.spice]]
    list [lsort -unique [lmap device [dict get $stage devices] {lindex $device 5}]] \
        [unmirrored [dict get $stage devices] $stage_pairs]
} -result {{sg13_lv_nmos sg13_lv_pmos} {}}

test netlist-4.2 {an unknown kit fails on the command line} -body {
    list [catch {exec [info nameofexecutable] [file join $root netlist cells.tcl] nokit [file join $scratch nokit] 2>@1} output] $output
} -match glob -result {1 {*unknown kit 'nokit'*}}

file delete -force $scratch
# OTHER MUX TOPOLOGIES
proc topology_stage {topology devices} {
    set sizes [netlist::load_sizes sky130]
    dict set sizes stage topology $topology
    foreach device $devices {
        dict set sizes stage $device {w 0.42 l 0.15}
    }
    netlist::stage sky130 $sizes
}

proc device_line {text name} {
    lrange [lsearch -inline -regexp [split $text \n] "^X$name "] 0 4
}

test netlist-5.1 {a tristate stage keeps the input devices at the rails and the enable devices at the output} -body {
    set text [topology_stage tristate {in_n en_n in_p en_p}]
    list [regexp -all -line {^X} $text] [device_line $text straight_in_n_t] [device_line $text straight_en_n_t] \
        [device_line $text cross_en_p_b]
} -result {24 {Xstraight_in_n_t straight_xn_t in_t vss vss} {Xstraight_en_n_t out_t sb_t straight_xn_t vss} {Xcross_en_p_b out_b sb_b cross_xp_b vdd}}

test netlist-5.2 {a buffered stage inverts each input, and the crossed mux takes the other half's inverted input, with the output pfets in two fingers} -body {
    set text [topology_stage tg_buffered {in_n in_p}]
    list [regexp -all -line {^X} $text] [device_line $text in_t_n] [device_line $text cross_n_t] [device_line $text straight_p_b]
} -result {26 {Xin_t_n a_t in_t vss vss} {Xcross_n_t a_b s_t m_t vss} {Xstraight_p_b a_b s_b m_b vdd}}

test netlist-5.3 {the buffered stage alone does not invert} -body {
    lmap topology {tg tristate tg_buffered} {netlist::inverting [dict create stage [dict create topology $topology]]}
} -result {1 1 0}

test netlist-5.4 {a stage without a topology is the transmission-gate stage} -body {
    netlist::topology [netlist::load_sizes sky130]
} -result tg

test netlist-5.5 {the stage's layout generator refuses a topology that it does not draw} -body {
    source [file join $root layout topsal_stage.tcl]
    topsal_stage {stage {topology tristate}}
} -returnCodes error -result {the stage generator draws the transmission-gate stage only, not 'tristate'}

test netlist-5.6 {the delay's generator refuses a stage that does not invert, whose carry would switch only on reset} -body {
    source [file join $root layout topsal_delay.tcl]
    topsal_delay {stage {topology tg_buffered} delay {inverters 4}}
} -returnCodes error -result {the delay's generator puts the restore inverter first, for a stage that inverts, and the stage's topology 'tg_buffered' does not}

# MATCHED DELAY, XOR AND LAUNCH BUFFER
proc delay_with {count} {
    set sizes [netlist::load_sizes sky130]
    dict set sizes delay inverters $count
    return [netlist::delay sky130 $sizes]
}

proc cell_of {text} {
    file mkdir $::scratch
    set path [file join $::scratch cell-[incr ::cell_count].spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return [read_cell $path]
}

test netlist-6.1 {the delay takes restore and carry inverters in turn and ends in its output inverter, its paths mirror images} -body {
    set cell [cell_of [delay_with 4]]
    set pairs {in_t in_b out_t out_b d1_t d1_b d2_t d2_b d3_t d3_b}
    list [dict get $cell ports] [lmap device [dict get $cell devices] {lindex $device 0}] \
        [unmirrored [dict get $cell devices] $pairs] \
        [lmap device [lsearch -all -inline -index 0 [dict get $cell devices] *_t_n] {lrange $device 1 3}]
} -result {{in_t in_b out_t out_b vdd vss} {restore1_t_n restore1_t_p carry2_t_n carry2_t_p restore3_t_n restore3_t_p output4_t_n output4_t_p restore1_b_n restore1_b_p carry2_b_n carry2_b_p restore3_b_n restore3_b_p output4_b_n output4_b_p} {} {{d1_t in_t vss} {d2_t d1_t vss} {d3_t d2_t vss} {out_t d3_t vss}}}

test netlist-6.2 {the delay's count is read from the sizes, and the carry inverter has the long nfet} -body {
    set cell [cell_of [delay_with 6]]
    list [llength [dict get $cell devices]] [lrange [lsearch -inline -index 0 [dict get $cell devices] carry4_b_n] 6 7] \
        [lrange [lsearch -inline -index 0 [dict get $cell devices] output6_b_n] 6 7]
} -result [list 24 [list 0.42 [dict get [netlist::load_sizes sky130] delay carry_n l]] {0.42 0.15}]

test netlist-6.3 {an odd count of inverting inverters is refused, just past an even one either way} -body {
    lmap count {3 5} {catch {delay_with $count} message; set message}
} -result {{the delay's inverters invert, so their count must be even, not 3} {the delay's inverters invert, so their count must be even, not 5}}

test netlist-6.4 {a missing, short or garbled count is refused} -body {
    set sizes [netlist::load_sizes sky130]
    dict unset sizes delay inverters
    list [catch {netlist::delay sky130 $sizes} missing] $missing \
        [catch {delay_with 0} none] $none [catch {delay_with four} garbled] $garbled
} -result {1 {the delay's sizes have no inverter count} 1 {the delay needs 2 or more inverters a path, not '0'} 1 {the delay needs 2 or more inverters a path, not 'four'}}

test netlist-6.5 {the launch buffer drives both paths from one shared node, two inversions from launch} -body {
    set cell [cell_of [netlist::launch sky130 [netlist::load_sizes sky130]]]
    list [dict get $cell ports] [unmirrored [dict get $cell devices] {out_t out_b}] \
        [lsort -unique [lmap device [lsearch -all -inline -index 0 [dict get $cell devices] first_*] {lindex $device 1}]] \
        [lmap device [lsearch -all -inline -index 0 [dict get $cell devices] drive_*_n] {lrange $device 1 2}]
} -result {{launch out_t out_b vdd vss} {} launch_b {{out_t launch_b} {out_b launch_b}}}

test netlist-6.8 {the delay's nfets keep half of the ground diffusion a pair shares whatever their length, its pfets their own but in the last pair} -body {
    lmap each {sky130 ihp} {
        set cell [cell_of [netlist::delay $each [netlist::load_sizes $each]]]
        set unit [kits::value $each size_suffix]
        set half [expr {([kits::value $each stage_pitch] - [kits::value $each lmin]) / 2.0}]
        set wrong {}
        foreach device [dict get $cell devices] {
            lassign $device name drain gate source bulk model w l ad as pd ps
            set w [string map [list $unit {}] $w]
            set shared [expr {[string match *_n $name] || [regexp {^(restore3|output4)_} $name]}]
            set length [expr {$shared ? $half : [kits::value $each diffusion_length]}]
            if {$as ne "[format %.6g [expr {$w * $length}]][kits::value $each area_suffix]"} {
                lappend wrong $name
            }
        }
        set wrong
    }
} -result {{} {}}

test netlist-6.9 {the launch buffer's drive pfet takes the stage's output fingers} -body {
    lmap each {sky130 ihp} {
        set cell [cell_of [netlist::launch $each [netlist::load_sizes $each]]]
        lmap device [lsearch -all -inline -index 0 [dict get $cell devices] drive_t_p*] {lindex $device 0}
    }
} -result {{drive_t_p_f1 drive_t_p_f2} drive_t_p}

test netlist-6.6 {the XOR's two halves mirror each other, r and rb in the same places} -body {
    set cell [cell_of [netlist::ffxor sky130 [netlist::load_sizes sky130]]]
    list [dict get $cell ports] [unmirrored [dict get $cell devices] {r rb sel spare bitb_t bitb_b inb_t inb_b x_t x_b}]
} -result {{r rb bit sel vdd vss} {}}

# sel is r xor bit and the spare output rb xor bit, with rb the inverse of r here
test netlist-6.7 {the XOR's truth table at tt} -body {
    source [file join $root study spice.tcl]
    set deck [list "* xor truth table" [spice::header sky130 tt 1 25 1.8 0] \
        [netlist::ffxor sky130 [netlist::load_sizes sky130]] \
        ".param rv=0 bv=0 rbv=0" "vsupply vdd 0 1.8" "vr r 0 {rv}" "vrb rb 0 {rbv}" "vbit bit 0 {bv}" \
        "xxor r rb bit sel vdd 0 topsal_ffxor" ".control" "set num_threads=1"]
    foreach {r bit} {0 0 0 1 1 0 1 1} {
        lappend deck "alterparam rv=[expr {1.8 * $r}]" "alterparam rbv=[expr {1.8 * (1 - $r)}]" \
            "alterparam bv=[expr {1.8 * $bit}]" reset op "let sel_${r}$bit = v(sel)" "let spare_${r}$bit = v(xxor.spare)" \
            "print sel_${r}$bit spare_${r}$bit"
    }
    lappend deck .endc .end
    set values [spice::values [spice::run sky130 [file join $scratch xor] xor [join $deck \n]]]
    lmap {r bit} {0 0 0 1 1 0 1 1} {
        list [expr {[dict get $values sel_${r}$bit] > 0.9}] [expr {[dict get $values spare_${r}$bit] > 0.9}]
    }
} -result {{0 1} {1 0} {1 0} {0 1}}

cleanupTests
