package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root netlist cells.tcl]
source [file join $root design sizing.tcl]
set cases [file join $root tests cases sizing]
set kit sky130

set run [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] topsal-sizing-[pid]]
file delete -force $run
file mkdir $run

# TOLERANCES
# Hand figure against simulation: the ratio must lie within 1/(1+t) and 1+t. The rise and fall
# delays differ by more than the delay tolerance, so swapped edges fail (sizing-3.3, 3.4).
set tolerance(delay)  0.20
set tolerance(energy) 0.20
set tolerance(slope)  0.20
set tolerance(sigma)  0.35 ;# P = 32 copies put about 13 % of sampling error on a sigma
set copies 32
set seed 11

proc within {hand simulated tolerance} {
    if {![string is double -strict $hand] || ![string is double -strict $simulated] || $hand <= 0 || $simulated <= 0} {
        error "not two positive numbers: '$hand' '$simulated'"
    }
    set ratio [expr {$simulated/$hand}]
    if {$ratio > 1.0 + $tolerance || $ratio < 1.0/(1.0 + $tolerance)} {
        error [format "simulated %.4g against hand %.4g, ratio %.3f, outside %.2f" $simulated $hand $ratio $tolerance]
    }
    return [format %.3f $ratio]
}

# Each comparison prints its figures, so a run of this file is the record of them.
proc compare {name hand simulated tolerance} {
    set ratio [within $hand $simulated $tolerance]
    puts [format "sizing: %-30s hand %-8.4g simulated %-8.4g ratio %s" $name $hand $simulated $ratio]
    return $ratio
}

proc sigma {values} {
    set n [llength $values]
    if {$n < 2} {
        error "a sigma needs two values or more, got $n"
    }
    set mean [expr {[tcl::mathop::+ {*}$values]/double($n)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    return [expr {sqrt($sum/($n - 1))}]
}

# NGSPICE
# Lines 'figure NAME VALUE' are what a deck reports. A failed measure, an error, a figure that is
# not a number or a missing one makes the whole log worthless.
proc figures_of {text wanted} {
    foreach line [split $text \n] {
        if {[regexp -nocase {failed|^\s*error|no such (variable|vector)|simulation interrupted|timestep too small} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^figure\s+(\S+)\s+(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict set found $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            error "ngspice printed no figure $name"
        }
    }
    return $found
}

proc ngspice {name deck wanted} {
    set path [file join $::run $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $::run
    set ::env(SPICE_USERINIT_DIR) $::run
    set status [catch {exec ngspice -b $path >& [file join $::run $name.log]} message]
    cd $here
    set channel [open [file join $::run $name.log]]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice $name failed: $message"
    }
    return [figures_of $text $wanted]
}

proc header {corner mismatch} {
    set section [format [kits::value $::kit [expr {$mismatch ? "mismatch_section" : "model_section"}]] $corner]
    set law [sizing::law $::kit $corner]
    return [join [list "* $corner" ".lib [kits::value $::kit models] $section" ".option seed=$::seed" \
        ".temp [dict get $law temp]" ".param vdd=[dict get $law vdd]" \
        ".include [file join $::run topsal_stage.spice]" ".include [file join $::run topsal_arbiter.spice]"] \n]
}

set channel [open [file join $run .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $channel
netlist::write $kit $run

set sizes [netlist::load_sizes $kit]
set unit [interp create -safe]
set channel [open [file join $root design $kit sizes.tcl]]
$unit eval [read $channel]
close $channel
set hand [$unit eval {set figures}]
interp delete $unit

# STAGE DELAY AND ENERGY, TT
# Two stages ahead of the stage under test give it a real edge, and a third loads it. Its own
# supply carries the charge of its outputs, of the load's gates and of the load's mux nodes.
proc typical {} {
    if {[info exists ::typical]} {
        return $::typical
    }
    set deck [header tt 0]
    append deck {
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vlaunch a 0 pwl(0 0 100p 0 150p {vdd} 1.1n {vdd} 1.15n 0)
Xsource a a 0 s_t s_b vdd 0 topsal_stage
Xdriver s_t s_b 0 in_t in_b vdd 0 topsal_stage
Xdut in_t in_b 0 out_t out_b vdut 0 topsal_stage
Xload out_t out_b 0 load_t load_b vdd 0 topsal_stage
.control
tran 1p 2.2n
}
    foreach half {t b} {
        append deck [string map [list @ $half] {
meas tran in_rise_@ when v(in_@)={vdd/2} rise=1
meas tran out_fall_@ when v(out_@)={vdd/2} fall=1
meas tran in_fall_@ when v(in_@)={vdd/2} fall=1
meas tran out_rise_@ when v(out_@)={vdd/2} rise=1
}]
    }
    append deck {
meas tran charge integ i(vdut) from=50p to=2.2n
let rise = ((out_fall_t - in_rise_t) + (out_fall_b - in_rise_b))/2*1e12
let fall = ((out_rise_t - in_fall_t) + (out_rise_b - in_fall_b))/2*1e12
let energy = -charge*@vdd*1e15
echo figure rise $&rise
echo figure fall $&fall
echo figure energy $&energy
.endc
.end}
    set deck [string map [list @vdd [dict get [sizing::law $::kit tt] vdd]] $deck]
    set ::typical [ngspice typical $deck {rise fall energy}]
    return $::typical
}

# STAGE MISMATCH, TT
# P copies of driver, stage and load. The difference of the two paths' delays is taken from each
# path's own input crossing, so the driver's skew drops out.
proc stage_copies {} {
    if {[info exists ::stage_copies]} {
        return $::stage_copies
    }
    set deck [header tt 1]
    append deck {
Vdd vdd 0 {vdd}
Vlaunch a 0 pwl(0 0 100p 0 150p {vdd} 1.1n {vdd} 1.15n 0)
}
    set nfet [kits::value $::kit nmos]
    set pfet [kits::value $::kit pmos]
    set prefix [string tolower [kits::value $::kit device_prefix]]
    for {set i 0} {$i < $::copies} {incr i} {
        append deck "Xdriver$i a a 0 in_t$i in_b$i vdd 0 topsal_stage\n"
        append deck "Xdut$i in_t$i in_b$i 0 out_t$i out_b$i vdd 0 topsal_stage\n"
        append deck "Xload$i out_t$i out_b$i 0 load_t$i load_b$i vdd 0 topsal_stage\n"
    }
    append deck ".control\nop\n"
    set wanted {}
    for {set i 0} {$i < $::copies} {incr i} {
        foreach device {out_t_n out_t_p} model [list $nfet $pfet] {
            append deck "let vth = @m.xdut$i.${prefix}${device}.m${model}\[vth\]\necho figure vth_${device}_$i \$&vth\n"
            lappend wanted vth_${device}_$i
        }
    }
    append deck "tran 10p 2.2n\n"
    for {set i 0} {$i < $::copies} {incr i} {
        foreach edge {rise fall} other {fall rise} {
            append deck [string map [list @I $i @E $edge @O $other] {
meas tran a@I@E when v(in_t@I)={vdd/2} @E=1
meas tran b@I@E when v(in_b@I)={vdd/2} @E=1
meas tran c@I@E when v(out_t@I)={vdd/2} @O=1
meas tran d@I@E when v(out_b@I)={vdd/2} @O=1
let difference = ((c@I@E - a@I@E) - (d@I@E - b@I@E))*1e12
echo figure difference_@E_@I $&difference
}]
            lappend wanted difference_${edge}_$i
        }
    }
    append deck ".endc\n.end"
    set ::stage_copies [ngspice stage_copies $deck $wanted]
    return $::stage_copies
}

proc values {figures pattern} {
    set found {}
    dict for {name value} $figures {
        if {[string match $pattern $name]} {
            lappend found $value
        }
    }
    return $found
}

# ARBITER, SS
# The stage's rising output into an arbiter sets the slope. P arbiters then take ideal ramps of
# the hand figure's slope, and a bisection finds each one's time offset: in_b is delayed by the
# skew, and r high means in_t won.
proc slow_slope {} {
    if {[info exists ::slow_slope]} {
        return $::slow_slope
    }
    set deck [header ss 0]
    append deck {
Vdd vdd 0 {vdd}
Vlaunch a 0 pwl(0 0 100p 0 150p {vdd} 1.6n {vdd} 1.65n 0)
Xsource a a 0 s_t s_b vdd 0 topsal_stage
Xdriver s_t s_b 0 in_t in_b vdd 0 topsal_stage
Xdut in_t in_b 0 out_t out_b vdd 0 topsal_stage
Xarbiter out_t out_b r rb vdd 0 topsal_arbiter
Cr r 0 5f
Crb rb 0 5f
.control
tran 1p 3.2n
let slope = deriv(v(out_t))
meas tran half when v(out_t)={vdd/2} rise=1
meas tran at_half find slope at=half
let mv_ps = at_half*1e-9
echo figure slope $&mv_ps
.endc
.end}
    set ::slow_slope [ngspice slow_slope $deck {slope}]
    return $::slow_slope
}

set steps 8
set span_ps 30.0
proc arbiter_copies {} {
    if {[info exists ::arbiter_copies]} {
        return $::arbiter_copies
    }
    set ramp [dict get $::hand arbiter_ramp_ps]
    set deck [header ss 1]
    append deck "\n.param start=100p ramp=${ramp}p\nVdd vdd 0 {vdd}\nVt in_t 0 pwl(0 0 {start} 0 {start+ramp} {vdd})\n"
    for {set i 0} {$i < $::copies} {incr i} {
        append deck ".param skew$i=0\nVb$i in_b$i 0 pwl(0 0 {start+skew$i} 0 {start+skew$i+ramp} {vdd})\n"
        append deck "Xarbiter$i in_t in_b$i r$i rb$i vdd 0 topsal_arbiter\nCr$i r$i 0 5f\nCrb$i rb$i 0 5f\n"
    }
    set span [expr {$::span_ps*1e-12}]
    append deck ".control\nlet low = vector($::copies)*0 - $span\nlet high = vector($::copies)*0 + $span\nlet middle = vector($::copies)*0\n"
    append deck "repeat $::steps\ntran 10p 1.2n\n"
    for {set i 0} {$i < $::copies} {incr i} {
        append deck "let decision = v(r$i)\[length(v(r$i))-1\] - v(rb$i)\[length(v(rb$i))-1\]\n"
        append deck "if decision > 0\nlet const.high\[$i\] = const.middle\[$i\]\nelse\nlet const.low\[$i\] = const.middle\[$i\]\nend\n"
    }
    append deck "let const.middle = (const.low + const.high)/2\n"
    for {set i 0} {$i < $::copies} {incr i} {
        append deck "let skew = const.middle\[$i\]\nalterparam skew$i = \$&skew\n"
    }
    append deck "reset\nend\n"
    # every copy once more at its upper bound, which must give r on the same sample
    for {set i 0} {$i < $::copies} {incr i} {
        append deck "let skew = const.high\[$i\]\nalterparam skew$i = \$&skew\n"
    }
    append deck "reset\ntran 10p 1.2n\n"
    set wanted {}
    for {set i 0} {$i < $::copies} {incr i} {
        append deck "let offset = const.middle\[$i\]*1e12\necho figure offset_$i \$&offset\n"
        append deck "let decision = v(r$i)\[length(v(r$i))-1\] - v(rb$i)\[length(v(rb$i))-1\]\necho figure repeat_$i \$&decision\n"
        lappend wanted offset_$i repeat_$i
    }
    append deck ".endc\n.end"
    set ::arbiter_copies [ngspice arbiter_copies $deck $wanted]
    return $::arbiter_copies
}

# SIZING CODE
proc scratch {script} {
    set unit [interp create]
    try {
        $unit eval [list set argv0 none]
        $unit eval [list source [file join $::root design sizing.tcl]]
        return [$unit eval $script]
    } finally {
        interp delete $unit
    }
}

test sizing-1.1 {an unknown kit fails} -body {
    sizing::run nokit [file join $run nokit.tcl]
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test sizing-1.2 {a kit entry without a hand parameter fails} -body {
    scratch "[list dict set kits::table sky130 [dict remove [kits::get $kit] cpass]]\n[list sizing::figures sky130 $sizes]"
} -returnCodes error -result {kit 'sky130' has no 'cpass' in the kit table}

test sizing-1.3 {a device law without alpha fails} -body {
    set law [kits::value $kit law_tt]
    set law [dict replace $law n [dict remove [dict get $law n] alpha]]
    scratch "[list dict set kits::table sky130 law_tt $law]\nsizing::law sky130 tt"
} -returnCodes error -result {kit 'sky130': 'law_tt n' has no number 'alpha'}

test sizing-1.4 {a garbled mismatch shape fails} -body {
    scratch "[list dict set kits::table sky130 avt_shape_n {0.064 0.992 0.245}]\nsizing::sigma_vt sky130 n 0.42 0.15"
} -returnCodes error -result {kit 'sky130': 'avt_shape_n' needs six numbers}

test sizing-1.5 {a non-numeric parameter fails} -body {
    scratch "[list dict set kits::table sky130 cov_n many]\nsizing::number sky130 cov_n"
} -returnCodes error -result {kit 'sky130': 'cov_n' is not a number: many}

test sizing-1.6 {the threshold sigma of a minimum nfet follows the models' delvto} -body {
    format %.1f [sizing::sigma_vt $kit n 0.42 0.15]
} -result 55.4

test sizing-1.7 {a path that never switches fails} -body {
    set law [kits::value $kit law_tt]
    foreach type {n p} {
        dict set law $type id0 1e-6
    }
    scratch "[list dict set kits::table sky130 law_tt $law]\n[list sizing::stage_delay sky130 tt $sizes]"
} -returnCodes error -match glob -result {path model at tt: node * crossed half supply 0 times, not 2}

test sizing-1.8 {a threshold at the supply fails} -body {
    set law [kits::value $kit law_tt]
    dict set law p vt [dict get $law vdd]
    scratch "[list dict set kits::table sky130 law_tt $law]\nsizing::law sky130 tt"
} -returnCodes error -result {kit 'sky130': 'law_tt p' needs vt below vdd}

# The least time offset wins in either order of the search, and one just over the limit fails.
proc pick {offsets} {
    scratch [string map [list @offsets [list $offsets]] {
        set offsets @offsets
        set sizing::arbiter_lengths {1.0}
        set sizing::arbiter_widths {1.0 2.0}
        proc sizing::arbiter_slope {kit sizes} { return 1.0 }
        proc sizing::arbiter_sigma_mv {kit sizes} {
            upvar #0 offsets offsets
            return [dict get $offsets [dict get $sizes arbiter latch_n w]]
        }
        dict get [sizing::choose sky130] arbiter latch_n w
    }]
}

test sizing-1.9 {the least offset is taken when it comes first} -body {
    pick {0.42 2.5 0.84 2.6}
} -result 0.42

test sizing-1.10 {the least offset is taken when it comes last} -body {
    pick {0.42 2.6 0.84 2.5}
} -result 0.84

test sizing-1.11 {an arbiter just over 3 ps fails} -body {
    pick {0.42 3.01 0.84 3.02}
} -returnCodes error -match glob -result {*least arbiter time offset in the search is 3.01 ps, over 3.0 ps}

test sizing-1.12 {an arbiter at 3 ps passes} -body {
    pick {0.42 3.0 0.84 3.02}
} -result 0.42

test sizing-1.13 {the written sizes and figures read back unchanged} -body {
    set path [file join $run roundtrip.tcl]
    set figures {tpd_rise_ps 49.62 tpd_fall_ps 66.09 arbiter_offset_ps 2.589}
    set channel [open $path w]
    puts -nonewline $channel [sizing::text $kit $sizes $figures]
    close $channel
    set unit [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    $unit eval $text
    set back [list [$unit eval {set sizes}] [$unit eval {set figures}]]
    interp delete $unit
    set same_sizes [expr {[dict keys [lindex $back 0]] eq [dict keys $sizes]}]
    dict for {cell devices} $sizes {
        dict for {device size} $devices {
            foreach key {w l} {
                if {[dict get [lindex $back 0] $cell $device $key] != [dict get $size $key]} {
                    set same_sizes 0
                }
            }
        }
    }
    set same_figures [expr {[dict keys [lindex $back 1]] eq [dict keys $figures]}]
    dict for {key value} $figures {
        if {[dict get [lindex $back 1] $key] != $value} {
            set same_figures 0
        }
    }
    list $same_sizes [expr {[netlist::load_sizes $kit $path] eq [lindex $back 0]}] $same_figures \
        [string match "# Generated by design/sizing.tcl*" $text]
} -result {1 1 1 1}

test sizing-1.14 {the committed figures are what the generator computes for the committed sizes} -body {
    set fresh [dict get [sizing::figures $kit $sizes] figures]
    set differ {}
    dict for {key value} $fresh {
        if {![dict exists $hand $key] || [dict get $hand $key] != $value} {
            lappend differ $key
        }
    }
    set differ
} -result {}

# CHECKS OF THE CHECK
test sizing-2.1 {a failed measure voids a log} -body {
    figures_of [read [set channel [open [file join $cases failed_measure.txt]]]][close $channel] {rise}
} -returnCodes error -match glob -result {ngspice: *failed*}

test sizing-2.2 {a missing figure voids a log} -body {
    figures_of [read [set channel [open [file join $cases missing_figure.txt]]]][close $channel] {rise fall}
} -returnCodes error -result {ngspice printed no figure fall}

test sizing-2.3 {a figure that is not a number voids a log} -body {
    figures_of [read [set channel [open [file join $cases garbled_figure.txt]]]][close $channel] {rise}
} -returnCodes error -result {figure rise is not a number: 5.6e-1x}

test sizing-2.4 {a ratio just past the tolerance fails, high and low} -body {
    list [catch {within 100 120.1 0.2}] [catch {within 100 [expr {100/1.201}] 0.2}] [within 100 119.9 0.2] [within 100 83.4 0.2]
} -result {1 1 1.199 0.834}

test sizing-2.5 {a missing hand figure fails the comparison} -body {
    within {} 12 0.2
} -returnCodes error -match glob -result {not two positive numbers*}

# HAND FIGURES AGAINST SIMULATION
test sizing-3.1 {stage delay, rising input} -body {
    compare tpd_rise_ps [dict get $hand tpd_rise_ps] [dict get [typical] rise] $tolerance(delay)
} -match regexp -result {^[01]\.\d+$}

test sizing-3.2 {stage delay, falling input} -body {
    compare tpd_fall_ps [dict get $hand tpd_fall_ps] [dict get [typical] fall] $tolerance(delay)
} -match regexp -result {^[01]\.\d+$}

test sizing-3.3 {the two edges differ by more than the tolerance, by hand and in simulation} -body {
    set hand_ratio [expr {[dict get $hand tpd_fall_ps]/[dict get $hand tpd_rise_ps]}]
    set simulated_ratio [expr {[dict get [typical] fall]/[dict get [typical] rise]}]
    list [expr {$hand_ratio > 1 + $tolerance(delay)}] [expr {$simulated_ratio > 1 + $tolerance(delay)}]
} -result {1 1}

test sizing-3.4 {swapped edges fail the comparison} -body {
    list [catch {within [dict get $hand tpd_rise_ps] [dict get [typical] fall] $tolerance(delay)}] \
        [catch {within [dict get $hand tpd_fall_ps] [dict get [typical] rise] $tolerance(delay)}]
} -match regexp -result {^(1 [01]|[01] 1)$}

test sizing-3.5 {energy per evaluation of a stage} -body {
    compare energy_stage_fj [dict get $hand energy_stage_fj] [dict get [typical] energy] $tolerance(energy)
} -match regexp -result {^[01]\.\d+$}

test sizing-3.6 {mismatch draws every instance apart, at the kit's sigma} -body {
    set result {}
    foreach device {out_t_n out_t_p} type {n p} size {out_n out_p} {
        set values [values [stage_copies] vth_${device}_*]
        set expected [sizing::sigma_vt $kit $type [dict get $sizes stage $size w] [dict get $sizes stage $size l]]
        lappend result [llength $values] [llength [lsort -unique -real $values]] \
            [compare sigma_vt_$type $expected [expr {1e3*[sigma $values]}] $tolerance(sigma)]
    }
    lmap {count unique ratio} $result {expr {$count == $::copies && $unique == $count && $ratio > 0}}
} -result {1 1}

test sizing-3.7 {per-stage sigma of the path difference, both edges} -body {
    set rise [sigma [values [stage_copies] difference_rise_*]]
    set fall [sigma [values [stage_copies] difference_fall_*]]
    puts [format "sizing: sigma by edge, simulated: rising %.4g ps, falling %.4g ps" $rise $fall]
    compare sigma_stage_ps [dict get $hand sigma_stage_ps] [expr {sqrt(($rise**2 + $fall**2)/2)}] $tolerance(sigma)
} -match regexp -result {^[01]\.\d+$}

test sizing-3.8 {slope of a stage's rising output into the arbiter, slow corner} -body {
    compare arbiter_slope_mv_ps [dict get $hand arbiter_slope_mv_ps] [dict get [slow_slope] slope] $tolerance(slope)
} -match regexp -result {^[01]\.\d+$}

test sizing-3.9 {the bisection kept each arbiter's mismatch across reset} -body {
    set wrong 0
    foreach value [values [arbiter_copies] repeat_*] {
        if {$value <= 0} {
            incr wrong
        }
    }
    set wrong
} -result 0

test sizing-3.10 {arbiter voltage offset sigma, slow corner} -body {
    set offsets [values [arbiter_copies] offset_*]
    if {[llength [lsort -unique -real $offsets]] < [llength $offsets]/2} {
        error "the offsets repeat: $offsets"
    }
    set slope [dict get $hand arbiter_slope_mv_ps]
    puts [format "sizing: arbiter time offset sigma, simulated: %.4g ps at a %.4g ps ramp" [sigma $offsets] [dict get $hand arbiter_ramp_ps]]
    compare arbiter_sigma_mv [dict get $hand arbiter_sigma_mv] [expr {[sigma $offsets]*$slope}] $tolerance(sigma)
} -match regexp -result {^[01]\.\d+$}

file delete -force $run
cleanupTests
