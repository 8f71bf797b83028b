set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study stage_mc.tcl]

namespace eval delay_mc {
    variable columns {rise_ref fall_ref rise_cond fall_cond}
}

# TESTBENCH
# Every copy has its own driver, an inverter of twice the restore inverter's size, which drives
# both inputs of the copy, so both paths see one edge. A further element loads the copy's
# outputs, as the next element or stage 8 does in the block. The launch source falls, so the
# element's inputs rise first, then rises.
proc delay_mc::deck {kit sizes copies header element} {
    lassign [netlist::device_size $kit $sizes delay restore_n] wn ln
    lassign [netlist::device_size $kit $sizes delay restore_p] wp lp
    set prefix [kits::value $kit device_prefix]
    set unit [kits::value $kit size_suffix]
    set nmos [kits::value $kit nmos]
    set pmos [kits::value $kit pmos]
    set lines [list "* delay element Monte Carlo, $copies copies" $header $element]
    lappend lines ".param supply={vdd}" "vsupply vdd 0 {supply}"
    lappend lines "vlaunch launch 0 pwl(0 {supply} 200p {supply} 250p 0 2700p 0 2750p {supply})"
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend lines "${prefix}driver_n$copy d$copy launch 0 0 $nmos w=[expr {2 * $wn}]$unit l=$ln$unit"
        lappend lines "${prefix}driver_p$copy d$copy launch vdd vdd $pmos w=[expr {2 * $wp}]$unit l=$lp$unit"
        lappend lines "xelement$copy d$copy d$copy top$copy bottom$copy vdd 0 topsal_delay_element"
        lappend lines "xload$copy top$copy bottom$copy load_top$copy load_bottom$copy vdd 0 topsal_delay_element"
    }
    return [join $lines \n]
}

# DRAWN CELLS
# The extracted matched delay is driven by a stage, as stage 7 drives it, and each of its paths
# is timed from its own input, so the driver's skew drops out. The launch buffer takes the
# controller's ramp on launch. Each copy's outputs load a stage, as stage 8 or stage 1 does.
# Both cells pass the edge they get; the launch rises first and the delay's inputs fall first.
proc delay_mc::cell_deck {kit cell copies header netlist} {
    set lines [list "* $cell Monte Carlo, $copies copies" $header $netlist]
    lappend lines ".param supply={vdd}" "vsupply vdd 0 {supply}"
    if {$cell eq "topsal_launch"} {
        lappend lines "vlaunch launch 0 pwl(0 0 200p 0 250p {supply} 2700p {supply} 2750p 0)"
    } else {
        lappend lines "vlaunch launch 0 pwl(0 0 200p 0 250p {supply} 4200p {supply} 4250p 0)"
    }
    for {set copy 0} {$copy < $copies} {incr copy} {
        if {$cell eq "topsal_launch"} {
            lappend lines "xcell$copy launch top$copy bottom$copy vdd 0 topsal_launch"
        } else {
            lappend lines "xdriver$copy launch launch 0 in_top$copy in_bottom$copy vdd 0 topsal_stage"
            lappend lines "xcell$copy in_top$copy in_bottom$copy top$copy bottom$copy vdd 0 topsal_delay"
        }
        lappend lines "xload$copy top$copy bottom$copy 0 load_top$copy load_bottom$copy vdd 0 topsal_stage"
    }
    return [join $lines \n]
}

proc delay_mc::cell_run_lines {cell run copies temp vdd} {
    set half [expr {$vdd / 2.0}]
    set stop [expr {$cell eq "topsal_launch" ? "5.5n" : "9n"}]
    set lines [list "alterparam supply=$vdd" "reset" "option temp=$temp" "tran 5p $stop"]
    set sides [expr {$cell eq "topsal_launch" ? {launch top bottom} : {in_top in_bottom top bottom}}]
    for {set copy 0} {$copy < $copies} {incr copy} {
        foreach edge {rise fall} {
            foreach side $sides {
                set node [expr {$side eq "launch" ? "launch" : "$side$copy"}]
                lappend lines "meas tran ${run}_${edge}_${side}_$copy when v($node)=$half $edge=1"
            }
        }
    }
    return $lines
}

# Every measure of a copy, or an error naming the first one missing
proc delay_mc::times {values names} {
    set times {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "the cell Monte Carlo printed no $name"
        }
        lappend times [dict get $values $name]
    }
    return $times
}

# Rows and mean delays of a cell's copies, from what ngspice printed
proc delay_mc::cell_rows {cell values first copies} {
    set rows {}
    set delays {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        set row [list [expr {$first + $copy}]]
        foreach run {ref cond} {
            foreach edge {rise fall} {
                set prefix ${run}_${edge}
                if {$cell eq "topsal_launch"} {
                    lassign [times $values [lmap side {launch top bottom} {string cat ${prefix}_${side}_$copy}]] \
                        launch top bottom
                    lappend row [expr {($top - $bottom) * 1e12}]
                    dict lappend delays ${edge}_$run [expr {(($top + $bottom) / 2.0 - $launch) * 1e12}]
                } else {
                    lassign [times $values [lmap side {in_top in_bottom top bottom} {string cat ${prefix}_${side}_$copy}]] \
                        in_top in_bottom top bottom
                    lappend row [expr {(($top - $in_top) - ($bottom - $in_bottom)) * 1e12}]
                    dict lappend delays ${edge}_$run [expr {(($top - $in_top) + ($bottom - $in_bottom)) / 2.0 * 1e12}]
                }
            }
        }
        lappend rows $row
    }
    return [list $rows $delays]
}

proc delay_mc::simulate_cell {kit process cell copies_count seed reference condition folder netlist {chunk 8} {jobs 1}} {
    if {$copies_count < 3} {
        error "the cell Monte Carlo needs at least 3 copies, not $copies_count"
    }
    foreach name [list $cell topsal_stage] {
        if {[catch {spice::subcircuit $netlist $name}]} {
            error "the netlist holds no subcircuit $name"
        }
    }
    lassign $reference temp_ref vdd_ref
    lassign $condition temp_cond vdd_cond
    set decks {}
    set parts {}
    for {set first 0} {$first < $copies_count} {incr first $chunk} {
        set part [expr {$first / $chunk}]
        set copies [expr {min($chunk, $copies_count - $first)}]
        set header [spice::header $kit $process [expr {$seed * 1000 + $part}] $temp_ref $vdd_ref]
        set deck [cell_deck $kit $cell $copies $header $netlist]
        append deck "\n.control\nset num_threads=1\n"
        foreach run {ref cond} temp [list $temp_ref $temp_cond] vdd [list $vdd_ref $vdd_cond] {
            append deck [join [cell_run_lines $cell $run $copies $temp $vdd] \n] \n
        }
        append deck ".endc\n.end\n"
        lappend decks [list [file join $folder part$part] $deck]
        lappend parts [list $first $copies]
    }
    set rows {}
    set delays {}
    foreach output [spice::run_parallel $kit cell_mc $jobs $decks] part $parts {
        lassign [cell_rows $cell [spice::values $output] {*}$part] part_rows part_delays
        lappend rows {*}$part_rows
        dict for {key values} $part_delays {
            dict lappend delays $key {*}$values
        }
    }
    return [list $rows $delays]
}

# One transient at one condition; the element passes the edge it gets
proc delay_mc::run_lines {run copies temp vdd} {
    set half [expr {$vdd / 2.0}]
    set lines [list "alterparam supply=$vdd" "reset" "option temp=$temp" "tran 5p 5.5n"]
    for {set copy 0} {$copy < $copies} {incr copy} {
        foreach edge {rise fall} {
            foreach side {d top bottom} {
                lappend lines "meas tran ${run}_${edge}_${side}_$copy when v($side$copy)=$half $edge=1"
            }
        }
    }
    return $lines
}

# Chunks as in the stage Monte Carlo, each its own process with its own seed, keeping its
# mismatch from the reference to the condition
proc delay_mc::simulate {kit process copies_count seed reference condition folder sizes element {chunk 8}} {
    if {$copies_count < 3} {
        error "the delay element Monte Carlo needs at least 3 copies, not $copies_count"
    }
    lassign $reference temp_ref vdd_ref
    lassign $condition temp_cond vdd_cond
    set rows {}
    set delays {}
    for {set first 0} {$first < $copies_count} {incr first $chunk} {
        set part [expr {$first / $chunk}]
        set copies [expr {min($chunk, $copies_count - $first)}]
        set header [spice::header $kit $process [expr {$seed * 1000 + $part}] $temp_ref $vdd_ref]
        set deck [deck $kit $sizes $copies $header $element]
        append deck "\n.control\nset num_threads=1\n"
        foreach run {ref cond} temp [list $temp_ref $temp_cond] vdd [list $vdd_ref $vdd_cond] {
            append deck [join [run_lines $run $copies $temp $vdd] \n] \n
        }
        append deck ".endc\n.end\n"
        set values [spice::values [spice::run $kit [file join $folder part$part] delay_mc $deck]]
        for {set copy 0} {$copy < $copies} {incr copy} {
            set row [list [expr {$first + $copy}]]
            foreach run {ref cond} {
                foreach edge {rise fall} {
                    foreach side {d top bottom} {
                        set name ${run}_${edge}_${side}_$copy
                        if {![dict exists $values $name]} {
                            error "the delay element Monte Carlo printed no $name"
                        }
                        set $side [dict get $values $name]
                    }
                    lappend row [expr {($top - $bottom) * 1e12}]
                    dict lappend delays ${edge}_$run [expr {(($top + $bottom) / 2.0 - $d) * 1e12}]
                }
            }
            lappend rows $row
        }
    }
    return [list $rows $delays]
}

proc delay_mc::write {path kit process seed reference condition rows delays element {cell ""}} {
    variable columns
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    if {$cell eq ""} {
        puts $channel "# written by study/delay_mc.tcl: delay differences (top minus bottom output) of the matched delay's element in ps"
    } else {
        puts $channel "# written by study/delay_mc.tcl: delay differences (top minus bottom path) of $cell in ps"
    }
    puts $channel "# kit $kit"
    puts $channel "# corner $process"
    puts $channel "# seed $seed"
    puts $channel "# reference $reference"
    puts $channel "# condition $condition"
    puts $channel "# netlist_hash [spice::hash $element]"
    puts $channel "# element non-inverting"
    if {$cell ne ""} {
        puts $channel "# cell $cell"
    }
    foreach key [lsort [dict keys $delays]] {
        puts $channel "# delay_${key}_ps [format %.3f [stage_mc::mean [dict get $delays $key]]]"
    }
    foreach edge {rise fall} {
        set values [lmap row $rows {lindex $row [lsearch -exact $columns ${edge}_ref]+1}]
        puts $channel "# sigma_${edge}_ref_ps [format %.3f [stats::stdev $values]]"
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

proc delay_mc::main {arguments} {
    set options [dict create --kit "" --corner tt --copies 32 --seed 1 --reference "" --condition "" \
        --out "" --folder "" --sizes "" --cell element --netlist "" --jobs 1]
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
    set reference [expr {${--reference} eq "" ? [list 25 [kits::value $kit vdd]] : ${--reference}}]
    if {[llength ${--condition}] != 2 || [llength $reference] != 2} {
        error "--reference and --condition each take a temperature and a supply"
    }
    foreach value [concat $reference ${--condition}] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    foreach name {--copies --seed --jobs} {
        if {![string is integer -strict [dict get $options $name]] || [dict get $options $name] < 1} {
            error "$name needs a whole number of 1 or more"
        }
    }
    if {${--out} eq "" || ${--folder} eq ""} {
        error "--out and --folder are required"
    }
    if {${--cell} ni {element topsal_delay topsal_launch}} {
        error "--cell is element, topsal_delay or topsal_launch, not '${--cell}'"
    }
    if {${--cell} ne "element"} {
        if {${--netlist} eq ""} {
            error "--cell ${--cell} needs --netlist, a file with the cell and topsal_stage"
        }
        if {![file readable ${--netlist}]} {
            error "no netlist ${--netlist}"
        }
        set channel [open ${--netlist}]
        set netlist [read $channel]
        close $channel
        lassign [simulate_cell $kit ${--corner} ${--cell} ${--copies} ${--seed} $reference ${--condition} \
            ${--folder} $netlist 8 ${--jobs}] rows delays
        write ${--out} $kit ${--corner} ${--seed} $reference ${--condition} $rows $delays $netlist ${--cell}
        return
    }
    set sizes [netlist::load_sizes $kit ${--sizes}]
    if {![dict exists $sizes delay]} {
        error "the sizes have no delay element"
    }
    set element [netlist::delay_element $kit $sizes]
    lassign [simulate $kit ${--corner} ${--copies} ${--seed} $reference ${--condition} ${--folder} $sizes $element] rows delays
    write ${--out} $kit ${--corner} ${--seed} $reference ${--condition} $rows $delays $element
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {delay_mc::main $argv} message]} {
        puts stderr "study/delay_mc.tcl: $message"
        exit 1
    }
}
