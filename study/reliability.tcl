set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study arbiter_mc.tcl]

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

# A table already in the folder is used again when its header names the same corner, seed,
# condition and stage netlist and it holds the copies asked for, since the stage tables of
# 256 copies take the longest part of a run.
proc reliability::cached {table metadata copies} {
    if {![file readable $table]} {
        return 0
    }
    set channel [open $table]
    set text [read $channel]
    close $channel
    set header [dict create]
    set rows 0
    foreach line [split $text \n] {
        if {[regexp {^#\s*(\S+)\s+(\S.*?)\s*$} $line -> key value]} {
            dict set header $key $value
        } elseif {[regexp {^[0-9]+,} $line]} {
            incr rows
        }
    }
    dict for {key value} $metadata {
        if {![dict exists $header $key] || [dict get $header $key] ne $value} {
            return 0
        }
    }
    expr {$rows == $copies}
}

# Hash of the stage subcircuit that a run simulates, as the stage Monte Carlo and the arbiter
# Monte Carlo write it
proc reliability::stage_hash {kit options} {
    set path [dict get $options --netlist]
    if {$path ne ""} {
        set channel [open $path]
        set text [read $channel]
        close $channel
    } else {
        set text [netlist::stage $kit [netlist::load_sizes $kit [dict get $options --sizes]]]
    }
    spice::hash [spice::subcircuit $text topsal_stage]
}

# The stage tables, or with kind delay the matched delay element's tables, of the four points.
# Each table is its own process, jobs at a time.
proc reliability::tables {kit options folder {kind stage}} {
    set pending {}
    set tables {}
    if {$kind eq "stage"} {
        set hash [stage_hash $kit $options]
        set prefix ""
    } else {
        set hash [spice::hash [netlist::delay_element $kit [netlist::load_sizes $kit [dict get $options --sizes]]]]
        set prefix delay_
    }
    dict for {name condition} [conditions $kit] {
        set table [file join $folder $prefix$name.csv]
        set metadata [dict create corner [dict get $options --corner] seed [dict get $options --seed] \
            condition $condition netlist_hash $hash]
        if {[cached $table $metadata [dict get $options --copies]]} {
            dict set tables $name $table
            continue
        }
        if {$kind eq "stage"} {
            set command [stage_command $kit $options $folder $name $condition]
        } else {
            set command [list [info nameofexecutable] [file join $::root study delay_mc.tcl] --kit $kit \
                --corner [dict get $options --corner] --copies [dict get $options --copies] \
                --seed [dict get $options --seed] --condition $condition --sizes [dict get $options --sizes] \
                --out $table --folder [file join $folder run_$prefix$name]]
        }
        lappend pending [list $name $command [file join $folder $prefix$name.log] $table]
    }
    set running {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < [dict get $options --jobs]} {
            lassign [lindex $pending 0] name command log table
            set pending [lrange $pending 1 end]
            lappend running [list $name [launch $command $log] $log $table]
        }
        lassign [lindex $running 0] name pipe log table
        set running [lrange $running 1 end]
        finish $pipe $log "the $kind table at $name"
        if {![file readable $table]} {
            error "the $kind Monte Carlo wrote no table at $name"
        }
        dict set tables $name $table
    }
    return $tables
}

# ARBITERS
# One arbiter Monte Carlo covers the four points, each chunk in one process from the
# reference through every point, so each copy keeps its mismatch. Its tables are named as the
# points' stage tables with an arbiters_ prefix.
proc reliability::arbiters {kit options folder} {
    set copies [dict get $options --arbiter-copies]
    set names [dict keys [conditions $kit]]
    set tables [dict create]
    set hash [stage_hash $kit $options]
    set cells [arbiter_mc::cells $kit [dict get $options --sizes] [dict get $options --netlist]]
    set cells_hash [spice::hash [join $cells \n]]
    set all 1
    dict for {name condition} [conditions $kit] {
        set table [file join $folder arbiters_$name.csv]
        dict set tables $name $table
        set metadata [dict create corner [dict get $options --corner] seed [dict get $options --seed] \
            condition $condition stage_hash $hash netlist_hash $cells_hash]
        if {![cached $table $metadata $copies]} {
            set all 0
        }
    }
    if {$all} {
        return $tables
    }
    set points [concat {*}[dict values [conditions $kit]]]
    set log [file join $folder arbiters.log]
    set command [list [info nameofexecutable] [file join $::root study arbiter_mc.tcl] --kit $kit \
        --corner [dict get $options --corner] --copies $copies --seed [dict get $options --seed] \
        --conditions $points --out [file join $folder arbiters_%d.csv] --folder [file join $folder run_arbiters] \
        --jobs [dict get $options --jobs]]
    foreach key {--sizes --netlist} {
        if {[dict get $options $key] ne ""} {
            lappend command $key [dict get $options $key]
        }
    }
    finish [launch $command $log] $log "the arbiter Monte Carlo"
    set index 1
    foreach name $names {
        file rename -force [file join $folder arbiters_$index.csv] [dict get $tables $name]
        incr index
    }
    return $tables
}

# The drawn delay's and launch buffer's tables of every point, from study/delay_mc.tcl --cell,
# named topsal_delay_POINT.csv and topsal_launch_POINT.csv in one folder
proc reliability::cell_tables {folder cell} {
    variable points
    set tables {}
    foreach name [dict keys $points] {
        set path [file join $folder ${cell}_$name.csv]
        if {![file isfile $path]} {
            error "no $cell table $path"
        }
        dict set tables $name $path
    }
    return $tables
}

# Figures of the model on one table, as a dictionary. parts holds the model's options for the
# arbiter and delay tables.
proc reliability::model {table options feed_forward {parts {}} {tag ""}} {
    # runs with other parts may share the folder, so the log is named by them too
    set log $table.[string range [spice::hash [list $feed_forward {*}$parts]] 0 7]$tag.model.log
    set command [list [info nameofexecutable] [file join $::root model additive.tcl] --table $table \
        --instances [dict get $options --instances] --challenges [dict get $options --challenges] \
        --feed-forward $feed_forward {*}$parts]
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
        --instances 1000 --challenges 256 --jobs 4 --folder "" --arbiter-copies 0 --delay-elements 0 --delay-element pair \
        --cells ""]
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
    if {[dict get $options --delay-element] ni {pair stage drawn}} {
        error "--delay-element is pair, stage or drawn, not '[dict get $options --delay-element]'"
    }
    if {([dict get $options --delay-element] eq "drawn") != ([dict get $options --cells] ne "")} {
        error "--delay-element drawn and --cells go together, the drawn cells' tables and their folder"
    }
    if {[dict get $options --delay-element] eq "drawn" && [dict get $options --delay-elements] != 1} {
        error "the drawn delay is one element a block, not [dict get $options --delay-elements]"
    }
    foreach key {--arbiter-copies --delay-elements} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 0} {
            error "$key needs a whole number of 0 or more"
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
    set arbiters {}
    if {[dict get $options --arbiter-copies] > 0} {
        set arbiters [arbiters $kit $options $folder]
    }
    # The matched delay's element is the pair of study/delay_mc.tcl, or a stage with its select
    # tied low, whose table is the point's own stage table.
    set delays {}
    set launches {}
    if {[dict get $options --delay-elements] > 0} {
        switch -- [dict get $options --delay-element] {
            pair {set delays [tables $kit $options $folder delay]}
            stage {set delays $tables}
            drawn {
                set delays [cell_tables [dict get $options --cells] topsal_delay]
                set launches [cell_tables [dict get $options --cells] topsal_launch]
            }
        }
    }
    set bers {}
    set plain {}
    dict for {name table} $tables {
        set parts {}
        if {[llength $arbiters]} {
            lappend parts --arbiters [dict get $arbiters $name] --final [dict get $arbiters $name]
        }
        if {[llength $delays]} {
            lappend parts --delay [dict get $delays $name] --delay-elements [dict get $options --delay-elements]
        }
        if {[llength $launches]} {
            lappend parts --launch [dict get $launches $name]
        }
        set values [model $table $options on $parts]
        dict set bers $name [dict get $values ber_pct]
        dict set plain $name [dict get [model $table $options off $parts _plain] ber_pct]
        set reference $values
    }
    # The uniformity is taken at the reference, which every point's table shares, so the last
    # table serves for the run without the final arbiter's offset.
    set index [lsearch -exact $parts --final]
    if {$index >= 0} {
        set parts [lreplace $parts $index $index+1]
    }
    set without [dict get [model $table $options on $parts _no_final] uniformity_pct]
    puts "kit = $kit"
    puts "netlist = [expr {[dict get $options --netlist] eq "" ? "schematic" : [dict get $options --netlist]}]"
    puts "arbiter_copies = [dict get $options --arbiter-copies]"
    puts "delay_elements = [dict get $options --delay-elements]"
    puts "delay_element = [dict get $options --delay-element]"
    dict for {name value} $bers {
        puts [format "ber_%s_pct = %.3f" $name $value]
        puts [format "ber_%s_plain_pct = %.3f" $name [dict get $plain $name]]
    }
    lassign [worst $bers] where value
    puts "worst_point = $where"
    puts [format "ber_worst_pct = %.3f" $value]
    foreach name {uniformity_pct uniformity_mean_pct interdie_hd_pct interdie_hd_p5_pct interdie_hd_p50_pct
            interdie_hd_p95_pct chain_sigma_ps final_sigma_ps last_constant_sigma_ps} {
        puts [format "%s = %.3f" $name [dict get $reference $name]]
    }
    puts [format "uniformity_without_final_pct = %.3f" $without]
    puts [format "uniformity_binomial_pct = %.2f" [uniformity_binomial_pct [dict get $options --challenges]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {reliability::main $argv} message]} {
        puts stderr "study/reliability.tcl: $message"
        exit 1
    }
}
