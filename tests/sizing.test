package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root netlist cells.tcl]
source [file join $root design sizing.tcl]
set cases [file join $root tests cases sizing]
set kit sky130

set run [file join [tcltest::temporaryDirectory] sizing_[pid]]
file delete -force $run
file mkdir $run

# TOLERANCES
# Hand figure against simulation: the ratio must lie within 1/(1+t) and 1+t. The rise and fall
# delays differ by more than the delay tolerance, so swapped edges fail (sizing-3.3, 3.4, 4.3,
# 4.4). On SG13G2 they differ by only 13 %, hence its tighter delay tolerance.
set tolerance {
    sky130 {delay 0.20 energy 0.20 slope 0.20 sigma 0.35}
    ihp    {delay 0.10 energy 0.20 slope 0.20 sigma 0.35}
}
set copies 32 ;# about 13 % of sampling error on a sigma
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
proc compare {kit name hand simulated kind} {
    set ratio [within $hand $simulated [dict get $::tolerance $kit $kind]]
    puts [format "sizing %s: %-26s hand %-8.4g simulated %-8.4g ratio %s" $kit $name $hand $simulated $ratio]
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

# Each kit runs in its own folder, and the kits' decks of one kind run side by side, two ngspice
# processes at most.
proc launch {kit name deck} {
    set folder [file join $::run $kit]
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set process [open |[list ngspice -b $path >& [file join $folder $name.log]] w]
    cd $here
    return $process
}

proc finish {kit name process wanted} {
    set status [catch {close $process} message]
    set channel [open [file join $::run $kit $name.log]]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice $name on $kit failed: $message"
    }
    return [figures_of $text $wanted]
}

# Figures of one kind of deck for a kit, from one run of every kit's deck of that kind
proc simulated {name kit} {
    if {![info exists ::simulated($name,$kit)]} {
        set running {}
        foreach each $::kits {
            if {[catch {${name}_deck $each} deck]} {
                set ::simulated($name,$each) [list error $deck]
                continue
            }
            lassign $deck text wanted
            dict set running $each [list [launch $each $name $text] $wanted]
        }
        dict for {each job} $running {
            lassign $job process wanted
            set status [catch {finish $each $name $process $wanted} outcome]
            set ::simulated($name,$each) [list [expr {$status ? "error" : "ok"}] $outcome]
        }
    }
    lassign $::simulated($name,$kit) status outcome
    if {$status ne "ok"} {
        error $outcome
    }
    return $outcome
}

# SCHEMATIC
# ngspice's vector of an op parameter of device in the instance path, for example xdut0
proc device_vector {kit path device type parameter} {
    set name [kits::value $kit device_prefix]$device
    return [format [kits::value $kit device_op] [string tolower $path.$name] [kits::value $kit $type] $parameter]
}

proc schematic {kit} {
    set folder [file join $::run $kit]
    netlist::write $kit $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    foreach line [kits::value $kit spice_init] {
        puts $channel $line
    }
    close $channel
}

proc header {kit corner mismatch} {
    set section [format [kits::value $kit [expr {$mismatch ? "mismatch_section" : "model_section"}]] $corner]
    set law [sizing::law $kit $corner]
    set folder [file join $::run $kit]
    return [join [list "* $corner" ".lib [kits::value $kit models] $section" ".option seed=$::seed" \
        ".temp [dict get $law temp]" ".param vdd=[dict get $law vdd]" \
        ".include [file join $folder topsal_stage.spice]" ".include [file join $folder topsal_arbiter.spice]"] \n]
}

# HAND FIGURES
# The hand view that the kit's schematic simulates: with junctions when the schematic gives every
# device a diffusion, and without them otherwise.
proc junctions {kit} {
    set value [kits::value $kit schematic_junctions]
    if {$value ni {0 1}} {
        error "kit '$kit': 'schematic_junctions' is neither 0 nor 1: $value"
    }
    return $value
}

proc hand {kit name} {
    set figures [dict get $::hand $kit]
    if {[junctions $kit]} {
        if {$name eq "sigma_stage_ps"} {
            return [drawn_sigma $kit]
        }
        if {[dict exists $figures drawn_$name]} {
            set name drawn_$name
        }
    }
    if {![dict exists $figures $name]} {
        error "design/$kit/sizes.tcl has no figure $name"
    }
    return [dict get $figures $name]
}

# The written figures have no stage sigma with junctions, so it is computed here.
proc drawn_sigma {kit} {
    if {![info exists ::drawn_sigma($kit)]} {
        set sigma [sizing::stage_sigma $kit [dict get $::sizes $kit] drawn 1]
        set rise [dict get $sigma rise]
        set fall [dict get $sigma fall]
        puts [format "sizing %s: hand sigma by edge, with junctions: rising %.4g ps, falling %.4g ps" $kit $rise $fall]
        set ::drawn_sigma($kit) [format %.4g [expr {sqrt(($rise**2 + $fall**2)/2)}]]
    }
    return $::drawn_sigma($kit)
}

set kits {sky130 ihp}
set sizes {}
set hand {}
foreach each $kits {
    schematic $each
    dict set sizes $each [netlist::load_sizes $each]
    set unit [interp create -safe]
    set channel [open [file join $root design $each sizes.tcl]]
    $unit eval [read $channel]
    close $channel
    dict set hand $each [$unit eval {set figures}]
    interp delete $unit
}

# STAGE DELAY AND ENERGY, TT
# Two stages ahead of the stage under test give it a real edge, and a third loads it. Its own
# supply carries the charge of its outputs, of the load's gates and of the load's mux nodes.
proc typical {kit} {
    simulated typical $kit
}

proc typical_deck {kit} {
    set deck [header $kit tt 0]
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
    set deck [string map [list @vdd [dict get [sizing::law $kit tt] vdd]] $deck]
    return [list $deck {rise fall energy}]
}

# STAGE MISMATCH, TT
# P copies of driver, stage and load. The difference of the two paths' delays is taken from each
# path's own input crossing, so the driver's skew drops out.
proc stage_copies {kit} {
    simulated stage_copies $kit
}

# The stage's output pfet as the schematic names it: out_t_p, or its first finger out_t_p_f1
# where the kit table draws it in two (stage_out_fingers)
proc out_pfet {kit} {
    expr {[kits::value $kit stage_out_fingers] == 1 ? "out_t_p" : "out_t_p_f1"}
}

proc stage_copies_deck {kit} {
    set deck [header $kit tt 1]
    append deck {
Vdd vdd 0 {vdd}
Vlaunch a 0 pwl(0 0 100p 0 150p {vdd} 1.1n {vdd} 1.15n 0)
}
    for {set i 0} {$i < $::copies} {incr i} {
        append deck "Xdriver$i a a 0 in_t$i in_b$i vdd 0 topsal_stage\n"
        append deck "Xdut$i in_t$i in_b$i 0 out_t$i out_b$i vdd 0 topsal_stage\n"
        append deck "Xload$i out_t$i out_b$i 0 load_t$i load_b$i vdd 0 topsal_stage\n"
    }
    append deck ".control\nop\n"
    set wanted {}
    for {set i 0} {$i < $::copies} {incr i} {
        foreach device [list out_t_n [out_pfet $kit]] type {nmos pmos} {
            append deck "let vth = [device_vector $kit xdut$i $device $type vth]\necho figure vth_${device}_$i \$&vth\n"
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
    return [list $deck $wanted]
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
proc slow_slope {kit} {
    simulated slow_slope $kit
}

proc slow_slope_deck {kit} {
    set deck [header $kit ss 0]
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
    return [list $deck {slope}]
}

set steps 8
set span_ps 30.0
# The copies share one transient, whose time points follow every copy's skew. At ngspice's default
# step of 10 ps, 2 of 32 SG13G2 latches repeated at their upper bound decided for in_b, so the step
# is capped. Caps of 2, 1 and 0.5 ps all gave 32 of 32.
set tmax_ps 1
proc arbiter_copies {kit} {
    simulated arbiter_copies $kit
}

proc arbiter_copies_deck {kit} {
    set ramp [hand $kit arbiter_ramp_ps]
    set deck [header $kit ss 1]
    append deck "\n.param start=100p ramp=${ramp}p\nVdd vdd 0 {vdd}\nVt in_t 0 pwl(0 0 {start} 0 {start+ramp} {vdd})\n"
    for {set i 0} {$i < $::copies} {incr i} {
        append deck ".param skew$i=0\nVb$i in_b$i 0 pwl(0 0 {start+skew$i} 0 {start+skew$i+ramp} {vdd})\n"
        append deck "Xarbiter$i in_t in_b$i r$i rb$i vdd 0 topsal_arbiter\nCr$i r$i 0 5f\nCrb$i rb$i 0 5f\n"
    }
    set span [expr {$::span_ps*1e-12}]
    append deck ".control\nlet low = vector($::copies)*0 - $span\nlet high = vector($::copies)*0 + $span\nlet middle = vector($::copies)*0\n"
    append deck "repeat $::steps\ntran 10p 1.2n 0 ${::tmax_ps}p\n"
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
    append deck "reset\ntran 10p 1.2n 0 ${::tmax_ps}p\n"
    set wanted {}
    for {set i 0} {$i < $::copies} {incr i} {
        append deck "let offset = const.middle\[$i\]*1e12\necho figure offset_$i \$&offset\n"
        append deck "let decision = v(r$i)\[length(v(r$i))-1\] - v(rb$i)\[length(v(rb$i))-1\]\necho figure repeat_$i \$&decision\n"
        lappend wanted offset_$i repeat_$i
    }
    # and 1 ps past it, beyond the last step's reach but far inside the offset spread
    for {set i 0} {$i < $::copies} {incr i} {
        append deck "let skew = const.high\[$i\] + 1e-12\nalterparam skew$i = \$&skew\n"
    }
    append deck "reset\ntran 10p 1.2n 0 ${::tmax_ps}p\n"
    for {set i 0} {$i < $::copies} {incr i} {
        append deck "let decision = v(r$i)\[length(v(r$i))-1\] - v(rb$i)\[length(v(rb$i))-1\]\necho figure past_$i \$&decision\n"
        lappend wanted past_$i
    }
    append deck ".endc\n.end"
    return [list $deck $wanted]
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

set sky [dict get $sizes sky130]

test sizing-1.1 {an unknown kit fails} -body {
    sizing::run nokit [file join $run nokit.tcl]
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test sizing-1.2 {a kit entry without a hand parameter fails} -body {
    scratch "[list dict set kits::table sky130 [dict remove [kits::get $kit] cpass]]\n[list sizing::figures sky130 $sky]"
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

test sizing-1.6 {the threshold sigma of a minimum device follows the models} -body {
    list [format %.1f [sizing::sigma_vt sky130 n 0.42 0.15]] [format %.1f [sizing::sigma_vt ihp n 0.15 0.13]] \
        [format %.1f [sizing::sigma_vt ihp p 0.15 0.13]]
} -result {55.4 27.9 15.8}

test sizing-1.7 {a path that never switches fails} -body {
    set law [kits::value $kit law_tt]
    foreach type {n p} {
        dict set law $type id0 1e-6
    }
    scratch "[list dict set kits::table sky130 law_tt $law]\n[list sizing::stage_delay sky130 tt $sky]"
} -returnCodes error -match glob -result {path model at tt: node * crossed half supply 0 times, not 2}

test sizing-1.8 {a threshold at the supply fails} -body {
    set law [kits::value $kit law_tt]
    dict set law p vt [dict get $law vdd]
    scratch "[list dict set kits::table sky130 law_tt $law]\nsizing::law sky130 tt"
} -returnCodes error -result {kit 'sky130': 'law_tt p' needs vt below vdd}

# The least time offset wins in either order of the search, and one just over the aim is reported.
proc pick {offsets} {
    scratch [string map [list @offsets [list $offsets]] {
        set offsets @offsets
        dict set kits::table sky130 sense_widths {0.84 1.26}
        dict set kits::table sky130 drive_widths {0.42}
        proc sizing::arbiter_offset {kit sizes {drawn 0} {wired 0}} {
            upvar #0 offsets offsets
            return [dict create offset [dict get $offsets [dict get $sizes arbiter sense_n w]]]
        }
        dict get [sizing::choose sky130] arbiter sense_n w
    }]
}

test sizing-1.9 {the least offset is taken when it comes first} -body {
    pick {0.84 2.5 1.26 2.6}
} -result 0.84

test sizing-1.10 {the least offset is taken when it comes last} -body {
    pick {0.84 2.6 1.26 2.5}
} -result 1.26

test sizing-1.11 {an arbiter just over its target in any view is over the aim, in either order} -body {
    list [sizing::over_aim {final_target_ps 3.0 arbiter_offset_ps 2.0 drawn_arbiter_offset_ps 2.5 wired_arbiter_offset_ps 3.01}] \
        [sizing::over_aim {final_target_ps 3.0 arbiter_offset_ps 3.01 drawn_arbiter_offset_ps 2.5 wired_arbiter_offset_ps 2.0}]
} -result [lrepeat 2 {the least arbiter time offset in the search is 3.01 ps, over the aim of 3.00 ps}]

test sizing-1.12 {an arbiter at its target meets the aim} -body {
    sizing::over_aim {final_target_ps 3.0 arbiter_offset_ps 2.0 drawn_arbiter_offset_ps 2.5 wired_arbiter_offset_ps 3.0}
} -result {}

test sizing-1.20 {figures without a view's offset fail the aim} -body {
    sizing::over_aim {final_target_ps 3.0 arbiter_offset_ps 2.0 drawn_arbiter_offset_ps x}
} -returnCodes error -result {the figures have no number 'drawn_arbiter_offset_ps'}

test sizing-1.21 {figures without a target fail the aim} -body {
    sizing::over_aim {arbiter_offset_ps 2.0 drawn_arbiter_offset_ps 2.5 wired_arbiter_offset_ps 2.0}
} -returnCodes error -result {the figures have no number 'final_target_ps'}

# A stage of 10 ps on both edges makes a chain of sqrt(32) x 10 = 56.57 ps, 80.55 ps extracted
# at a ratio of 1.424: the final target is 0.04 of it, 3.222 ps, and the intermediate one 0.1
# of the race at stage 6, sqrt(6/32) of the chain, 3.488 ps.
proc targets {ratio} {
    scratch [string map [list @ratio $ratio] {
        dict set kits::table sky130 extracted_sigma_ratio @ratio
        proc sizing::stage_sigma {args} {
            return {rise 10.0 fall 10.0}
        }
        lmap value [dict values [sizing::arbiter_targets sky130 {}]] {format %.3f $value}
    }]
}

test sizing-1.22 {the arbiter targets are shares of the extracted chain sigma} -body {
    targets 1.424
} -result {56.569 80.554 3.222 3.488}

test sizing-1.23 {a ratio below 1 fails} -body {
    targets 0.99
} -returnCodes error -result {kit 'sky130': 'extracted_sigma_ratio' 0.99 is below 1}

test sizing-1.25 {the drawn stage keeps half of a shared diffusion on m, as its rows draw it} -body {
    list [format %.3f [sizing::mux_share sky130 [netlist::load_sizes sky130]]] \
        [format %.3f [sizing::mux_share ihp [netlist::load_sizes ihp]]]
} -result {0.500 0.647}

test sizing-1.26 {a stage topology that is not drawn keeps a whole contacted diffusion on m} -body {
    set trial [netlist::load_sizes sky130]
    dict set trial stage topology tristate
    sizing::mux_share sky130 $trial
} -result 1.0

test sizing-1.27 {a shared diffusion longer than a contacted one counts as a contacted one} -body {
    set trial [netlist::load_sizes sky130]
    dict set trial stage tg_n {w 0.42 l 0.15}
    set pitch [kits::value sky130 stage_pitch]
    kits::set_entry sky130 stage_pitch 0.80
    set share [sizing::mux_share sky130 $trial]
    kits::set_entry sky130 stage_pitch $pitch
    set share
} -result 1.0

test sizing-1.13 {the written sizes and figures read back unchanged} -body {
    set path [file join $run roundtrip.tcl]
    set figures {tpd_rise_ps 49.62 tpd_fall_ps 66.09 arbiter_offset_ps 2.589}
    set channel [open $path w]
    puts -nonewline $channel [sizing::text $kit $sky $figures]
    close $channel
    set unit [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    $unit eval $text
    set back [list [$unit eval {set sizes}] [$unit eval {set figures}]]
    interp delete $unit
    set same_sizes [expr {[dict keys [lindex $back 0]] eq [dict keys $sky]}]
    dict for {cell devices} $sky {
        dict for {device size} $devices {
            if {[llength $size] == 1} {
                if {[dict get [lindex $back 0] $cell $device] ne $size} {
                    set same_sizes 0
                }
                continue
            }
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

# The committed figures of a kit are what the generator computes for its committed sizes.
proc stale {kit} {
    set fresh [dict get [sizing::figures $kit [dict get $::sizes $kit]] figures]
    set differ {}
    dict for {key value} $fresh {
        if {![dict exists $::hand $kit $key] || [dict get $::hand $kit $key] != $value} {
            lappend differ $key
        }
    }
    return $differ
}

test sizing-1.14 {the committed SKY130 figures are what the generator computes} -body {
    stale sky130
} -result {}

test sizing-1.15 {the committed SG13G2 figures are what the generator computes} -body {
    stale ihp
} -result {}

test sizing-1.16 {each kit's arbiter time offset by hand meets its target in every view} -body {
    lmap each $kits {sizing::over_aim [dict get $hand $each]}
} -result {{} {}}

test sizing-1.17 {a sense width that is not a number fails} -body {
    scratch "[list dict set kits::table sky130 sense_widths {0.84 wide}]\nsizing::widths sky130 sense_widths"
} -returnCodes error -result {kit 'sky130': 'sense_widths' holds 'wide', not a width of 0.42 um or more}

test sizing-1.18 {a drive width just under the kit's minimum fails} -body {
    scratch "[list dict set kits::table ihp drive_widths {0.20 0.145}]\nsizing::widths ihp drive_widths"
} -returnCodes error -result {kit 'ihp': 'drive_widths' holds '0.145', not a width of 0.15 um or more}

test sizing-1.19 {an empty list of sense widths fails} -body {
    scratch "[list dict set kits::table ihp sense_widths {}]\nsizing::widths ihp sense_widths"
} -returnCodes error -result {kit 'ihp': 'sense_widths' is not a list of widths}

# LENGTH LAW
test sizing-1.21 {a longer channel scales the current by its factor, with no shift} -body {
    scratch {
        dict set kits::table sky130 length_n {0.30 {factor 0.5 shift 0.0}}
        sizing::use_law sky130 ss
        format %.6f [expr {[sizing::current n 1.0 0.30 1.2 1.0 0.0]/[sizing::current n 1.0 0.15 1.2 1.0 0.0]}]
    }
} -result 0.500000

test sizing-1.22 {the shift of a longer channel acts as a threshold shift} -body {
    scratch {
        dict set kits::table sky130 length_n {0.30 {factor 1.0 shift 0.02}}
        sizing::use_law sky130 ss
        expr {[sizing::current n 1.0 0.30 1.2 1.0 0.0] == [sizing::current n 1.0 0.15 1.2 1.0 0.02]}
    }
} -result 1

test sizing-1.23 {a length with no law fails} -body {
    scratch {
        sizing::use_law sky130 ss
        sizing::current n 1.0 0.50 1.2 1.0 0.0
    }
} -returnCodes error -result {the kit table has no length law of the n device at l 0.50 um}

test sizing-1.24 {a garbled length law fails} -body {
    scratch {
        dict set kits::table sky130 length_n {0.30 {factor 0.6}}
        sizing::use_law sky130 ss
    }
} -returnCodes error -result {kit 'sky130': 'length_n' at 0.30 has no number 'shift'}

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

test sizing-2.6 {a device's op vector in each kit} -body {
    join [list [device_vector sky130 xdut0 out_t_n nmos vth] [device_vector ihp xdut0 out_t_p pmos vth]]
} -result {@m.xdut0.xout_t_n.msky130_fd_pr__nfet_01v8[vth] @n.xdut0.xout_t_p.nsg13_lv_pmos[vth]}

# The path model computes each view afresh, so the lookup is checked against an independent figure.
test sizing-2.7 {the hand view follows the kit's schematic, which carries junctions on both kits} -body {
    set result {}
    foreach each $kits {
        set plain [format %.4g [lindex [sizing::stage_delay $each tt [dict get $sizes $each]] 0]]
        set drawn [format %.4g [lindex [sizing::stage_delay $each tt [dict get $sizes $each] drawn 1] 0]]
        set offset [format %.4g [dict get [sizing::arbiter_offset $each [dict get $sizes $each] 1] offset]]
        lappend result [expr {[hand $each tpd_rise_ps] == $drawn}] [expr {$drawn > 1.1*$plain}] \
            [expr {[hand $each arbiter_offset_ps] == $offset}]
    }
    set result
} -result {1 1 1 1 1 1}

test sizing-2.8 {a garbled junction flag fails} -body {
    set saved [kits::value ihp schematic_junctions]
    kits::set_entry ihp schematic_junctions yes
    try {
        hand ihp tpd_rise_ps
    } finally {
        kits::set_entry ihp schematic_junctions $saved
    }
} -returnCodes error -result {kit 'ihp': 'schematic_junctions' is neither 0 nor 1: yes}

# HAND FIGURES AGAINST SIMULATION
# The same comparisons for each kit: sizing-3 for SKY130, sizing-4 for SG13G2.
proc comparisons {kit major} {
    set name [dict get {sky130 SKY130 ihp SG13G2} $kit]
    set body {
test sizing-@M.1 {@N stage delay, rising input} -body {
    compare @K tpd_rise_ps [hand @K tpd_rise_ps] [dict get [typical @K] rise] delay
} -match regexp -result {^[01]\.\d+$}

test sizing-@M.2 {@N stage delay, falling input} -body {
    compare @K tpd_fall_ps [hand @K tpd_fall_ps] [dict get [typical @K] fall] delay
} -match regexp -result {^[01]\.\d+$}

test sizing-@M.3 {@N: the two edges differ by more than the tolerance, by hand and in simulation} -body {
    set limit [expr {1 + [dict get $tolerance @K delay]}]
    list [expr {[hand @K tpd_fall_ps]/[hand @K tpd_rise_ps] > $limit}] \
        [expr {[dict get [typical @K] fall]/[dict get [typical @K] rise] > $limit}]
} -result {1 1}

test sizing-@M.4 {@N: swapped edges fail the comparison} -body {
    set limit [dict get $tolerance @K delay]
    list [catch {within [hand @K tpd_rise_ps] [dict get [typical @K] fall] $limit}] \
        [catch {within [hand @K tpd_fall_ps] [dict get [typical @K] rise] $limit}]
} -match regexp -result {^(1 [01]|[01] 1)$}

test sizing-@M.5 {@N energy per evaluation of a stage} -body {
    compare @K energy_stage_fj [hand @K energy_stage_fj] [dict get [typical @K] energy] energy
} -match regexp -result {^[01]\.\d+$}

test sizing-@M.6 {@N: mismatch draws every instance apart, at the kit's sigma} -body {
    set result {}
    foreach device [list out_t_n [out_pfet @K]] type {n p} size {out_n out_p} fingers [list 1 [kits::value @K stage_out_fingers]] {
        set values [values [stage_copies @K] vth_${device}_*]
        set w [expr {[dict get $sizes @K stage $size w] / $fingers}]
        set expected [sizing::sigma_vt @K $type $w [dict get $sizes @K stage $size l]]
        lappend result [llength $values] [llength [lsort -unique -real $values]] \
            [compare @K sigma_vt_$type $expected [expr {1e3*[sigma $values]}] sigma]
    }
    lmap {count unique ratio} $result {expr {$count == $::copies && $unique == $count && $ratio > 0}}
} -result {1 1}

test sizing-@M.7 {@N per-stage sigma of the path difference, both edges} -body {
    set rise [sigma [values [stage_copies @K] difference_rise_*]]
    set fall [sigma [values [stage_copies @K] difference_fall_*]]
    puts [format "sizing @K: sigma by edge, simulated: rising %.4g ps, falling %.4g ps" $rise $fall]
    compare @K sigma_stage_ps [hand @K sigma_stage_ps] [expr {sqrt(($rise**2 + $fall**2)/2)}] sigma
} -match regexp -result {^[01]\.\d+$}

test sizing-@M.8 {@N slope of a stage's rising output into the arbiter, slow corner} -body {
    compare @K arbiter_slope_mv_ps [hand @K arbiter_slope_mv_ps] [dict get [slow_slope @K] slope] slope
} -match regexp -result {^[01]\.\d+$}

test sizing-@M.9 {@N: the bisection kept each arbiter's mismatch across reset} -body {
    set wrong 0
    foreach value [values [arbiter_copies @K] repeat_*] {
        if {$value <= 0} {
            incr wrong
        }
    }
    set wrong
} -result 0

test sizing-@M.11 {@N: every arbiter decides for in_t 1 ps past its upper bound} -body {
    set wrong 0
    foreach value [values [arbiter_copies @K] past_*] {
        if {$value <= 0} {
            incr wrong
        }
    }
    set wrong
} -result 0

test sizing-@M.10 {@N arbiter voltage offset sigma, slow corner} -body {
    set offsets [values [arbiter_copies @K] offset_*]
    if {[llength [lsort -unique -real $offsets]] < [llength $offsets]/2} {
        error "the offsets repeat: $offsets"
    }
    set slope [hand @K arbiter_slope_mv_ps]
    puts [format "sizing @K: arbiter time offset sigma, simulated: %.4g ps at a %.4g ps ramp" [sigma $offsets] [hand @K arbiter_ramp_ps]]
    # Ideal ramps have no last stage, so its edge term is left out of the hand figure here.
    set own [expr {sqrt([hand @K arbiter_sense_ps]**2 + [hand @K arbiter_drive_ps]**2 + [hand @K arbiter_latch_ps]**2)}]
    compare @K arbiter_sigma_mv [expr {$own*$slope}] [expr {[sigma $offsets]*$slope}] sigma
} -match regexp -result {^[01]\.\d+$}
}
    uplevel #0 [string map [list @M $major @K $kit @N $name] $body]
}

comparisons sky130 3
comparisons ihp 4

file delete -force $run
cleanupTests
