set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study stage_mc.tcl]
source [file join $root design sizing.tcl]

namespace eval stage_parts {
    variable shift_mv 20.0       ;# threshold step
    variable scale_percent 1.0   ;# width step for the current factor
    variable sources {threshold current}
    variable columns {s_rise s_fall c_rise c_fall}
    # Devices of the top half, which main derives from the netlister for the topology of the sizes
    variable devices {}
    # Current-factor mismatch, one device: mobility factor in fraction um, width and length
    # offsets in um. SG13G2 from sg13g2_moslv_mismatch.lib (factuo_mm, dw_mm, dl_mm), where
    # only the mobility term scales with area. SKY130 draws none, since the oxide lines of its
    # models are commented out.
    variable current_mismatch {
        ihp    {n {mobility 0.005 width 0.004 length 0.002} p {mobility 0.0033 width 0.004 length 0.002}}
        sky130 {n {mobility 0 width 0 length 0} p {mobility 0 width 0 length 0}}
    }
}

# DEVICES
# Each device of the top half by role, with its gate, the two nets of its channel (drain first),
# type and size key, as netlist::stage hands them to netlist::mos, seen through an execution
# trace. The role is the device's name without its half: sela_t_n is sela_n, straight_n_t is
# straight_n. Every device line of the subcircuit must come from one of those calls, so that
# none is left without a role.
proc stage_parts::table {kit sizes} {
    variable mos_calls {}
    set record {apply {{command op} {lappend ::stage_parts::mos_calls [lrange $command 1 end]}}}
    trace add execution ::netlist::mos enter $record
    try {
        set text [netlist::stage $kit $sizes]
    } finally {
        trace remove execution ::netlist::mos enter $record
    }

    # arguments by the parameters of netlist::mos
    set parameters [info args ::netlist::mos]
    set wanted {name type device drain gate source}
    foreach key $wanted {
        if {$key ni $parameters} {
            error "netlist::mos has no parameter '$key'"
        }
    }

    # roles of the top half
    set table {}
    set names {}
    set written {}
    foreach call $mos_calls {
        set arguments {}
        foreach parameter $parameters value $call {
            dict set arguments $parameter $value
        }
        lassign [lmap key $wanted {dict get $arguments $key}] name type size drain gate source
        lappend written $name
        set words [split $name _]
        set halves [lsearch -all -regexp $words {^[tb]$}]
        if {[llength $halves] != 1} {
            error "device '$name' of topsal_stage names no single half, t or b"
        }
        set index [lindex $halves 0]
        if {[lindex $words $index] eq "b"} {
            continue
        }
        set role [join [lreplace $words $index $index] _]
        if {[dict exists $names $role]} {
            error "devices '[dict get $names $role]' and '$name' of topsal_stage both take the role $role"
        }
        switch -- $type {
            nmos {set letter n}
            pmos {set letter p}
            default {error "device '$name' of topsal_stage is of type '$type', not nmos or pmos"}
        }
        dict set names $role $name
        dict set table $role [list $gate [list $drain $source] $letter $size]
    }
    if {![dict size $table]} {
        error "netlist::stage writes no device of the top half"
    }

    # lines from other writers
    set prefix [kits::value $kit device_prefix]
    foreach line [split $text \n] {
        if {![regexp "^\[$prefix\](\\S+)" $line device name]} {
            continue
        }
        regsub {_f[12]$} $name {} folded
        if {$name ni $written && $folded ni $written} {
            error "device $device of topsal_stage is not written by netlist::mos, so it has no role"
        }
    }
    return $table
}

# Only a table that main has derived, since a study without devices would run the plain copy alone
proc stage_parts::top_half {} {
    variable devices
    if {![dict size $devices]} {
        error "no devices of the top half: set stage_parts::devices from stage_parts::table"
    }
    return $devices
}

# VARIANTS
# A renamed copy of the stage in which one device of the top half is changed. For its threshold
# the gate sits behind a source (an nfet's gate is lowered, a pfet's raised). For its current
# factor w grows by scale_percent with ad, as, pd and ps kept, so the junctions stay but the
# gate capacitance grows by the same fraction as the current.
proc stage_parts::variant {kit text name role source} {
    variable shift_mv
    variable scale_percent
    set devices [top_half]
    if {![dict exists $devices $role]} {
        error "no device '$role' in the top half"
    }
    lassign [dict get $devices $role] gate channel type
    set wanted [kits::value $kit [expr {$type eq "n" ? "nmos" : "pmos"}]]
    set prefix [kits::value $kit device_prefix]
    set lines {}
    set found 0
    set fingers 0
    set renamed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+topsal_stage(\s.*)$} $line -> rest]} {
            set line ".subckt $name$rest"
            incr renamed
        } elseif {[regexp "^(\[$prefix\]\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)(.*)\$" $line -> device d g s b model tail]} {
            if {$g eq $gate && [lsort [list $d $s]] eq [lsort $channel] && $model eq $wanted} {
                incr found
                # the fingers of a folded device (NAME_f1, NAME_f2) are shifted together
                if {[regexp {_f[12]$} $device]} {
                    incr fingers
                }
                switch -- $source {
                    threshold {
                        set sign [expr {$type eq "n" ? -1 : 1}]
                        if {$found == 1} {
                            lappend lines "Vshift shifted_gate $g [expr {$sign * $shift_mv * 1e-3}]"
                        }
                        set line "$device $d shifted_gate $s $b $model$tail"
                    }
                    current {
                        if {[regexp -all {\sw=} $tail] != 1 || ![regexp {^(.*\sw=)([-+0-9.eE]+)([a-zA-Z]*)(\s.*)?$} $tail -> before w unit after]} {
                            error "device $device of topsal_stage has no single w=: $line"
                        }
                        set w [format %.6g [expr {$w * (1.0 + $scale_percent / 100.0)}]]
                        set line "$device $d $g $s $b $model$before$w$unit$after"
                    }
                    default {
                        error "unknown mismatch source '$source'"
                    }
                }
            }
        }
        lappend lines $line
    }
    if {$renamed != 1} {
        error "the netlist has $renamed subcircuits topsal_stage, not one"
    }
    if {$found == 0} {
        error "no device of topsal_stage matches $role (gate $gate, channel [join $channel { to }])"
    }
    if {$found > 1 && !($found == 2 && $fingers == 2)} {
        error "$found devices of topsal_stage match $role"
    }
    return [join $lines \n]
}

# Copy 0 is plain, then one copy for each device and source
proc stage_parts::copies {} {
    variable sources
    set names {{}}
    foreach role [dict keys [top_half]] {
        foreach source $sources {
            lappend names [list $role $source]
        }
    }
    return $names
}

# DECK
# The stage Monte Carlo's testbench, with the copies' stages swapped for the variants, and both
# select states at one condition
proc stage_parts::deck {kit sizes process temp vdd stage_text} {
    set copies [copies]
    set text $stage_text
    for {set copy 1} {$copy < [llength $copies]} {incr copy} {
        lassign [lindex $copies $copy] role source
        append text \n [variant $kit $stage_text topsal_stage_${role}_$source $role $source]
    }
    set header [spice::header $kit $process 1 $temp $vdd 0]
    set deck [stage_mc::deck $kit $sizes [llength $copies] $header $text]
    regsub {^[^\n]*} $deck "* stage sensitivities, [llength $copies] copies at $temp C and $vdd V" deck
    for {set copy 1} {$copy < [llength $copies]} {incr copy} {
        lassign [lindex $copies $copy] role source
        if {![regsub "(\nxstage$copy \[^\n\]*) topsal_stage\n" $deck "\\1 topsal_stage_${role}_$source\n" deck]} {
            error "copy $copy of the deck has no instance xstage$copy"
        }
    }
    set ::stage_mc::copies [llength $copies]
    append deck "\n.control\nset num_threads=1\n"
    foreach run {s c} select {0 1} {
        append deck [join [stage_mc::run_lines $run $select $temp $vdd] \n] \n
    }
    append deck ".endc\n.end\n"
    return $deck
}

# MEASURES
# A decimal number; ngspice's nan and inf, hex and the like are not
proc stage_parts::number {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

# Every crossing must be printed once and be a number, since ngspice goes on after a failed measure
proc stage_parts::crossings {text count} {
    set wanted {}
    for {set copy 0} {$copy < $count} {incr copy} {
        foreach run {s c} {
            foreach edge {rise fall} {
                foreach side {in top bottom} {
                    dict set wanted ${run}_${edge}_${side}_$copy 1
                }
            }
        }
    }
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {![dict exists $wanted $name]} {
            continue
        }
        if {[dict exists $values $name]} {
            error "ngspice printed $name twice"
        }
        if {![number $value]} {
            error "ngspice printed $name as '$value', not a number"
        }
        dict set values $name $value
    }
    foreach name [dict keys $wanted] {
        if {![dict exists $values $name]} {
            error "ngspice printed no $name"
        }
    }
    return $values
}

# Delay difference (top minus bottom output) and mean delay of every copy, in ps
proc stage_parts::differences {values count} {
    variable columns
    set result {}
    for {set copy 0} {$copy < $count} {incr copy} {
        foreach column $columns {
            lassign [split $column _] run edge
            foreach side {in top bottom} {
                set $side [dict get $values ${run}_${edge}_${side}_$copy]
            }
            dict set result $copy $column difference [expr {($top - $bottom) * 1e12}]
            dict set result $copy $column delay [expr {(($top + $bottom) / 2.0 - $in) * 1e12}]
        }
    }
    return $result
}

# Sensitivity of each column to each device and source: ps/mV of threshold, ps/% of current
# factor, taken against the plain copy
proc stage_parts::sensitivities {differences} {
    variable columns
    variable shift_mv
    variable scale_percent
    set copies [copies]
    if {[dict size $differences] != [llength $copies]} {
        error "[dict size $differences] copies for [expr {[llength $copies] - 1}] variants and the plain stage"
    }
    set result {}
    for {set copy 1} {$copy < [llength $copies]} {incr copy} {
        lassign [lindex $copies $copy] role source
        set step [expr {$source eq "threshold" ? $shift_mv : $scale_percent}]
        foreach column $columns {
            set change [expr {[dict get $differences $copy $column difference] - [dict get $differences 0 $column difference]}]
            dict set result $role $source $column [expr {$change / $step}]
        }
    }
    return $result
}

proc stage_parts::simulate {kit process sizes temp vdd folder} {
    set stage_text [netlist::stage $kit $sizes]
    set deck [deck $kit $sizes $process $temp $vdd $stage_text]
    set count [llength [copies]]
    set output [spice::run $kit $folder stage_parts $deck]
    set differences [differences [crossings $output $count] $count]
    return [dict create plain [dict get $differences 0] sensitivities [sensitivities $differences]]
}

# MISMATCH SIGMAS
# Threshold in mV. Current factor in %, the rms of the mobility term over sqrt(wl) and the width
# and length offsets over w and l.
proc stage_parts::sigmas {kit sizes} {
    variable current_mismatch
    if {![dict exists $current_mismatch $kit]} {
        error "no current-factor mismatch for kit '$kit'"
    }
    set result {}
    dict for {role entry} [top_half] {
        lassign $entry gate channel type size
        lassign [netlist::device_size $kit $sizes stage $size] w l
        dict set result $role threshold [sizing::sigma_vt $kit $type $w $l]
        set terms [dict get $current_mismatch $kit $type]
        set mobility [expr {[dict get $terms mobility] / sqrt($w * $l)}]
        set width [expr {[dict get $terms width] / $w}]
        set length [expr {[dict get $terms length] / $l}]
        dict set result $role current [expr {100.0 * sqrt($mobility ** 2 + $width ** 2 + $length ** 2)}]
    }
    return $result
}

# PREDICTION
# Both halves are independent and alike, so a difference's variance is twice the top half's,
# and the factor cancels in the correlation. The slope is the least-squares ratio of condition to
# reference, and a source's decorrelation is its part of 1 - rho^2,
# (b - slope a)^2 s^2 / sum b^2 s^2, which sums to exactly 1 - rho^2.
proc stage_parts::predict {reference condition sigmas} {
    set sum_ref 0.0
    set sum_cond 0.0
    set sum_cross 0.0
    dict for {key sigma} $sigmas {
        foreach table {reference condition} {
            if {![dict exists [set $table] $key] || ![string is double -strict [dict get [set $table] $key]]} {
                error "no sensitivity of $key at the $table"
            }
        }
        set a [dict get $reference $key]
        set b [dict get $condition $key]
        set sum_ref [expr {$sum_ref + ($a * $sigma) ** 2}]
        set sum_cond [expr {$sum_cond + ($b * $sigma) ** 2}]
        set sum_cross [expr {$sum_cross + $a * $b * $sigma ** 2}]
    }
    if {$sum_ref <= 0 || $sum_cond <= 0} {
        error "the predicted difference has no spread"
    }
    set slope [expr {$sum_cross / $sum_ref}]
    set parts {}
    dict for {key sigma} $sigmas {
        set a [dict get $reference $key]
        set b [dict get $condition $key]
        dict set parts $key share_ref [expr {($a * $sigma) ** 2 / $sum_ref}]
        dict set parts $key share_cond [expr {($b * $sigma) ** 2 / $sum_cond}]
        dict set parts $key ratio [expr {$a == 0 ? "" : $b / $a}]
        dict set parts $key decorrelation [expr {($b - $slope * $a) ** 2 * $sigma ** 2 / $sum_cond}]
    }
    return [dict create \
        sigma_ref [expr {sqrt(2.0 * $sum_ref)}] \
        sigma_cond [expr {sqrt(2.0 * $sum_cond)}] \
        gain [expr {sqrt($sum_cond / $sum_ref)}] \
        slope $slope \
        rho [expr {$sum_cross / sqrt($sum_ref * $sum_cond)}] \
        parts $parts]
}

# Keys by falling value, the earlier key first on a tie, since lsort is a stable merge sort
proc stage_parts::ranked {values} {
    set pairs {}
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "value of $key is '$value', not a number"
        }
        lappend pairs [list $key $value]
    }
    return [lmap pair [lsort -real -decreasing -index 1 $pairs] {lindex $pair 0}]
}

# One column's sensitivities at one condition, keyed by device and source
proc stage_parts::column {sensitivities column} {
    set result {}
    dict for {role by_source} $sensitivities {
        dict for {source by_column} $by_source {
            dict set result "$role $source" [dict get $by_column $column]
        }
    }
    return $result
}

proc stage_parts::flat_sigmas {sigmas} {
    set result {}
    dict for {role by_source} $sigmas {
        dict for {source sigma} $by_source {
            dict set result "$role $source" $sigma
        }
    }
    return $result
}

# STAGE MONTE CARLO
# Correlation of each column between reference and condition in a table of study/stage_mc.tcl,
# with the standard error of a sample correlation, (1 - rho^2) / sqrt(n)
proc stage_parts::correlation {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 3} {
        error "a correlation needs two lists of the same length, 3 or more"
    }
    set mean_x [stats::mean $xs]
    set mean_y [stats::mean $ys]
    set sxx 0.0
    set syy 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set syy [expr {$syy + ($y - $mean_y) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0 || $syy <= 0} {
        error "a correlation of values without spread is undefined"
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

proc stage_parts::monte_carlo {path} {
    variable columns
    if {![file readable $path]} {
        error "no stage Monte Carlo table $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set header {}
    set rows {}
    set names {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^#\s*(\S+)\s+(.*)$} $line -> key value]} {
            dict set header $key [string trim $value]
            continue
        }
        set fields [split $line ,]
        if {![llength $names]} {
            set names $fields
            foreach column $columns {
                foreach suffix {ref cond} {
                    if {"${column}_$suffix" ni $names} {
                        error "$path has no column ${column}_$suffix"
                    }
                }
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path:$line_number: [llength $fields] fields, expected [llength $names]"
        }
        foreach field $fields {
            if {![number $field]} {
                error "$path:$line_number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    foreach key {kit corner reference condition} {
        if {![dict exists $header $key]} {
            error "$path has no '$key' line"
        }
    }
    set figures [dict create header $header copies [llength $rows]]
    foreach column $columns {
        set ref_index [lsearch -exact $names ${column}_ref]
        set cond_index [lsearch -exact $names ${column}_cond]
        set xs [lmap row $rows {lindex $row $ref_index}]
        set ys [lmap row $rows {lindex $row $cond_index}]
        set rho [correlation $xs $ys]
        dict set figures $column rho $rho
        dict set figures $column error [expr {(1.0 - $rho ** 2) / sqrt([llength $rows])}]
        dict set figures $column sigma_ref [stats::stdev $xs]
        dict set figures $column sigma_cond [stats::stdev $ys]
    }
    return $figures
}

# TABLES
proc stage_parts::write_tables {folder kit process sizes_path reference conditions results sigmas} {
    variable columns
    variable shift_mv
    variable scale_percent
    file mkdir $folder
    set preamble [list \
        "# kit $kit" "# corner $process" "# sizes $sizes_path" \
        "# shift_mv $shift_mv" "# scale_percent $scale_percent" "# reference $reference"]

    set channel [open [file join $folder sensitivities.csv.new] w]
    puts $channel "# written by study/stage_parts.tcl: ps/mV of threshold and ps/% of current factor, sigma in mV and %"
    puts $channel [join $preamble \n]
    puts $channel "temp,vdd,device,source,sigma,[join $columns ,]"
    foreach condition [concat [list $reference] $conditions] {
        lassign $condition temp vdd
        set sensitivities [dict get $results $condition sensitivities]
        dict for {role by_source} $sensitivities {
            dict for {source by_column} $by_source {
                set line "$temp,$vdd,$role,$source,[format %.4g [dict get $sigmas $role $source]]"
                foreach column $columns {
                    append line , [format %.6f [dict get $by_column $column]]
                }
                puts $channel $line
            }
        }
    }
    close $channel

    set channel [open [file join $folder predictions.csv.new] w]
    puts $channel "# written by study/stage_parts.tcl: predicted sigma (ps) and correlation against the reference, and each source's variance shares, ratio and part of 1 - rho^2"
    puts $channel [join $preamble \n]
    puts $channel "temp,vdd,column,sigma_ref_ps,sigma_cond_ps,gain,slope,rho,device,source,share_ref,share_cond,ratio,decorrelation"
    foreach condition $conditions {
        lassign $condition temp vdd
        foreach column $columns {
            set prediction [dict get $results $condition prediction $column]
            set line "$temp,$vdd,$column"
            foreach key {sigma_ref sigma_cond gain slope rho} {
                append line , [format %.6g [dict get $prediction $key]]
            }
            dict for {key part} [dict get $prediction parts] {
                lassign $key role source
                set ratio [dict get $part ratio]
                puts $channel "$line,$role,$source,[format %.5f [dict get $part share_ref]],[format %.5f [dict get $part share_cond]],[expr {$ratio eq "" ? "" : [format %.4f $ratio]}],[format %.3e [dict get $part decorrelation]]"
            }
        }
    }
    close $channel
    foreach name {sensitivities predictions} {
        file rename -force [file join $folder $name.csv.new] [file join $folder $name.csv]
    }
}

# REPORT
proc stage_parts::report {kit reference conditions results compare} {
    variable columns
    puts "kit $kit, reference [lindex $reference 0] C [lindex $reference 1] V"
    foreach condition $conditions {
        lassign $condition temp vdd
        puts "\ncondition $temp C $vdd V"
        puts [format "%-7s %9s %10s %6s %6s %7s  %s" column sigma_ref sigma_cond gain slope rho "largest shares at the reference (ratio), largest parts of 1 - rho^2"]
        foreach column $columns {
            set prediction [dict get $results $condition prediction $column]
            set parts [dict get $prediction parts]
            set shares {}
            set decorrelations {}
            dict for {key part} $parts {
                dict set shares $key [dict get $part share_ref]
                dict set decorrelations $key [dict get $part decorrelation]
            }
            set text {}
            foreach key [lrange [ranked $shares] 0 2] {
                set ratio [dict get $parts $key ratio]
                lappend text [format "%s %.3f (%s)" [join $key _] [dict get $shares $key] [expr {$ratio eq "" ? "-" : [format %.3f $ratio]}]]
            }
            set text [join $text ", "]
            append text "; "
            append text [join [lmap key [lrange [ranked $decorrelations] 0 1] {format "%s %.4f" [join $key _] [dict get $decorrelations $key]}] ", "]
            puts [format "%-7s %9.3f %10.3f %6.3f %6.3f %7.4f  %s" $column \
                [dict get $prediction sigma_ref] [dict get $prediction sigma_cond] \
                [dict get $prediction gain] [dict get $prediction slope] [dict get $prediction rho] $text]
        }
    }
    if {$compare eq ""} {
        return
    }
    set header [dict get $compare header]
    set condition [dict get $header condition]
    puts "\nstage Monte Carlo [dict get $compare copies] copies, seed [dict get $header seed], condition [lindex $condition 0] C [lindex $condition 1] V"
    puts [format "%-7s %9s %9s %8s %8s %9s %9s %10s %10s" column rho_pred rho_mc error rho_diff sigma_ref sigma_mc sigma_cond sigma_mc]
    foreach column $columns {
        set prediction [dict get $results $condition prediction $column]
        set figures [dict get $compare $column]
        puts [format "%-7s %9.4f %9.4f %8.4f %8.4f %9.3f %9.3f %10.3f %10.3f" $column \
            [dict get $prediction rho] [dict get $figures rho] [dict get $figures error] \
            [expr {[dict get $prediction rho] - [dict get $figures rho]}] \
            [dict get $prediction sigma_ref] [dict get $figures sigma_ref] \
            [dict get $prediction sigma_cond] [dict get $figures sigma_cond]]
    }
}

# A condition given as a temperature and a supply, each a number
proc stage_parts::conditions {text} {
    if {[llength $text] == 0 || [llength $text] % 2} {
        error "conditions come as pairs of a temperature and a supply: '$text'"
    }
    set result {}
    foreach {temp vdd} $text {
        foreach value [list $temp $vdd] {
            if {![string is double -strict $value]} {
                error "'$value' is not a number"
            }
        }
        lappend result [list $temp $vdd]
    }
    return $result
}

proc stage_parts::main {arguments} {
    variable columns
    variable shift_mv
    set options [dict create --kit "" --corner tt --reference "" --conditions "" --sizes "" \
        --shift $shift_mv --folder "" --compare ""]
    if {[llength $arguments] % 2} {
        error "options come in pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    if {${--kit} eq ""} {
        error "--kit is required"
    }
    set kit ${--kit}
    kits::get $kit
    if {![string is double -strict ${--shift}] || ${--shift} <= 0} {
        error "--shift takes a positive step in mV, not '${--shift}'"
    }
    set shift_mv ${--shift}
    set vdd [kits::value $kit vdd]
    set reference [lindex [conditions [expr {${--reference} eq "" ? [list 25 $vdd] : ${--reference}}]] 0]
    if {${--conditions} eq ""} {
        set low [format %.4g [expr {0.9 * $vdd}]]
        set high [format %.4g [expr {1.1 * $vdd}]]
        set conditions [conditions [list -40 $low -40 $high 100 $low 100 $high]]
    } else {
        set conditions [conditions ${--conditions}]
    }
    set compare ""
    if {${--compare} ne ""} {
        set compare [monte_carlo ${--compare}]
        set header [dict get $compare header]
        if {[dict get $header kit] ne $kit || [dict get $header corner] ne ${--corner}} {
            error "${--compare} is of kit [dict get $header kit] at [dict get $header corner], not $kit at ${--corner}"
        }
        if {[conditions [dict get $header reference]] ne [list $reference]} {
            error "${--compare} has the reference [dict get $header reference], not $reference"
        }
        set condition [lindex [conditions [dict get $header condition]] 0]
        if {$condition ni $conditions} {
            error "${--compare} is at the condition $condition, which is not among $conditions"
        }
        dict set compare header condition $condition
    }
    set sizes_path [expr {${--sizes} eq "" ? [file join $::root design $kit sizes.tcl] : [file normalize ${--sizes}]}]
    set sizes [netlist::load_sizes $kit $sizes_path]
    variable devices [table $kit $sizes]
    set sigmas [sigmas $kit $sizes]
    set folder [expr {${--folder} eq "" ? [file join $::root build study stage_parts $kit] : ${--folder}}]
    file delete -force $folder

    set results {}
    foreach condition [concat [list $reference] $conditions] {
        lassign $condition temp vdd
        dict set results $condition [simulate $kit ${--corner} $sizes $temp $vdd [file join $folder run_${temp}_$vdd]]
    }
    set flat [flat_sigmas $sigmas]
    foreach condition $conditions {
        foreach column $columns {
            set prediction [predict \
                [column [dict get $results $reference sensitivities] $column] \
                [column [dict get $results $condition sensitivities] $column] $flat]
            dict set results $condition prediction $column $prediction
        }
    }
    write_tables $folder $kit ${--corner} $sizes_path $reference $conditions $results $sigmas
    report $kit $reference $conditions $results $compare
    puts "\ntables [file join $folder sensitivities.csv] and [file join $folder predictions.csv]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stage_parts::main $argv} message]} {
        puts stderr "study/stage_parts.tcl: $message"
        exit 1
    }
}
