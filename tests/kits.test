package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kits kits.tcl]

# Keys that every kit needs, from the kit table of the architecture. Its mismatch_off is the choice
# of model_section over mismatch_section, since every deck reads one of the two.
set architecture_keys {signoff_kit nmos pmos vdd lmin wmin magicrc crossover_metals models model_section mismatch_section}

# A kit table of its own, so an entry can be broken without touching kits/kits.tcl
proc scratch_table {script} {
    set unit [interp create]
    try {
        $unit eval [list source [file join $::root kits kits.tcl]]
        return [$unit eval $script]
    } finally {
        interp delete $unit
    }
}

# A made-up kit folder, never created
set nokit [file join [tcltest::temporaryDirectory] nokit]

# Run body with PDK_ROOT set to value, or unset for an empty list
proc with_pdk_root {value body} {
    set saved [array get ::env PDK_ROOT]
    if {[llength $value]} {
        set ::env(PDK_ROOT) [lindex $value 0]
    } else {
        unset -nocomplain ::env(PDK_ROOT)
    }
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
}

# UNKNOWN KIT
test kits-1.1 {an unknown kit names the known ones} -body {
    kits::get nokit
} -returnCodes error -match glob -result {unknown kit 'nokit': the kit table has *sky130*ihp*}

test kits-1.2 {kits::value of an unknown kit fails} -body {
    kits::value nokit vdd
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

# MISSING KEYS
test kits-2.1 {an entry without a required key fails} -body {
    scratch_table {
        dict set kits::table broken [dict remove [dict get $kits::table sky130] nmos]
        kits::get broken
    }
} -returnCodes error -result {kit 'broken' has no 'nmos' in the kit table}

test kits-2.2 {an entry without its last required key fails} -body {
    scratch_table {
        set last [lindex $kits::required end]
        dict set kits::table broken [dict remove [dict get $kits::table ihp] $last]
        list [catch {kits::get broken} message] [expr {$message eq "kit 'broken' has no '$last' in the kit table"}]
    }
} -result {1 1}

test kits-2.3 {a copy with every key is accepted} -body {
    scratch_table {
        dict set kits::table copy [dict get $kits::table sky130]
        dict get [kits::get copy] nmos
    }
} -result sky130_fd_pr__nfet_01v8

test kits-2.4 {kits::value of a key the kit lacks fails} -body {
    kits::value sky130 nokey
} -returnCodes error -result {kit 'sky130' has no 'nokey' in the kit table}

# EVERY KIT COMPLETE
test kits-3.1 {the required list holds every key of the architecture} -body {
    lmap key $architecture_keys {
        if {$key in $kits::required} continue
        set key
    }
} -result {}

test kits-3.2 {every kit has every required key} -body {
    set missing {}
    foreach kit [kits::names] {
        foreach key $kits::required {
            if {![dict exists [kits::get $kit] $key]} {
                lappend missing $kit:$key
            }
        }
    }
    list [expr {"sky130" in [kits::names] && "ihp" in [kits::names]}] $missing
} -result {1 {}}

# Keys that a kit may leave empty until its layout is drawn are not among these.
test kits-3.3 {no kit leaves a key of the architecture empty} -body {
    with_pdk_root $nokit {
        set empty {}
        foreach kit [kits::names] {
            foreach key $architecture_keys {
                if {[string trim [kits::value $kit $key]] eq ""} {
                    lappend empty $kit:$key
                }
            }
        }
    }
    set empty
} -result {}

test kits-3.4 {supply and minimum sizes are positive numbers} -body {
    set bad {}
    foreach kit [kits::names] {
        foreach key {vdd lmin wmin} {
            set value [kits::value $kit $key]
            if {![string is double -strict $value] || $value <= 0} {
                lappend bad $kit:$key=$value
            }
        }
    }
    set bad
} -result {}

test kits-3.5 {every kit names exactly two crossover metals} -body {
    lmap kit [kits::names] {
        if {[llength [kits::value $kit crossover_metals]] == 2} continue
        set kit
    }
} -result {}

# PDK_ROOT
test kits-4.1 {PDK_ROOT is expanded} -body {
    with_pdk_root $nokit {
        kits::value sky130 magicrc
    }
} -result [file join $nokit sky130A/libs.tech/magic/sky130A.magicrc]

test kits-4.2 {PDK_ROOT is expanded for the second kit} -body {
    with_pdk_root $nokit {
        kits::value ihp magicrc
    }
} -result [file join $nokit ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]

test kits-4.3 {a key that needs PDK_ROOT fails when it is not set} -body {
    with_pdk_root {} {
        kits::value sky130 magicrc
    }
} -returnCodes error -result {kit 'sky130': 'magicrc' needs PDK_ROOT, which is not set}

test kits-4.4 {a key without PDK_ROOT does not need it} -body {
    with_pdk_root {} {
        kits::value sky130 vdd
    }
} -result 1.8

cleanupTests
