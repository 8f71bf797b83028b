set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study spice.tcl]
source [file join $root netlist cells.tcl]
source [file join $root model stats.tcl]

namespace eval stage_mc {
    variable columns {s_rise_ref s_fall_ref c_rise_ref c_fall_ref s_rise_cond s_fall_cond c_rise_cond c_fall_cond}
    variable inverting 1
}

# TESTBENCH
# Every copy has its own driver, an inverter of twice the stage's output drive, which
# drives both inputs of the copy, so both paths see one edge. A further stage loads the
# copy's outputs. The launch source falls, so the stage inputs rise first, then rises.
# A tristate stage drives through a stack of two devices, as one device of half the width.
proc stage_mc::deck {kit sizes copies header stage_text} {
    variable inverting [netlist::inverting $sizes]
    if {[netlist::topology $sizes] eq "tristate"} {
        lassign [netlist::device_size $kit $sizes stage in_n] wn ln
        lassign [netlist::device_size $kit $sizes stage in_p] wp lp
        set wn [expr {$wn / 2.0}]
        set wp [expr {$wp / 2.0}]
    } else {
        lassign [netlist::device_size $kit $sizes stage out_n] wn ln
        lassign [netlist::device_size $kit $sizes stage out_p] wp lp
    }
    set prefix [kits::value $kit device_prefix]
    set unit [kits::value $kit size_suffix]
    set nmos [kits::value $kit nmos]
    set pmos [kits::value $kit pmos]
    set lines [list "* stage Monte Carlo, $copies copies" $header $stage_text]
    lappend lines ".param sel=0" ".param supply={vdd}"
    lappend lines "vsupply vdd 0 {supply}" "vselect c 0 {sel*supply}"
    lappend lines "vlaunch launch 0 pwl(0 {supply} 200p {supply} 250p 0 1700p 0 1750p {supply})"
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend lines "${prefix}driver_n$copy d$copy launch 0 0 $nmos w=[expr {2 * $wn}]$unit l=$ln$unit"
        lappend lines "${prefix}driver_p$copy d$copy launch vdd vdd $pmos w=[expr {2 * $wp}]$unit l=$lp$unit"
        lappend lines "xstage$copy d$copy d$copy c top$copy bottom$copy vdd 0 topsal_stage"
        lappend lines "xload$copy top$copy bottom$copy 0 load_top$copy load_bottom$copy vdd 0 topsal_stage"
    }
    return [join $lines \n]
}

# One transient at one select state and condition, and the crossing of every copy's
# input and outputs through half the supply on the rising and the falling input edge.
# The edges are named by the input's edge.
proc stage_mc::run_lines {run select temp vdd} {
    variable copies
    variable inverting
    set half [expr {$vdd / 2.0}]
    set out_edges [expr {$inverting ? {fall=1 rise=1} : {rise=1 fall=1}}]
    set lines [list "alterparam sel=$select" "alterparam supply=$vdd" "reset" "option temp=$temp" "tran 5p 3.2n"]
    for {set copy 0} {$copy < $copies} {incr copy} {
        foreach edge {rise fall} in_edge {rise=1 fall=1} out_edge $out_edges {
            lappend lines "meas tran ${run}_${edge}_in_$copy when v(d$copy)=$half $in_edge"
            lappend lines "meas tran ${run}_${edge}_top_$copy when v(top$copy)=$half $out_edge"
            lappend lines "meas tran ${run}_${edge}_bottom_$copy when v(bottom$copy)=$half $out_edge"
        }
    }
    return $lines
}

# A circuit of many copies slows ngspice more than in proportion (8 copies took 1.9 s a
# copy, 64 took 9 s), so the copies run in chunks, each its own ngspice process with its
# own seed. Each chunk keeps its mismatch across its four transients.
proc stage_mc::simulate {kit process copies_count seed reference condition folder {header ""} {stage_text ""} {chunk 8} {sizes_path ""}} {
    variable copies
    if {$copies_count < 3} {
        error "the stage Monte Carlo needs at least 3 copies, not $copies_count"
    }
    set sizes [netlist::load_sizes $kit $sizes_path]
    lassign $reference temp_ref vdd_ref
    lassign $condition temp_cond vdd_cond
    if {$stage_text eq ""} {
        set stage_text [netlist::stage $kit $sizes]
    }

    set rows {}
    set delays {}
    for {set first 0} {$first < $copies_count} {incr first $chunk} {
        set part [expr {$first / $chunk}]
        set copies [expr {min($chunk, $copies_count - $first)}]
        set part_seed [expr {$seed * 1000 + $part}]
        if {$header eq ""} {
            set part_header [spice::header $kit $process $part_seed $temp_ref $vdd_ref]
        } elseif {![regsub -line {^\.option seed=\S+} $header ".option seed=$part_seed" part_header]} {
            error "the header given has no '.option seed=' line"
        }
        set deck [deck $kit $sizes $copies $part_header $stage_text]
        append deck "\n.control\nset num_threads=1\n"
        foreach run {s_ref c_ref s_cond c_cond} select {0 1 0 1} \
                temp [list $temp_ref $temp_ref $temp_cond $temp_cond] \
                vdd [list $vdd_ref $vdd_ref $vdd_cond $vdd_cond] {
            append deck [join [run_lines $run $select $temp $vdd] \n] \n
        }
        append deck ".endc\n.end\n"
        set values [spice::values [spice::run $kit [file join $folder part$part] stage_mc $deck]]

        # every measure must be there, since ngspice goes on after a failed one
        for {set copy 0} {$copy < $copies} {incr copy} {
            set row [list [expr {$first + $copy}]]
            foreach run {s_ref c_ref s_cond c_cond} {
                foreach edge {rise fall} {
                    foreach side {in top bottom} {
                        set name ${run}_${edge}_${side}_$copy
                        if {![dict exists $values $name]} {
                            error "the stage Monte Carlo printed no $name"
                        }
                        set $side [dict get $values $name]
                    }
                    lappend row [expr {($top - $bottom) * 1e12}]
                    dict lappend delays ${edge}_[lindex [split $run _] 1] [expr {(($top + $bottom) / 2.0 - $in) * 1e12}]
                }
            }
            lappend rows $row
        }
    }
    return [list $rows $delays]
}

proc stage_mc::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# SPREAD
# For each edge, the sigma of the delay differences at the reference and the sigma of their change
# to the condition as a fraction of it, both taken as the rms of straight and crossed
proc stage_mc::spread {rows} {
    variable columns
    if {[llength $rows] < 3} {
        error "a spread needs at least 3 copies, not [llength $rows]"
    }
    foreach row $rows {
        if {[llength $row] != [llength $columns] + 1} {
            error "copy [lindex $row 0] has [expr {[llength $row] - 1}] values, expected [llength $columns]"
        }
        foreach value [lrange $row 1 end] {
            if {![string is double -strict $value]} {
                error "copy [lindex $row 0]: '$value' is not a number"
            }
        }
    }
    set figures [dict create]
    foreach edge {rise fall} {
        set reference 0.0
        set drift 0.0
        foreach select {s c} {
            set at_reference [lmap row $rows {lindex $row [lsearch -exact $columns ${select}_${edge}_ref]+1}]
            set at_condition [lmap row $rows {lindex $row [lsearch -exact $columns ${select}_${edge}_cond]+1}]
            set changes [lmap before $at_reference after $at_condition {expr {$after - $before}}]
            set reference [expr {$reference + [stats::stdev $at_reference] ** 2 / 2.0}]
            set drift [expr {$drift + [stats::stdev $changes] ** 2 / 2.0}]
        }
        if {$reference <= 0} {
            error "the differences on the $edge edge have no spread at the reference, so their drift is undefined"
        }
        dict set figures sigma_${edge}_ref_ps [expr {sqrt($reference)}]
        dict set figures drift_$edge [expr {sqrt($drift / $reference)}]
    }
    return $figures
}

proc stage_mc::write {path kit process seed reference condition rows delays {netlist ""} {stage_text ""}} {
    variable columns
    variable inverting
    set figures [spread $rows]
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel "# written by study/stage_mc.tcl: delay differences (top minus bottom output) in ps"
    puts $channel "# kit $kit"
    puts $channel "# corner $process"
    puts $channel "# seed $seed"
    puts $channel "# reference $reference"
    puts $channel "# condition $condition"
    if {$netlist ne ""} {
        puts $channel "# netlist $netlist"
    }
    if {$stage_text ne ""} {
        puts $channel "# netlist_hash [spice::hash [spice::subcircuit $stage_text topsal_stage]]"
    }
    if {!$inverting} {
        puts $channel "# stage non-inverting"
    }
    foreach key [lsort [dict keys $delays]] {
        puts $channel "# delay_${key}_ps [format %.3f [mean [dict get $delays $key]]]"
    }
    dict for {key value} $figures {
        puts $channel "# $key [format %.3f $value]"
    }
    puts $channel [join [concat copy $columns] ,]
    foreach row $rows {
        set text [lindex $row 0]
        foreach value [lrange $row 1 end] {
            append text , [format %.4f $value]
        }
        puts $channel $text
    }
    close $channel
    file rename -force $path.new $path
}

proc stage_mc::main {arguments} {
    set options [dict create --kit sky130 --corner tt --copies 32 --seed 1 \
        --reference "" --condition "" --out "" --folder "" --header "" --netlist "" --sizes ""]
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
    set kit ${--kit}
    set vdd [kits::value $kit vdd]
    set reference [expr {${--reference} eq "" ? [list 25 $vdd] : ${--reference}}]
    set condition ${--condition}
    if {[llength $condition] != 2 || [llength $reference] != 2} {
        error "--reference and --condition each take a temperature and a supply"
    }
    foreach value [concat $reference $condition ${--copies} ${--seed}] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {${--out} eq "" || ${--folder} eq ""} {
        error "--out and --folder are required"
    }
    set header ""
    if {${--header} ne ""} {
        set channel [open ${--header}]
        set header [read $channel]
        close $channel
    }
    if {${--netlist} ne ""} {
        set channel [open ${--netlist}]
        set stage_text [read $channel]
        close $channel
    } else {
        set stage_text [netlist::stage $kit [netlist::load_sizes $kit ${--sizes}]]
    }
    lassign [simulate $kit ${--corner} ${--copies} ${--seed} $reference $condition ${--folder} $header $stage_text 8 ${--sizes}] rows delays
    write ${--out} $kit ${--corner} ${--seed} $reference $condition $rows $delays ${--netlist} $stage_text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stage_mc::main $argv} message]} {
        puts stderr "study/stage_mc.tcl: $message"
        exit 1
    }
}
