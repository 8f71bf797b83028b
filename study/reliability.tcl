set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study spice.tcl]

namespace eval reliability {
    variable points {cold_low {-40 0.9} cold_high {-40 1.1} hot_low {100 0.9} hot_high {100 1.1}}
}

# The four points of the ber row: temperature and supply as a fraction of nominal
proc reliability::conditions {kit} {
    variable points
    set vdd [kits::value $kit vdd]
    set result {}
    dict for {name point} $points {
        lassign $point temp scale
        dict set result $name [list $temp [format %.4g [expr {$scale * $vdd}]]]
    }
    return $result
}

# RUNS
# Each point's stage table is its own process, jobs at a time, and each is read by the model.
proc reliability::launch {command log} {
    return [open |[concat $command [list >& $log]] w]
}

proc reliability::finish {pipe log what} {
    set status [catch {close $pipe} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "$what failed: [lindex [split [string trim $text] \n] end]"
    }
    return $text
}

# The stage Monte Carlo's command at one point
proc reliability::stage_command {kit options folder name condition} {
    set command [list [info nameofexecutable] [file join $::root study stage_mc.tcl] --kit $kit \
        --corner [dict get $options --corner] --copies [dict get $options --copies] \
        --seed [dict get $options --seed] --condition $condition --out [file join $folder $name.csv] \
        --folder [file join $folder run_$name]]
    foreach key {--sizes --netlist} {
        if {[dict exists $options $key] && [dict get $options $key] ne ""} {
            lappend command $key [dict get $options $key]
        }
    }
    return $command
}

# A stage netlist given in place of the schematic, such as the extracted cell. It is checked
# here, since four stage runs failing on it one by one would say less.
proc reliability::netlist_file {path} {
    if {![file exists $path]} {
        error "netlist $path: no such file"
    }
    if {![file isfile $path]} {
        error "netlist $path: not a file"
    }
    if {![file readable $path] || [catch {open $path} channel]} {
        error "netlist $path: not readable"
    }
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\s*\.subckt\s+topsal_stage\s} $text]} {
        error "netlist $path: no topsal_stage subcircuit"
    }
    return [file normalize $path]
}

proc reliability::tables {kit options folder} {
    set pending {}
    dict for {name condition} [conditions $kit] {
        set command [stage_command $kit $options $folder $name $condition]
        lappend pending [list $name $command [file join $folder $name.log] [file join $folder $name.csv]]
    }
    set running {}
    set tables {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < [dict get $options --jobs]} {
            lassign [lindex $pending 0] name command log table
            set pending [lrange $pending 1 end]
            lappend running [list $name [launch $command $log] $log $table]
        }
        lassign [lindex $running 0] name pipe log table
        set running [lrange $running 1 end]
        finish $pipe $log "the stage table at $name"
        if {![file readable $table]} {
            error "the stage Monte Carlo wrote no table at $name"
        }
        dict set tables $name $table
    }
    return $tables
}

# Figures of the model on one table, as a dictionary
proc reliability::model {table options feed_forward} {
    set log $table.model.log
    set command [list [info nameofexecutable] [file join $::root model additive.tcl] --table $table \
        --instances [dict get $options --instances] --challenges [dict get $options --challenges] \
        --feed-forward $feed_forward]
    set values [spice::values [finish [launch $command $log] $log "the model on [file tail $table]"]]
    foreach name {ber_pct uniformity_pct interdie_hd_pct chain_sigma_ps} {
        if {![dict exists $values $name]} {
            error "the model on [file tail $table] printed no $name"
        }
    }
    return $values
}

# The worst of the four BER figures and where it lies
proc reliability::worst {bers} {
    if {![dict size $bers]} {
        error "no BER figures"
    }
    set worst ""
    dict for {name value} $bers {
        if {![string is double -strict $value]} {
            error "BER at $name is not a number: '$value'"
        }
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# Sampling sigma of one instance's uniformity over M challenges at a bias of one half. The
# figure is a tail percentile of the instances, so this noise widens it by about 1.6 times.
proc reliability::uniformity_binomial_pct {challenges} {
    if {![string is integer -strict $challenges] || $challenges < 1} {
        error "a challenge count of 1 or more is needed, not '$challenges'"
    }
    return [expr {100.0 * 0.5 / sqrt($challenges)}]
}

proc reliability::main {arguments} {
    set options [dict create --kit "" --sizes "" --netlist "" --corner tt --copies 64 --seed 101 \
        --instances 1000 --challenges 256 --jobs 4 --folder ""]
    if {[llength $arguments] % 2} {
        error "options come in pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set kit [dict get $options --kit]
    if {$kit eq ""} {
        error "--kit is required"
    }
    kits::get $kit
    foreach key {--copies --instances --challenges --jobs} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 1} {
            error "$key needs a whole number of 1 or more"
        }
    }
    if {[dict get $options --netlist] ne ""} {
        dict set options --netlist [netlist_file [dict get $options --netlist]]
    }
    set folder [dict get $options --folder]
    if {$folder eq ""} {
        set folder [file join $::root build study reliability $kit]
    }
    file mkdir $folder

    set tables [tables $kit $options $folder]
    set bers {}
    set plain {}
    dict for {name table} $tables {
        set values [model $table $options on]
        dict set bers $name [dict get $values ber_pct]
        dict set plain $name [dict get [model $table $options off] ber_pct]
        set reference $values
    }
    puts "kit = $kit"
    puts "netlist = [expr {[dict get $options --netlist] eq "" ? "schematic" : [dict get $options --netlist]}]"
    dict for {name value} $bers {
        puts [format "ber_%s_pct = %.3f" $name $value]
        puts [format "ber_%s_plain_pct = %.3f" $name [dict get $plain $name]]
    }
    lassign [worst $bers] where value
    puts "worst_point = $where"
    puts [format "ber_worst_pct = %.3f" $value]
    foreach name {uniformity_pct uniformity_mean_pct interdie_hd_pct chain_sigma_ps} {
        puts [format "%s = %.3f" $name [dict get $reference $name]]
    }
    puts [format "uniformity_binomial_pct = %.2f" [uniformity_binomial_pct [dict get $options --challenges]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reliability::main $argv} message]} {
        puts stderr "study/reliability.tcl: $message"
        exit 1
    }
}
