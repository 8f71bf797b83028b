set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study balance.tcl]
source [file join $root design sizing.tcl]

namespace eval parts {
    variable shift_mv 20.0
    # Devices of the top half by drain, gate and type, as netlist/cells.tcl names the nets
    variable devices {
        sense_n    {sensed_t in_t n sense_n}
        sense_p    {sensed_t in_t p sense_p}
        drive_n    {driven_t sensed_t n drive_n}
        drive_p    {driven_t sensed_t p drive_p}
        latch_in_n {q_t driven_t n latch_n}
        latch_in_p {q_t driven_t p latch_p}
        latch_fb_n {x_t q_b n latch_n}
        latch_fb_p {q_t q_b p latch_p}
    }
}

# VARIANTS
# A copy of the arbiter's subcircuit in which one device's gate sits behind a source, which
# shifts its threshold by shift volts (an nfet's gate is lowered, a pfet's raised).
proc parts::variant {text name role shift} {
    variable devices
    lassign [dict get $devices $role] drain gate type
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+topsal_arbiter(\s.*)$} $line -> rest]} {
            set line ".subckt $name$rest"
        } elseif {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> device d g s b model tail]} {
            set matches [expr {$g eq $gate && ($d eq $drain || $s eq $drain) \
                && [string match [expr {$type eq "n" ? "*nfet*" : "*pfet*"}] $model]}]
            if {$matches && !$found} {
                set line "$device $d shifted_gate $s $b $model$tail"
                set found 1
                set sign [expr {$type eq "n" ? -1 : 1}]
                lappend lines "Vshift shifted_gate $g [expr {$sign * $shift}]"
            } elseif {$matches} {
                error "two devices of the arbiter match $role"
            }
        }
        lappend lines $line
    }
    if {!$found} {
        error "no device of the arbiter matches $role (drain $drain, gate $gate)"
    }
    return [join $lines \n]
}

# The arbiter's subcircuit out of an extracted netlist
proc parts::arbiter_text {cells} {
    if {![regexp -nocase {(\.subckt\s+topsal_arbiter\s.*?\n\.ends[^\n]*)} $cells -> text]} {
        error "the netlist has no subcircuit topsal_arbiter"
    }
    return $text
}

# DECK
# Copy 0 is the plain arbiter, copy k the variant of the k-th device. Mismatch is off, so each
# copy's balance point moves only by its own shift.
proc parts::deck {kit process temp vdd cells} {
    variable devices
    variable shift_mv
    set arbiter [arbiter_text $cells]
    set text $cells
    set names {topsal_arbiter}
    dict for {role entry} $devices {
        append text \n [variant $arbiter topsal_arbiter_$role $role [expr {$shift_mv * 1e-3}]]
        lappend names topsal_arbiter_$role
    }
    set deck [balance::deck [llength $names] [spice::header $kit $process 1 $temp $vdd 0] $text]
    for {set copy 1} {$copy < [llength $names]} {incr copy} {
        if {![regsub "(\nXarbiter$copy \[^\n\]*) topsal_arbiter\n" $deck "\\1 [lindex $names $copy]\n" deck]} {
            error "copy $copy of the deck has no arbiter instance"
        }
    }
    return [list $deck [llength $names]]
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
        lassign $entry drain gate type size
        set per_mv [expr {([lindex $points $index] - $base) / $shift_mv}]
        set sigma [sizing::sigma_vt $kit $type [dict get $sizes arbiter $size w] [dict get $sizes arbiter $size l]]
        dict set result $role [list $per_mv $sigma [expr {sqrt(2.0) * abs($per_mv) * $sigma}]]
        incr index
    }
    return $result
}

proc parts::main {arguments} {
    set options [dict create --kit "" --process ss --temp 100 --vdd "" --folder ""]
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
    set cells [balance::extracted $kit $folder]
    lassign [deck $kit ${--process} ${--temp} $vdd $cells] deck copies
    set deck "$deck\n[balance::control $copies $vdd]\n"
    set values [spice::values [spice::run $kit $folder arbiter_parts $deck]]
    set points [balance::points $values $copies]
    set sizes [netlist::load_sizes $kit]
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
