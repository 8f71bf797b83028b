set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study balance.tcl]
source [file join $root design sizing.tcl]

namespace eval parts {
    variable shift_mv 20.0
    # Devices of the top half by drain, gate, type, size and cell, as netlist/cells.tcl names
    # the nets. The last stage's output devices shape the edge into the arbiter.
    variable devices {
        sense_n    {sensed_t in_t n sense_n arbiter}
        sense_p    {sensed_t in_t p sense_p arbiter}
        drive_n    {driven_t sensed_t n drive_n arbiter}
        drive_p    {driven_t sensed_t p drive_p arbiter}
        latch_in_n {q_t driven_t n latch_n arbiter}
        latch_in_p {q_t driven_t p latch_p arbiter}
        latch_fb_n {x_t q_b n latch_n arbiter}
        latch_fb_p {q_t q_b p latch_p arbiter}
        last_out_n {out_t m_t n out_n stage}
        last_out_p {out_t m_t p out_p stage}
    }
}

# VARIANTS
# A copy of a cell's subcircuit in which one device's gate sits behind a source, which shifts
# its threshold by shift volts (an nfet's gate is lowered, a pfet's raised).
proc parts::variant {kit text name role shift} {
    variable devices
    lassign [dict get $devices $role] drain gate type size cell
    set wanted [kits::value $kit [expr {$type eq "n" ? "nmos" : "pmos"}]]
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+topsal_$cell\(\\s.*\)\$" $line -> rest]} {
            set line ".subckt $name$rest"
        } elseif {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> device d g s b model tail]} {
            set matches [expr {$g eq $gate && ($d eq $drain || $s eq $drain) && $model eq $wanted}]
            if {$matches && !$found} {
                set line "$device $d shifted_gate $s $b $model$tail"
                set found 1
                set sign [expr {$type eq "n" ? -1 : 1}]
                lappend lines "Vshift shifted_gate $g [expr {$sign * $shift}]"
            } elseif {$matches} {
                error "two devices of topsal_$cell match $role"
            }
        }
        lappend lines $line
    }
    if {!$found} {
        error "no device of topsal_$cell matches $role (drain $drain, gate $gate)"
    }
    return [join $lines \n]
}

# A cell's subcircuit out of an extracted netlist, from its .subckt line to its .ends
proc parts::cell_text {cells cell} {
    spice::subcircuit $cells $cell
}

# DECK
# Copy 0 is the plain chain end, copy k has the variant of the k-th device, in its arbiter or in
# its last stage. Mismatch is off, so each copy's balance point moves only by its own shift.
proc parts::deck {kit process temp vdd cells} {
    variable devices
    variable shift_mv
    set text $cells
    set variants {{}}
    dict for {role entry} $devices {
        set cell [lindex $entry 4]
        append text \n [variant $kit [cell_text $cells topsal_$cell] topsal_${cell}_$role $role [expr {$shift_mv * 1e-3}]]
        lappend variants [list [dict get {arbiter Xarbiter stage Xlast} $cell] topsal_$cell topsal_${cell}_$role]
    }
    set deck [balance::deck [llength $variants] [spice::header $kit $process 1 $temp $vdd 0] $text]
    for {set copy 1} {$copy < [llength $variants]} {incr copy} {
        lassign [lindex $variants $copy] instance plain name
        if {![regsub "(\n$instance$copy \[^\n\]*) $plain\n" $deck "\\1 $name\n" deck]} {
            error "copy $copy of the deck has no instance $instance$copy"
        }
    }
    return [list $deck [llength $variants]]
}

# Sensitivities in ps/mV and each device's term of the balance sigma in ps. Each half has its
# own devices, hence sqrt 2.
proc parts::terms {kit sizes points} {
    variable devices
    variable shift_mv
    if {[llength $points] != [dict size $devices] + 1} {
        error "[llength $points] balance points for [dict size $devices] devices and the plain arbiter"
    }
    set base [lindex $points 0]
    set result {}
    set index 1
    dict for {role entry} $devices {
        lassign $entry drain gate type size cell
        set per_mv [expr {([lindex $points $index] - $base) / $shift_mv}]
        set sigma [sizing::sigma_vt $kit $type [dict get $sizes $cell $size w] [dict get $sizes $cell $size l]]
        dict set result $role [list $per_mv $sigma [expr {sqrt(2.0) * abs($per_mv) * $sigma}]]
        incr index
    }
    return $result
}

proc parts::main {arguments} {
    set options [dict create --kit "" --process ss --temp 100 --vdd "" --folder "" --netlist "" --sizes ""]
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
    set vdd [expr {${--vdd} eq "" ? 0.9 * [kits::value $kit vdd] : ${--vdd}}]
    set folder [expr {${--folder} eq "" ? [file join $::root build study arbiter_parts $kit] : ${--folder}}]
    file delete -force $folder
    file mkdir $folder
    # A netlist kept from an earlier extraction can be given instead
    if {${--netlist} eq ""} {
        set cells [balance::extracted $kit $folder]
    } else {
        set channel [open ${--netlist}]
        set cells [read $channel]
        close $channel
    }
    lassign [deck $kit ${--process} ${--temp} $vdd $cells] deck copies
    set deck "$deck\n[balance::control $copies $vdd]\n"
    set values [spice::values [spice::run $kit $folder arbiter_parts $deck]]
    set points [balance::points $values $copies]
    set sizes [netlist::load_sizes $kit ${--sizes}]
    set total 0.0
    puts "kit = $kit"
    puts [format "balance_plain_ps = %.4f" [lindex $points 0]]
    dict for {role term} [terms $kit $sizes $points] {
        lassign $term per_mv sigma part
        puts [format "%s_ps_per_mv = %.5f" $role $per_mv]
        puts [format "%s_sigma_mv = %.3f" $role $sigma]
        puts [format "%s_part_ps = %.4f" $role $part]
        set total [expr {$total + $part ** 2}]
    }
    puts [format "offset_ps = %.4f" [expr {sqrt($total)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {parts::main $argv} message]} {
        puts stderr "study/arbiter_parts.tcl: $message"
        exit 1
    }
}
