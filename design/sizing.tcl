set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kits kits.tcl]
source [file join $root netlist cells.tcl]

namespace eval sizing {
    variable final_share      0.04 ;# final arbiter's balance sigma over the extracted chain sigma, both at the slow corner
    variable intermediate_share 0.1 ;# intermediate arbiter's over the race sigma at stage 6
    variable tap              6    ;# stages before the intermediate arbiter
    variable stages           32
    variable blocks           4
    variable wiring_factor    1.5  ;# aim for extracted over schematic delay, taken as the growth of every path node
    variable energy_limit_pj  5.0  ;# the energy row
    variable ramp_ps          60.0 ;# launch ramp into the first stage of the path model
    variable step_ps          0.25
    variable shift_mv         20.0 ;# threshold step for the mismatch sensitivities
}

# KIT PARAMETERS
proc sizing::number {kit key} {
    set value [kits::value $kit $key]
    if {![string is double -strict $value]} {
        error "kit '$kit': '$key' is not a number: $value"
    }
    return $value
}

proc sizing::law {kit corner} {
    set law [kits::value $kit law_$corner]
    if {[catch {dict size $law}]} {
        error "kit '$kit': 'law_$corner' is not a dictionary"
    }
    foreach key {vdd temp} {
        if {![dict exists $law $key] || ![string is double -strict [dict get $law $key]]} {
            error "kit '$kit': 'law_$corner' has no number '$key'"
        }
    }
    foreach type {n p} {
        foreach key {id0 vt alpha vd0 lambda swing} {
            if {![dict exists $law $type $key] || ![string is double -strict [dict get $law $type $key]]} {
                error "kit '$kit': 'law_$corner $type' has no number '$key'"
            }
        }
        if {[dict get $law $type vt] >= [dict get $law vdd]} {
            error "kit '$kit': 'law_$corner $type' needs vt below vdd"
        }
    }
    return $law
}

# Latch widths of the arbiter search, in um
proc sizing::arbiter_widths {kit} {
    set widths [kits::value $kit arbiter_widths]
    set wmin [number $kit wmin]
    if {[catch {llength $widths} count] || $count == 0} {
        error "kit '$kit': 'arbiter_widths' is not a list of widths"
    }
    foreach width $widths {
        if {![string is double -strict $width] || $width < $wmin - 1e-9} {
            error "kit '$kit': 'arbiter_widths' holds '$width', not a width of $wmin um or more"
        }
    }
    return $widths
}

# One device's threshold sigma in mV, single device
proc sizing::sigma_vt {kit type w l} {
    set avt [number $kit avt_$type]
    set shape [kits::value $kit avt_shape_$type]
    if {[llength $shape] != 6} {
        error "kit '$kit': 'avt_shape_$type' needs six numbers"
    }
    lassign $shape al bl aw bw aa ba
    set factor [expr {($al/$l + $bl)*($aw/$w + $bw)*($aa/($w*$l) + $ba)}]
    return [expr {$avt*$factor/sqrt($w*$l)}]
}

# Switching gate capacitance in fF
proc sizing::gate {kit type w l} {
    set lmin [number $kit lmin]
    return [expr {$w*([number $kit cgate_$type] + [number $kit cox_$type]*($l - $lmin))}]
}

# Fraction of a contacted diffusion that each transmission gate of the drawn stage keeps on m,
# where the two gates of a row share one diffusion a stage_pitch long between their channels
proc sizing::mux_share {kit sizes} {
    if {[dict exists $sizes stage topology] && [dict get $sizes stage topology] ne "tg"} {
        return 1.0
    }
    set half [netlist::shared_length $kit]
    return [expr {min(1.0, $half / [number $kit diffusion_length])}]
}

# CAPACITANCES OF ONE PATH
# Nodes of one path: the stage input (two gate terminals of the straight gate, overlaps of the
# other half's crossed gate), the mux node m, and the output inverter's drain.
proc sizing::path_caps {kit sizes drawn {wired 0}} {
    foreach device {tg_n tg_p out_n out_p} {
        set $device [dict get $sizes stage $device w]
    }
    set input [expr {[number $kit cpass]*($tg_n + $tg_p) + [number $kit cov_n]*$tg_n + [number $kit cov_p]*$tg_p}]
    set mux [expr {$input + [gate $kit n $out_n [dict get $sizes stage out_n l]] + [gate $kit p $out_p [dict get $sizes stage out_p l]]}]
    set drain [expr {2*([number $kit cmiller_n]*$out_n + [number $kit cmiller_p]*$out_p)}]
    if {$drawn} {
        set junction [expr {2*([number $kit cj_n]*$tg_n + [number $kit cj_p]*$tg_p)}]
        set input [expr {$input + $junction}]
        set mux [expr {$mux + $junction * [mux_share $kit $sizes]}]
        set drain [expr {$drain + [number $kit cj_n]*$out_n + [number $kit cj_p]*$out_p}]
    }
    if {$wired} {
        set wiring [wiring $kit]
        set input [expr {$input + [dict get $wiring input]}]
        set mux [expr {$mux + [dict get $wiring mux]}]
        set drain [expr {$drain + [dict get $wiring output]}]
    }
    return [dict create input $input mux $mux drain $drain]
}

# Extracted wiring of a cell's nodes, fF
proc sizing::wiring {kit {entry stage_wiring} {keys {input mux output}}} {
    set wiring [kits::value $kit $entry]
    foreach key $keys {
        if {[catch {dict get $wiring $key} value] || ![string is double -strict $value] || $value < 0} {
            error "kit '$kit': '$entry' has no capacitance '$key'"
        }
    }
    return $wiring
}

# DEVICE LAW
# Alpha-power law (Sakurai and Newton) with the overdrive smoothed over the subthreshold swing
# and a body effect for the pass devices. Currents in uA, voltages in V.
proc sizing::current {device w l vgs vds shift {vsb 0.0}} {
    upvar #0 sizing::device_$device law
    if {$vds <= 0.0} {
        return 0.0
    }
    lassign [length_terms $device $l] factor length_shift
    set vt [expr {$law(vt) + $shift + $length_shift + $law(gamma)*(sqrt($law(phi) + $vsb) - sqrt($law(phi)))}]
    set u [expr {($vgs - $vt)/$law(swing)}]
    set overdrive [expr {$u > 30.0 ? $vgs - $vt : $law(swing)*log(1.0 + exp($u))}]
    set drive [expr {$overdrive/($law(vdd) - $law(vt))}]
    set saturated [expr {$law(id0)*$w*$factor*pow($drive, $law(alpha))*(1.0 + $law(lambda)*($vds - $law(vdd)))}]
    set vdsat [expr {$law(vd0)*pow($drive, $law(alpha)/2.0)}]
    if {$vds >= $vdsat} {
        return $saturated
    }
    set x [expr {$vds/$vdsat}]
    return [expr {$saturated*(2.0 - $x)*$x}]
}

# The law is fitted at the shortest channel. A longer one scales the current by a measured
# factor and shifts the threshold, both from the kit table, since neither follows 1/l.
proc sizing::length_terms {device l} {
    upvar #0 sizing::device_$device law
    if {abs($l - $law(lmin)) < 1e-9} {
        return {1.0 0.0}
    }
    set key [format %.2f $l]
    if {![dict exists $law(lengths) $key]} {
        error "the kit table has no length law of the $device device at l $key um"
    }
    return [list [dict get $law(lengths) $key factor] [dict get $law(lengths) $key shift]]
}

# Current from node a to node b through a transmission gate that is on
proc sizing::pass {wn wp l a b shift_n shift_p vdd} {
    if {$a >= $b} {
        set high $a; set low $b; set sign 1.0
    } else {
        set high $b; set low $a; set sign -1.0
    }
    set n [current n $wn $l [expr {$vdd - $low}] [expr {$high - $low}] $shift_n $low]
    set p [current p $wp $l $high [expr {$high - $low}] $shift_p [expr {$vdd - $high}]]
    return [expr {$sign*($n + $p)}]
}

# Length laws of a kit's device type: length -> {factor shift}
proc sizing::lengths {kit type} {
    if {[catch {kits::value $kit length_$type} table]} {
        return {}
    }
    if {[catch {dict size $table}]} {
        error "kit '$kit': 'length_$type' is not a dictionary"
    }
    set result {}
    dict for {length terms} $table {
        foreach key {factor shift} {
            if {[catch {dict get $terms $key} value] || ![string is double -strict $value]} {
                error "kit '$kit': 'length_$type' at $length has no number '$key'"
            }
        }
        if {![string is double -strict $length] || [dict get $terms factor] <= 0} {
            error "kit '$kit': 'length_$type' holds '$length $terms', not a length with a positive factor"
        }
        dict set result [format %.2f $length] $terms
    }
    return $result
}

proc sizing::use_law {kit corner} {
    set law [law $kit $corner]
    foreach type {n p} {
        array unset ::sizing::device_$type
        array set ::sizing::device_$type [dict get $law $type]
        array set ::sizing::device_$type [list vdd [dict get $law vdd] lmin [number $kit lmin] \
            gamma [number $kit gamma_$type] phi [number $kit phi] lengths [lengths $kit $type]]
    }
    return [dict get $law vdd]
}

# PATH MODEL
# One path of a chain of stages, all straight, driven by a ramp that rises and later falls.
# Stage k takes node a(k-1) through its gate to m(k) and drives a(k). A last mux node loads the
# last stage like a following stage, unless a load capacitance is given for the last output.
# Shifts: dict of stage -> {tg_n tg_p out_n out_p} threshold shifts in V.
# Returns the 50 % crossing times of every a(k) and the slope of the last output's first edge.
proc sizing::path {kit corner sizes args} {
    variable ramp_ps
    variable step_ps
    set options [dict merge {shifts {} stages 4 load {} drawn 0 wired 0 edges 2 wave 0} $args]
    dict with options {}
    set vdd [use_law $kit $corner]
    foreach device {tg_n tg_p out_n out_p} {
        set w($device) [dict get $sizes stage $device w]
        set l($device) [dict get $sizes stage $device l]
    }
    set caps [path_caps $kit $sizes $drawn $wired]
    set c_mux [dict get $caps mux]
    set c_out [expr {[dict get $caps drain] + [dict get $caps input]}]
    set c_last [expr {$load eq "" ? $c_out : [dict get $caps drain] + $load}]
    set next_mux [expr {$load eq "" ? $stages + 1 : $stages}]

    for {set k 0} {$k <= $stages} {incr k} {
        set a($k) [expr {$k % 2 ? $vdd : 0.0}]
        set shift([expr {$k + 1}]) [expr {[dict exists $shifts [expr {$k + 1}]] ? [dict get $shifts [expr {$k + 1}]] : {0 0 0 0}}]
        set m([expr {$k + 1}]) $a($k)
    }
    # long enough for every node to settle, slow corner and the largest arbiter load included
    set settle [expr {$ramp_ps + $stages*($wired ? 400.0 : 150.0) + ($load eq "" ? 0.0 : 200.0*$load)}]
    set rise_at 20.0
    set fall_at [expr {$rise_at + $settle}]
    set end [expr {$edges == 2 ? $fall_at + $settle : $settle}]
    set half [expr {$vdd/2.0}]
    set crossings [dict create]
    set slope ""
    set last {}
    set dt $step_ps
    set scale [expr {$dt*1e-3}]

    for {set t 0.0} {$t < $end} {set t [expr {$t + $dt}]} {
        if {$t < $rise_at} {
            set source 0.0
        } elseif {$t < $rise_at + $ramp_ps} {
            set source [expr {$vdd*($t - $rise_at)/$ramp_ps}]
        } elseif {$t < $fall_at} {
            set source $vdd
        } elseif {$t < $fall_at + $ramp_ps} {
            set source [expr {$vdd*(1.0 - ($t - $fall_at)/$ramp_ps)}]
        } else {
            set source 0.0
        }
        set before(0) $a(0)
        set a(0) $source
        for {set k 1} {$k <= $next_mux} {incr k} {
            lassign $shift($k) s_tn s_tp s_on s_op
            set into_mux($k) [pass $w(tg_n) $w(tg_p) $l(tg_n) $a([expr {$k - 1}]) $m($k) $s_tn $s_tp $vdd]
            if {$k <= $stages} {
                set up [current p $w(out_p) $l(out_p) [expr {$vdd - $m($k)}] [expr {$vdd - $a($k)}] $s_op]
                set down [current n $w(out_n) $l(out_n) $m($k) $a($k) $s_on]
                set into_out($k) [expr {$up - $down}]
            }
        }
        for {set k 1} {$k <= $next_mux} {incr k} {
            set m($k) [expr {$m($k) + $into_mux($k)*$scale/$c_mux}]
            if {$k > 1} {
                set into_out([expr {$k - 1}]) [expr {$into_out([expr {$k - 1}]) - $into_mux($k)}]
            }
        }
        for {set k 1} {$k <= $stages} {incr k} {
            set before($k) $a($k)
            set capacitance [expr {$k == $stages ? $c_last : $c_out}]
            set a($k) [expr {$a($k) + $into_out($k)*$scale/$capacitance}]
            if {$k == $stages && $slope eq "" && $before($k) < $half && $a($k) >= $half} {
                set slope [expr {abs($a($k) - $before($k))/$dt*1e3}]
            }
        }
        if {$wave} {
            lappend last $t $a($stages)
        }
        for {set k 0} {$k <= $stages} {incr k} {
            if {($before($k) < $half && $a($k) >= $half) || ($before($k) > $half && $a($k) <= $half)} {
                dict lappend crossings $k [expr {$t + $dt*($half - $before($k))/($a($k) - $before($k))}]
            }
        }
    }
    for {set k 0} {$k <= $stages} {incr k} {
        if {![dict exists $crossings $k] || [llength [dict get $crossings $k]] != $edges} {
            error "path model at $corner: node $k crossed half supply [expr {[dict exists $crossings $k] ? [llength [dict get $crossings $k]] : 0}] times, not $edges"
        }
    }
    return [dict create crossings $crossings slope_mv_ps $slope last $last]
}

# Delay of stage k for a rising and a falling input edge, in ps
proc sizing::stage_delay {kit corner sizes args} {
    set k 3
    set crossings [dict get [path $kit $corner $sizes {*}$args] crossings]
    set first [expr {[lindex [dict get $crossings $k] 0] - [lindex [dict get $crossings [expr {$k - 1}]] 0]}]
    set second [expr {[lindex [dict get $crossings $k] 1] - [lindex [dict get $crossings [expr {$k - 1}]] 1]}]
    # stage k's input rises on the launch edge when k-1 is even
    return [expr {($k - 1) % 2 ? [list $second $first] : [list $first $second]}]
}

# MISMATCH
# Each device of the stage under test and of its neighbours is shifted in turn, and the change
# of the stage's own delay is taken as its sensitivity. Both paths are independent, hence sqrt 2.
proc sizing::stage_sigma {kit sizes args} {
    variable shift_mv
    set corner tt
    if {[dict exists $args corner]} {
        set corner [dict get $args corner]
        dict unset args corner
    }
    lassign [stage_delay $kit $corner $sizes {*}$args] rise fall
    set sum_rise 0.0
    set sum_fall 0.0
    set sensitivities {}
    foreach stage {2 3 4} {
        foreach device {tg_n tg_p out_n out_p} type {n p n p} index {0 1 2 3} {
            set shift {0 0 0 0}
            lset shift $index [expr {$shift_mv*1e-3}]
            lassign [stage_delay $kit $corner $sizes {*}$args shifts [dict create $stage $shift]] shifted_rise shifted_fall
            set sigma [sigma_vt $kit $type [dict get $sizes stage $device w] [dict get $sizes stage $device l]]
            set per_rise [expr {($shifted_rise - $rise)/$shift_mv}]
            set per_fall [expr {($shifted_fall - $fall)/$shift_mv}]
            dict set sensitivities [expr {$stage - 3}] $device [list $per_rise $per_fall]
            set sum_rise [expr {$sum_rise + pow($per_rise*$sigma, 2)}]
            set sum_fall [expr {$sum_fall + pow($per_fall*$sigma, 2)}]
        }
    }
    return [dict create rise [expr {sqrt(2.0*$sum_rise)}] fall [expr {sqrt(2.0*$sum_fall)}] sensitivities $sensitivities]
}

# ARBITER
# At the decision the latch's inputs and both latch nodes sit near one switching threshold, so
# every latch device's threshold error is referred to the latch input with unit weight.
proc sizing::latch_sigma_mv {kit sizes} {
    set sum 0.0
    foreach device {latch_n latch_n latch_p latch_p} type {n n p p} {
        set size [dict get $sizes arbiter $device]
        set sum [expr {$sum + pow([sigma_vt $kit $type [dict get $size w] [dict get $size l]], 2)}]
    }
    return [expr {sqrt(2.0*$sum)}]
}

# The latch nodes hold still until the decision, so an input device carries no Miller charge. It
# swings from off to on (n) or from on to off (p), and is taken at the mean of the two.
proc sizing::latch_input_ff {kit sizes} {
    set lmin [number $kit lmin]
    set total 0.0
    foreach device {latch_n latch_p} type {n p} {
        set w [dict get $sizes arbiter $device w]
        set extra [expr {[dict get $sizes arbiter $device l] - $lmin}]
        set on [expr {[number $kit cgg_on_$type] + [number $kit cox_$type]*$extra}]
        set off [expr {[number $kit cgg_off_$type] + [number $kit cdep_$type]*$extra}]
        set total [expr {$total + $w*($on + $off)/2.0}]
    }
    return $total
}

proc sizing::buffered {sizes} {
    return [dict exists $sizes arbiter sense_n]
}

# Load of the arbiter on the last stage: the sense inverter's gate, or the latch's input
proc sizing::arbiter_input_ff {kit sizes} {
    if {![buffered $sizes]} {
        return [latch_input_ff $kit $sizes]
    }
    return [expr {[gate $kit n [dict get $sizes arbiter sense_n w] [dict get $sizes arbiter sense_n l]] \
        + [gate $kit p [dict get $sizes arbiter sense_p w] [dict get $sizes arbiter sense_p l]]}]
}

# INPUT BUFFER
# Sense and drive inverters driven by the last stage's output (a list of time and voltage),
# integrated as the path is. shifts holds threshold shifts in V of sense_n, sense_p, drive_n
# and drive_p. Returns the time at which the drive output crosses half the supply, where the
# latch decides, and its slope there in mV/ps.
proc sizing::buffer_timing {kit sizes wave drawn {shifts {0 0 0 0}} {wired 0}} {
    variable step_ps
    set vdd $::sizing::device_n(vdd)
    set half [expr {$vdd/2.0}]
    set arbiter [dict get $sizes arbiter]
    foreach device {sense_n sense_p drive_n drive_p} shift $shifts {
        set w($device) [dict get $arbiter $device w]
        set l($device) [dict get $arbiter $device l]
        set s($device) $shift
    }
    set c_sense [expr {2*([number $kit cmiller_n]*$w(sense_n) + [number $kit cmiller_p]*$w(sense_p)) \
        + [gate $kit n $w(drive_n) $l(drive_n)] + [gate $kit p $w(drive_p) $l(drive_p)]}]
    set c_drive [expr {2*([number $kit cmiller_n]*$w(drive_n) + [number $kit cmiller_p]*$w(drive_p)) \
        + [latch_input_ff $kit $sizes]}]
    if {$drawn} {
        set c_sense [expr {$c_sense + [number $kit cj_n]*$w(sense_n) + [number $kit cj_p]*$w(sense_p)}]
        set c_drive [expr {$c_drive + [number $kit cj_n]*$w(drive_n) + [number $kit cj_p]*$w(drive_p)}]
    }
    if {$wired} {
        set c_sense [expr {$c_sense + [dict get [wiring $kit arbiter_wiring {input sensed driven}] sensed]}]
        set c_drive [expr {$c_drive + [dict get [wiring $kit arbiter_wiring {input sensed driven}] driven]}]
    }
    set scale [expr {$step_ps*1e-3}]
    set sense $vdd
    set drive 0.0
    foreach {t input} $wave {
        set into_sense [expr {[current p $w(sense_p) $l(sense_p) [expr {$vdd - $input}] [expr {$vdd - $sense}] $s(sense_p)] \
            - [current n $w(sense_n) $l(sense_n) $input $sense $s(sense_n)]}]
        set into_drive [expr {[current p $w(drive_p) $l(drive_p) [expr {$vdd - $sense}] [expr {$vdd - $drive}] $s(drive_p)] \
            - [current n $w(drive_n) $l(drive_n) $sense $drive $s(drive_n)]}]
        set sense [expr {$sense + $into_sense*$scale/$c_sense}]
        set next [expr {$drive + $into_drive*$scale/$c_drive}]
        if {$drive < $half && $next >= $half} {
            return [list [expr {$t + $step_ps*($half - $drive)/($next - $drive)}] [expr {($next - $drive)/$step_ps*1e3}]]
        }
        set drive $next
    }
    error "the arbiter's input buffer did not switch in the path model"
}

# TIME OFFSET
# The last stage's rising output into the arbiter at the slow corner. Each buffer device's
# threshold is shifted in turn, and the shift of the time at which the drive output crosses
# half the supply times the device's threshold sigma gives its term. An inverter whose input
# edge is fast against its own delay moves by its delay change, not by its switching point
# over the input slope, so both are taken from the transient. The latch's voltage offset is
# divided by the slope of the drive output. Each input has its own buffer, hence sqrt 2.
proc sizing::arbiter_offset {kit sizes {drawn 0} {wired 0}} {
    variable shift_mv
    set load [arbiter_input_ff $kit $sizes]
    if {$wired && [buffered $sizes]} {
        set load [expr {$load + [dict get [wiring $kit arbiter_wiring {input sensed driven}] input]}]
    }
    set path [path $kit ss $sizes stages 4 load $load edges 1 drawn $drawn wired $wired wave 1]
    set last [dict get $path last]
    set result [dict create slope [dict get $path slope_mv_ps] rise [rise_time $last $::sizing::device_n(vdd)]]
    set latch [latch_sigma_mv $kit $sizes]
    if {![buffered $sizes]} {
        dict set result offset [expr {$latch/[dict get $result slope]}]
        return $result
    }
    lassign [buffer_timing $kit $sizes $last $drawn {0 0 0 0} $wired] time slope
    set shift [expr {$shift_mv*1e-3}]
    set parts {}
    foreach inverter {sense drive} indices {{0 1} {2 3}} {
        set sum 0.0
        foreach device [list ${inverter}_n ${inverter}_p] type {n p} index $indices {
            set shifts {0 0 0 0}
            lset shifts $index $shift
            set moved [lindex [buffer_timing $kit $sizes $last $drawn $shifts $wired] 0]
            set size [dict get $sizes arbiter $device]
            set sigma [sigma_vt $kit $type [dict get $size w] [dict get $size l]]
            set sum [expr {$sum + pow(($moved - $time)/$shift_mv*$sigma, 2)}]
        }
        lappend parts [expr {sqrt(2.0*$sum)}]
    }
    lappend parts [expr {$latch/$slope}]

    # The skew is taken where the inputs cross half the supply, but the buffer decides later on
    # the edge, so a last-stage device that changes the edge's shape moves the balance point.
    set half [lindex [dict get $path crossings 4] 0]
    set sum 0.0
    foreach device {out_n out_p} type {n p} index {2 3} {
        set shifts {0 0 0 0}
        lset shifts $index $shift
        set moved_path [path $kit ss $sizes stages 4 load $load edges 1 drawn $drawn wired $wired wave 1 \
            shifts [dict create 4 $shifts]]
        set moved [lindex [buffer_timing $kit $sizes [dict get $moved_path last] $drawn {0 0 0 0} $wired] 0]
        set moved_half [lindex [dict get $moved_path crossings 4] 0]
        set size [dict get $sizes stage $device]
        set sigma [sigma_vt $kit $type [dict get $size w] [dict get $size l]]
        set sum [expr {$sum + pow((($moved - $moved_half) - ($time - $half))/$shift_mv*$sigma, 2)}]
    }
    lappend parts [expr {sqrt(2.0*$sum)}]
    dict set result parts $parts
    set total 0.0
    foreach part $parts {
        set total [expr {$total + $part**2}]
    }
    dict set result offset [expr {sqrt($total)}]
    return $result
}

# 10 to 90 % time of the first rising edge of a wave, ps
proc sizing::rise_time {wave vdd} {
    set found {}
    set previous {}
    foreach level [list [expr {0.1*$vdd}] [expr {0.9*$vdd}]] {
        foreach {t value} $wave {
            if {$previous ne "" && [lindex $previous 1] < $level && $value >= $level} {
                lassign $previous t0 v0
                lappend found [expr {$t0 + ($level - $v0)*($t - $t0)/($value - $v0)}]
                break
            }
            set previous [list $t $value]
        }
        set previous {}
    }
    if {[llength $found] != 2} {
        error "the arbiter's input never rises from 10 to 90 % of the supply in the path model"
    }
    return [expr {[lindex $found 1] - [lindex $found 0]}]
}

# SIZES
# Widths of the arbiter's input buffer that the search takes, in um
proc sizing::widths {kit key} {
    set widths [kits::value $kit $key]
    set wmin [number $kit wmin]
    if {[catch {llength $widths} count] || $count == 0} {
        error "kit '$kit': '$key' is not a list of widths"
    }
    foreach width $widths {
        if {![string is double -strict $width] || $width < $wmin - 1e-9} {
            error "kit '$kit': '$key' holds '$width', not a width of $wmin um or more"
        }
    }
    return $widths
}

proc sizing::size_entry {kit key} {
    set size [kits::value $kit $key]
    if {[catch {dict get $size w} w] || [catch {dict get $size l} l] \
            || ![string is double -strict $w] || ![string is double -strict $l] \
            || $w < [number $kit wmin] - 1e-9 || $l < [number $kit lmin] - 1e-9} {
        error "kit '$kit': '$key' is not a size of w and l at the kit's minimum or more: $size"
    }
    return [list w $w l $l]
}

# The stage's mux and select buffer stay at the kit's minimum. The output nfet stays at the
# minimum too and the output pfet is far wider, so that on both edges the stage's delay
# difference comes from nfets, whose delay changes alike with temperature and supply. The pfet
# also drives the rising edge into the final arbiter, which sets most of the arbiter's time
# offset, so it takes the least width of the kit table's list with which the arbiter meets its
# aim, or else the width that comes closest. For each width the arbiter's sense nfet and drive inverter are
# searched, and the least time offset with junctions and extracted wiring is taken. A wider
# sense gate lowers the threshold error but slows the edge that the last stage drives into it.
# The drive pfet raises the latch input, whose nfet stack then carries the latch's offset, so it
# is the kit table's ratio times the drive nfet.
proc sizing::choose {kit} {
    set wmin [number $kit wmin]
    set lmin [number $kit lmin]
    set minimum [list w $wmin l $lmin]
    set fixed [dict create sense_p $minimum \
        latch_n [size_entry $kit latch_n_size] latch_p [size_entry $kit latch_p_size] \
        out_n $minimum out_p [list w [expr {2*$wmin}] l $lmin]]
    set ratio [number $kit drive_ratio]
    if {$ratio < 1.0} {
        error "kit '$kit': 'drive_ratio' $ratio is below 1"
    }
    set length [number $kit sense_length]
    if {$length < $lmin - 1e-9} {
        error "kit '$kit': 'sense_length' $length is below the kit's minimum length $lmin"
    }

    set closest {}
    foreach output [lsort -real [widths $kit stage_out_p_widths]] {
        set stage [dict create]
        foreach device {sel_n sel_p tg_n tg_p out_n} {
            dict set stage $device $minimum
        }
        dict set stage out_p [list w [format %.2f $output] l $lmin]
        set best {}
        foreach width [widths $kit sense_widths] {
            foreach drive [widths $kit drive_widths] {
                set buffer [dict create sense_n [list w [format %.2f $width] l [format %.2f $length]] \
                    drive_n [list w [format %.2f $drive] l $lmin] drive_p [list w [format %.2f [expr {$ratio*$drive}]] l $lmin]]
                set arbiter [dict create]
                foreach device {sense_n sense_p drive_n drive_p latch_n latch_p out_n out_p} {
                    dict set arbiter $device [dict get [dict merge $buffer $fixed] $device]
                }
                set sizes [dict create stage $stage arbiter $arbiter]
                set offset [dict get [arbiter_offset $kit $sizes 1 1] offset]
                if {$best eq "" || $offset < [lindex $best 0] - 1e-9} {
                    set best [list $offset $sizes]
                }
            }
        }
        set target [dict get [arbiter_targets $kit [lindex $best 1]] final_target_ps]
        if {[lindex $best 0] <= $target} {
            return [lindex $best 1]
        }
        if {$closest eq "" || [lindex $best 0] < [lindex $closest 0] - 1e-9} {
            set closest $best
        }
    }
    return [lindex $closest 1]
}

# CELLS AROUND THE RACE
# The matched delay, the XOR and the launch buffer take their sizes from the kit table, and the
# delay its inverter count a path, which the feed-forward margin sets.
proc sizing::add_cells {kit sizes} {
    foreach cell {delay ffxor launch} {
        set entry [dict create]
        set table [kits::value $kit ${cell}_sizes]
        if {[catch {dict size $table}]} {
            error "kit '$kit': '${cell}_sizes' is not a list of devices and sizes"
        }
        dict for {device size} $table {
            if {[catch {dict get $size w} w] || [catch {dict get $size l} l] \
                    || ![string is double -strict $w] || ![string is double -strict $l] \
                    || $w < [number $kit wmin] - 1e-9 || $l < [number $kit lmin] - 1e-9} {
                error "kit '$kit': '${cell}_sizes' $device is not a size of w and l at the kit's minimum or more: $size"
            }
            dict set entry $device [list w $w l $l]
        }
        if {$cell eq "delay"} {
            dict set entry inverters [kits::value $kit delay_inverters]
        }
        dict set sizes $cell $entry
    }
    return $sizes
}

# ARBITER TARGETS
# The final arbiter's balance sigma is held to a share of the extracted chain sigma, and the
# intermediate arbiters' to a share of the race sigma at stage 6, sqrt(6/32) of it, all at the
# slow corner. The stage is not drawn in every sizing, so the extracted sigma is the hand
# schematic sigma (junctions, no wiring) times the kit table's ratio of extracted to schematic
# chain sigma of the drawn stage.
proc sizing::arbiter_targets {kit sizes} {
    variable stages
    variable final_share
    variable intermediate_share
    variable tap
    set sigma [stage_sigma $kit $sizes corner ss drawn 1]
    set chain [expr {sqrt($stages * (pow([dict get $sigma rise], 2) + pow([dict get $sigma fall], 2)) / 2.0)}]
    set ratio [number $kit extracted_sigma_ratio]
    if {$ratio < 1.0} {
        error "kit '$kit': 'extracted_sigma_ratio' $ratio is below 1"
    }
    set extracted [expr {$chain * $ratio}]
    dict create chain_sigma_ss_ps $chain extracted_chain_sigma_ss_ps $extracted \
        final_target_ps [expr {$final_share * $extracted}] \
        intermediate_target_ps [expr {$intermediate_share * $extracted * sqrt(double($tap) / $stages)}]
}

# ENERGY OF THE CORE
# Switched capacitance of a netlist in fF: every device adds its gate capacitance where its
# gate is switched and a junction where a source or drain is, so cells in a row add up without
# counting a node twice. quiet is a command prefix that is true of a net that holds still.
# cpass is one terminal's charge of a conducting transmission gate, junction included.
proc sizing::tally {kit text quiet} {
    set prefix [kits::value $kit device_prefix]
    set models [dict create [kits::value $kit nmos] n [kits::value $kit pmos] p]
    set capacitance 0.0
    set area 0.0
    set devices 0
    set diffusion [kits::value $kit diffusion_length]
    foreach line [split $text \n] {
        if {![regexp "^\[$prefix\]" $line]} {
            continue
        }
        if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)\s(.*)$} $line -> drain gate source model tail]} {
            error "an unreadable device line: $line"
        }
        if {![dict exists $models $model]} {
            error "model '$model' is neither of the kit's devices: $line"
        }
        set type [dict get $models $model]
        foreach key {w l} {
            if {![regexp "(?:^|\\s)$key=(\[0-9.eE+-\]+)" $tail -> $key] || ![string is double -strict [set $key]]} {
                error "no $key= in: $line"
            }
        }
        set switched [lmap net [list $drain $source] {expr {![{*}$quiet $net]}}]
        if {![{*}$quiet $gate]} {
            set capacitance [expr {$capacitance + [gate $kit $type $w $l]}]
            # the drain's overlap sees twice the swing, as in the path model
            if {[lindex $switched 0] || [lindex $switched 1]} {
                set capacitance [expr {$capacitance + 2.0 * [number $kit cmiller_$type] * $w}]
            }
        } elseif {[lindex $switched 0] && [lindex $switched 1]} {
            # A pass device with a held gate: half of a mux's devices conduct at a time, and
            # one that conducts carries its channel charge on both terminals.
            set capacitance [expr {$capacitance + ([number $kit cpass] - [number $kit cj_$type]) * $w}]
        }
        foreach net [list $drain $source] on $switched {
            if {$on} {
                set capacitance [expr {$capacitance + [number $kit cj_$type] * $w}]
            }
        }
        set area [expr {$area + $w * ($l + 2.0 * $diffusion)}]
        incr devices
    }
    if {!$devices} {
        error "the netlist has no devices of kit '$kit'"
    }
    dict create capacitance_ff $capacitance area_um2 $area devices $devices
}

# The select nets of a stage hold still during a race; the supplies always do.
proc sizing::select_net {net} {
    expr {$net eq "c" || [regexp {^s_|^sb_} $net]}
}

proc sizing::path_quiet {net} {
    expr {$net in {vdd vss} || [select_net $net]}
}

proc sizing::supply_net {net} {
    expr {$net in {vdd vss}}
}

proc sizing::select_quiet {net} {
    expr {![select_net $net]}
}

# Both halves of an arbiter take the rising edge through their input buffers, but only the
# winning half's latch node falls and only its output rises, so the other half's are held.
proc sizing::loser_quiet {net} {
    expr {$net in {vdd vss q_b x_b rb}}
}

# One half of the XOR switches in every evaluation, the half on the arbiter's winning output.
proc sizing::ffxor_quiet {net} {
    expr {$net in {vdd vss bit bitb_t bitb_b rb inb_b x_b spare}}
}

# Energy of one evaluation of the whole core, launch and reset, in fJ by part. Every switched
# node is charged once and discharged once. Stages, delays, the select paths and the launch
# buffer carry the wiring that the aim of 1.5 between extracted and schematic delay allows, and
# the arbiters their extracted wiring. The delay is the drawn topsal_delay (element drawn, one
# a block) or a count of the stage choice's elements. Stage 8's own select buffer switches when
# its arbiter decides for the top path, in half of the evaluations. Sizes without the drawn XOR
# or launch buffer take the stand-ins of the stage choice.
proc sizing::core_energy {kit sizes elements {element pair}} {
    variable stages
    variable wiring_factor
    variable blocks
    set vdd [number $kit vdd]
    set parts [dict create]
    dict set parts stages [expr {$stages * [dict get [tally $kit [netlist::stage $kit $sizes] sizing::path_quiet] capacitance_ff] \
        * $wiring_factor}]
    if {$element ni {pair stage drawn}} {
        error "the delay element is pair, stage or drawn, not '$element'"
    }
    if {$elements > 0} {
        if {$element eq "drawn"} {
            set each [dict get [tally $kit [netlist::delay $kit $sizes] sizing::supply_net] capacitance_ff]
        } elseif {$element eq "pair"} {
            set each [dict get [tally $kit [netlist::delay_element $kit $sizes] sizing::supply_net] capacitance_ff]
        } else {
            # a stage with its select tied switches as a stage in the chain does
            set each [dict get [tally $kit [netlist::stage $kit $sizes] sizing::path_quiet] capacitance_ff]
        }
        dict set parts delays [expr {$blocks * $elements * $each * $wiring_factor}]
    } else {
        dict set parts delays 0.0
    }
    set wiring [wiring $kit arbiter_wiring {input sensed driven}]
    set arbiter [expr {[dict get [tally $kit [netlist::arbiter $kit $sizes] sizing::loser_quiet] capacitance_ff] \
        + 2.0 * ([dict get $wiring input] + [dict get $wiring sensed] + [dict get $wiring driven])}]
    dict set parts arbiters [expr {($blocks + 1) * $arbiter}]
    set stage_select [dict get [tally $kit [netlist::stage $kit $sizes] sizing::select_quiet] capacitance_ff]
    if {[dict exists $sizes ffxor]} {
        set select [expr {[dict get [tally $kit [netlist::ffxor $kit $sizes] sizing::ffxor_quiet] capacitance_ff] \
            + 0.5 * $stage_select}]
    } else {
        set select [expr {0.5 * ([dict get [tally $kit [netlist::select_path $kit $sizes] sizing::supply_net] capacitance_ff] \
            + $stage_select)}]
    }
    dict set parts select [expr {$blocks * $select * $wiring_factor}]
    if {[dict exists $sizes launch]} {
        set launch [netlist::launch $kit $sizes]
    } else {
        set launch [netlist::launch_buffer $kit $sizes]
    }
    dict set parts launch [expr {[dict get [tally $kit $launch sizing::supply_net] capacitance_ff] * $wiring_factor}]
    set total 0.0
    dict for {part capacitance} $parts {
        dict set parts $part [expr {$capacitance * $vdd * $vdd}]
        set total [expr {$total + $capacitance * $vdd * $vdd}]
    }
    dict set parts total $total
    return $parts
}

proc sizing::energy_report {kit sizes_path elements {element pair}} {
    variable energy_limit_pj
    set sizes [netlist::load_sizes $kit $sizes_path]
    set parts [core_energy $kit $sizes $elements $element]
    puts "kit = $kit"
    puts "topology = [netlist::topology $sizes]"
    puts "delay_elements = $elements"
    dict for {part energy} $parts {
        puts [format "energy_%s_pj = %.3f" $part [expr {$energy * 1e-3}]]
    }
    puts [format "energy_margin_pct = %.1f" [expr {100.0 * (1.0 - [dict get $parts total] * 1e-3 / $energy_limit_pj)}]]
}

# The aim holds the worst of the three views of the final arbiter's time offset. A miss is
# reported and the sizes are still written, so that the miss can be simulated and tracked.
proc sizing::over_aim {figures} {
    if {![dict exists $figures final_target_ps] || ![string is double -strict [dict get $figures final_target_ps]]} {
        error "the figures have no number 'final_target_ps'"
    }
    set limit [dict get $figures final_target_ps]
    set worst 0.0
    foreach key {arbiter_offset_ps drawn_arbiter_offset_ps wired_arbiter_offset_ps} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "the figures have no number '$key'"
        }
        set worst [expr {max($worst, [dict get $figures $key])}]
    }
    if {$worst > $limit} {
        return "the least arbiter time offset in the search is [format %.2f $worst] ps, over the aim of [format %.2f $limit] ps"
    }
    return ""
}

proc sizing::figures {kit sizes} {
    variable stages
    set figures [dict create]
    lassign [stage_delay $kit tt $sizes] rise fall
    dict set figures tpd_rise_ps $rise
    dict set figures tpd_fall_ps $fall

    set sigma [stage_sigma $kit $sizes]
    dict set figures sigma_rise_ps [dict get $sigma rise]
    dict set figures sigma_fall_ps [dict get $sigma fall]
    # edges alternate along the chain, so the stage sigma is the rms of the two edges
    set stage_sigma [expr {sqrt((pow([dict get $sigma rise], 2) + pow([dict get $sigma fall], 2))/2.0)}]
    dict set figures sigma_stage_ps $stage_sigma
    dict set figures sigma_chain_ps [expr {sqrt($stages)*$stage_sigma}]

    foreach view {schematic drawn} drawn {0 1} prefix {{} drawn_} {
        set caps [path_caps $kit $sizes $drawn]
        set switched [expr {[dict get $caps drain] + [dict get $caps input] + [dict get $caps mux]}]
        set vdd [dict get [law $kit tt] vdd]
        set energy [expr {2.0*$switched*$vdd*$vdd}]
        dict set figures ${prefix}energy_stage_fj $energy
        dict set figures ${prefix}energy_chain_pj [expr {$stages*$energy*1e-3}]
    }
    foreach view {{1 0} {1 1}} prefix {drawn_ wired_} {
        lassign [stage_delay $kit tt $sizes drawn [lindex $view 0] wired [lindex $view 1]] rise fall
        dict set figures ${prefix}tpd_rise_ps $rise
        dict set figures ${prefix}tpd_fall_ps $fall
    }

    # ARBITER AT THE SLOW CORNER
    # The voltage offset is the time offset referred to the arbiter's input through its slope.
    set vdd_slow [dict get [law $kit ss] vdd]
    dict set figures arbiter_input_ff [arbiter_input_ff $kit $sizes]
    foreach view {{0 0} {1 0} {1 1}} prefix {{} drawn_ wired_} {
        set result [arbiter_offset $kit $sizes {*}$view]
        set slope [dict get $result slope]
        dict set figures ${prefix}arbiter_slope_mv_ps $slope
        dict set figures ${prefix}arbiter_ramp_ps [expr {$vdd_slow/$slope*1e3}]
        dict set figures ${prefix}arbiter_rise_ps [dict get $result rise]
        dict set figures ${prefix}arbiter_sigma_mv [expr {[dict get $result offset]*$slope}]
        dict set figures ${prefix}arbiter_offset_ps [dict get $result offset]
        if {[dict exists $result parts]} {
            foreach part {sense drive latch edge} value [dict get $result parts] {
                dict set figures ${prefix}arbiter_${part}_ps $value
            }
        }
    }
    dict for {key value} [arbiter_targets $kit $sizes] {
        dict set figures $key $value
    }
    if {[dict exists $sizes delay inverters]} {
        set energy [core_energy $kit $sizes 1 drawn]
        foreach part {stages delays arbiters select launch total} {
            dict set figures energy_core_${part}_pj [expr {[dict get $energy $part] * 1e-3}]
        }
    }
    dict for {key value} $figures {
        dict set figures $key [format %.4g $value]
    }
    return [dict create figures $figures sensitivities [dict get $sigma sensitivities]]
}

# OUTPUT
proc sizing::text {kit sizes figures} {
    set lines [list "# Generated by design/sizing.tcl for $kit. Do not edit; run the generator." "set sizes \{"]
    dict for {cell devices} $sizes {
        lappend lines "    $cell \{"
        dict for {device size} $devices {
            if {[llength $size] == 1} {
                lappend lines [format "        %-8s %s" $device $size]
            } else {
                lappend lines [format "        %-8s {w %s l %s}" $device [dict get $size w] [dict get $size l]]
            }
        }
        lappend lines "    \}"
    }
    lappend lines "\}" "set figures \{"
    dict for {key value} $figures {
        lappend lines [format "    %-24s %s" $key $value]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc sizing::report {kit sizes result} {
    set figures [dict get $result figures]
    set typical [law $kit tt]
    set slow [law $kit ss]
    foreach key [dict keys $figures] {
        set $key [dict get $figures $key]
    }
    puts "sizing for $kit"
    dict for {cell devices} $sizes {
        dict for {device size} $devices {
            if {[llength $size] == 1} {
                puts [format "  %-8s %-8s %s" $cell $device $size]
            } else {
                puts [format "  %-8s %-8s w %s l %s" $cell $device [dict get $size w] [dict get $size l]]
            }
        }
    }
    puts "stage delay at tt, [dict get $typical vdd] V, [dict get $typical temp] C: rising input $tpd_rise_ps ps, falling input $tpd_fall_ps ps"
    puts "stage sigma of the path difference: rising $sigma_rise_ps ps, falling $sigma_fall_ps ps, rms $sigma_stage_ps ps"
    puts "chain sigma, sqrt($sizing::stages) x stage: $sigma_chain_ps ps"
    puts "energy per evaluation, launch and reset: stage $energy_stage_fj fJ, $sizing::stages stages $energy_chain_pj pJ"
    puts "arbiter at ss, [dict get $slow vdd] V, [dict get $slow temp] C: input $arbiter_input_ff fF, sigma $arbiter_sigma_mv mV,\
        slope $arbiter_slope_mv_ps mV/ps (ramp $arbiter_ramp_ps ps), time offset $arbiter_offset_ps ps"
    puts "with junctions, without wiring: delay $drawn_tpd_rise_ps / $drawn_tpd_fall_ps ps, stage energy $drawn_energy_stage_fj fJ,\
        arbiter offset $drawn_arbiter_offset_ps ps"
    puts "with junctions and the stage's extracted wiring: delay $wired_tpd_rise_ps / $wired_tpd_fall_ps ps,\
        arbiter input rise $wired_arbiter_rise_ps ps (10 to 90 %), arbiter offset $wired_arbiter_offset_ps ps"
    if {[info exists wired_arbiter_sense_ps]} {
        puts "  of which sense $wired_arbiter_sense_ps ps, drive $wired_arbiter_drive_ps ps, latch $wired_arbiter_latch_ps ps,\
            last stage's edge $wired_arbiter_edge_ps ps"
    }
    puts "chain sigma at ss by hand, with junctions: $chain_sigma_ss_ps ps, $extracted_chain_sigma_ss_ps ps extracted;\
        arbiter targets: final $final_target_ps ps, intermediate $intermediate_target_ps ps"
    if {[info exists energy_core_total_pj]} {
        puts "energy per response bit of the core with the drawn delay, XOR and launch buffer: $energy_core_total_pj pJ\
            (stages $energy_core_stages_pj, delays $energy_core_delays_pj, arbiters $energy_core_arbiters_pj,\
            select paths $energy_core_select_pj, launch $energy_core_launch_pj)"
    }
    puts "sensitivity of the stage delay in ps/mV (rising, falling input), by stage and device:"
    dict for {offset devices} [dict get $result sensitivities] {
        dict for {device pair} $devices {
            puts [format "  %+d %-6s %7.4f %7.4f" $offset $device {*}$pair]
        }
    }
}

proc sizing::run {kit {output ""}} {
    kits::get $kit
    if {$output eq ""} {
        set output [file join $::root design $kit sizes.tcl]
    }
    set sizes [add_cells $kit [choose $kit]]
    set result [figures $kit $sizes]
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel [text $kit $sizes [dict get $result figures]]
    close $channel
    return [list $sizes $result]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 1] eq "--energy"} {
        if {[llength $argv] ni {4 5} || ![string is integer -strict [lindex $argv 3]] || [lindex $argv 3] < 0} {
            puts stderr "usage: tclsh design/sizing.tcl KIT --energy SIZES ELEMENTS ?pair|stage|drawn?"
            exit 2
        }
        if {[catch {sizing::energy_report {*}[lreplace $argv 1 1]} message]} {
            puts stderr "design/sizing.tcl: $message"
            exit 1
        }
        exit 0
    }
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh design/sizing.tcl KIT ?OUTPUT?\n       tclsh design/sizing.tcl KIT --energy SIZES ELEMENTS ?pair|stage|drawn?"
        exit 2
    }
    if {[catch {sizing::run {*}$argv} outcome]} {
        puts stderr "design/sizing.tcl: $outcome"
        exit 1
    }
    sizing::report [lindex $argv 0] {*}$outcome
    set miss [sizing::over_aim [dict get [lindex $outcome 1] figures]]
    if {$miss ne ""} {
        puts "kit '[lindex $argv 0]': $miss"
    }
}
