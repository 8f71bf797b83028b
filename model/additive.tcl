namespace eval additive {
    variable folder [file dirname [file normalize [info script]]]
    variable stages 32
    variable blocks 4
    variable columns {s_rise_ref s_fall_ref c_rise_ref c_fall_ref s_rise_cond s_fall_cond c_rise_cond c_fall_cond}
    variable metadata_keys {kit corner seed reference condition}
    variable inverting 1
    variable offset_counts {s_rise 32 s_fall 32 c_rise 32 c_fall 32 arbiter 4 final 1}
    variable defaults {
        instances 1000 challenges 256 seed 1 lfsr-seed 0x9E3779B9 feed-forward on
        offsets {} arbiter-sigma 0 delay-sigma 0 delay-drift-sigma 0 tap-scale 1
        arbiters {} final {} delay {} delay-elements 0 launch {}
    }
    variable arbiter_columns {ref cond}
    variable element_columns {rise_ref fall_ref rise_cond fall_cond}
    # Arbiter and delay draws take a stream of their own, so the stages of a seed stay
    # the same whether or not their tables are given.
    variable state 0
    variable streams [dict create]
    variable stream_salt 0x5851F42D4C957F2D
}
source [file join $additive::folder lfsr.tcl]
source [file join $additive::folder stats.tcl]

# CONVENTIONS
# Delta is the top path's arrival time less the bottom path's (ps). A select of 0 is straight.
proc additive::stage {delta select straight crossed} {
    if {$select} {
        return [expr {$crossed - $delta}]
    }
    expr {$delta + $straight}
}

# High when the top path won
proc additive::decide {delta offset} {
    expr {$delta + $offset < 0}
}

# Stages invert, so stage 1 sees the rising launch edge and stage 2 a falling one. A table
# of non-inverting stages says so, and then every stage sees the rising edge.
proc additive::edge {stage} {
    variable inverting
    if {!$inverting} {
        return rise
    }
    expr {$stage % 2 ? "rise" : "fall"}
}

# A table says when its stage does not invert
proc additive::polarity {table path} {
    variable inverting 1
    if {[dict exists $table metadata stage]} {
        set stage [dict get $table metadata stage]
        if {$stage ne "non-inverting"} {
            error "stage table $path: stage '$stage' is not 'non-inverting'"
        }
        set inverting 0
    }
    return $inverting
}

# NUMBERS
proc additive::number {text where} {
    set text [string trim $text]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.7976931348623157e308} {
        error "$where: '$text' is out of range"
    }
    return $value
}

proc additive::count {text name least} {
    if {![string is entier -strict $text] || $text < $least} {
        error "$name '$text' must be an integer of at least $least"
    }
    expr {$text + 0}
}

# STAGE TABLE
proc additive::read_table {path} {
    variable columns
    variable metadata_keys
    read_csv $path "stage table" $columns 3 $metadata_keys
}

# ARBITER TABLE
# Balance points of mismatched arbiter copies at the reference and at the condition (ps, in_b
# later than in_t), written by study/arbiter_mc.tcl. Two copies already give a fit.
proc additive::read_arbiter_table {path} {
    variable arbiter_columns
    variable metadata_keys
    read_csv $path "arbiter table" $arbiter_columns 2 [concat $metadata_keys stage_hash]
}

# DELAY TABLE
# The matched delay's element: a table of study/delay_mc.tcl, whose element passes the edge it
# gets, or a stage table, whose straight path is the element (a stage with its select tied low)
proc additive::read_delay_table {path} {
    variable element_columns
    variable metadata_keys
    if {![file isfile $path]} {
        error "delay table $path: no such file"
    }
    set channel [open $path]
    set header ""
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            set header $line
            break
        }
    }
    close $channel
    if {$header eq [join [list copy {*}$element_columns] ,]} {
        set table [read_csv $path "delay table" $element_columns 3 $metadata_keys]
        dict set table kind element
        return $table
    }
    set table [read_table $path]
    dict set table kind stage
    return $table
}

# A companion table must be of the stage table's kit, corner and conditions, and where it
# names a stage netlist, of the stage table's own netlist.
proc additive::match_tables {stage stage_path table path keys} {
    set wanted [dict get $stage metadata]
    set given [dict get $table metadata]
    foreach key $keys {
        if {[dict get $given $key] ne [dict get $wanted $key]} {
            error "$path: $key '[dict get $given $key]' is not the stage table's '[dict get $wanted $key]'"
        }
    }
    if {[dict exists $given stage_hash]} {
        if {![dict exists $wanted netlist_hash]} {
            error "$path: the stage table $stage_path gives no netlist_hash, so the arbiters cannot be matched to its netlist"
        }
        if {[dict get $given stage_hash] ne [dict get $wanted netlist_hash]} {
            error "$path: arbiters behind another stage netlist (stage_hash [dict get $given stage_hash], the stage table's netlist_hash [dict get $wanted netlist_hash])"
        }
    }
}

proc additive::read_csv {path what columns least keys} {
    if {![file isfile $path]} {
        error "$what $path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set metadata [dict create]
    set header {}
    set copies [dict create]
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }

        if {[string index $line 0] eq "#"} {
            if {[llength $header]} {
                error "$where: metadata after the header"
            }
            if {![regexp {^#\s*(\S+)\s+(\S.*?)\s*$} $line -> key value]} {
                error "$where: '$line' is not a '# key value' line"
            }
            if {[dict exists $metadata $key]} {
                error "$where: metadata '$key' given twice"
            }
            dict set metadata $key $value
            continue
        }

        set fields [lmap field [split $line ,] {string trim $field}]
        if {![llength $header]} {
            set header $fields
            if {$header ne [list copy {*}$columns]} {
                error "$where: header '$line' is not '[join [list copy {*}$columns] ,]'"
            }
            continue
        }

        if {[llength $fields] != [llength $header]} {
            error "$where: [llength $fields] columns, expected [llength $header]"
        }
        set copy [lindex $fields 0]
        if {![string is entier -strict $copy]} {
            error "$where: copy '$copy' is not an integer"
        }
        if {[dict exists $copies $copy]} {
            error "$where: copy $copy given twice"
        }
        dict set copies $copy $number
        lappend rows [lmap field [lrange $fields 1 end] name $columns {
            number $field "$where: $name"
        }]
    }

    if {![llength $header]} {
        error "$what $path: no header line"
    }
    foreach key $keys {
        if {![dict exists $metadata $key]} {
            error "$what $path: no '# $key' line"
        }
    }
    if {[llength $rows] < $least} {
        error "$what $path: [llength $rows] copies, a fit needs at least $least"
    }
    dict create metadata $metadata rows $rows
}

# SYSTEMATIC OFFSETS
# One line a key: s_rise, s_fall, c_rise and c_fall with 32 values in stage order,
# arbiter with 4 in block order, final with 1 (ps, same sense as delta).
proc additive::zero_offsets {} {
    variable offset_counts
    set offsets [dict create]
    dict for {key count} $offset_counts {
        dict set offsets $key [lrepeat $count 0.0]
    }
    return $offsets
}

proc additive::read_offsets {path} {
    variable offset_counts
    if {![file isfile $path]} {
        error "offsets $path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set offsets [dict create]
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {![dict exists $offset_counts $key]} {
            error "$where: unknown key '$key', expected one of [dict keys $offset_counts]"
        }
        if {[dict exists $offsets $key]} {
            error "$where: '$key' given twice"
        }
        set values [lrange $words 1 end]
        if {[llength $values] != [dict get $offset_counts $key]} {
            error "$where: '$key' has [llength $values] values, expected [dict get $offset_counts $key]"
        }
        dict set offsets $key [lmap value $values {number $value "$where: $key"}]
    }

    foreach key [dict keys $offset_counts] {
        if {![dict exists $offsets $key]} {
            error "offsets $path: no '$key' line"
        }
    }
    return $offsets
}

# FIT
proc additive::fit {rows} {
    set count [llength $rows]
    set width [llength [lindex $rows 0]]
    set mean [lrepeat $width 0.0]
    foreach row $rows {
        set mean [lmap sum $mean value $row {expr {$sum + $value}}]
    }
    set mean [lmap sum $mean {expr {$sum / $count}}]

    set covariance {}
    for {set i 0} {$i < $width} {incr i} {
        set line {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + ([lindex $row $i] - [lindex $mean $i]) * ([lindex $row $j] - [lindex $mean $j])}]
            }
            lappend line [expr {$sum / ($count - 1)}]
        }
        lappend covariance $line
    }
    dict create mean $mean covariance $covariance
}

# A table of few copies, or with identical columns, has a singular covariance. A pivot
# within rounding of zero therefore leaves its column of the factor at zero.
proc additive::cholesky {matrix} {
    set size [llength $matrix]
    set largest 0.0
    for {set i 0} {$i < $size} {incr i} {
        set largest [expr {max($largest, [lindex $matrix $i $i])}]
    }
    set tolerance [expr {1e-12 * $largest}]

    set lower [lrepeat $size [lrepeat $size 0.0]]
    for {set j 0} {$j < $size} {incr j} {
        set pivot [lindex $matrix $j $j]
        for {set k 0} {$k < $j} {incr k} {
            set pivot [expr {$pivot - [lindex $lower $j $k] ** 2}]
        }
        if {$pivot < -$tolerance} {
            error "covariance is not positive semi-definite"
        }
        if {$pivot <= $tolerance} {
            continue
        }
        set root [expr {sqrt($pivot)}]
        lset lower $j $j $root
        for {set i [expr {$j + 1}]} {$i < $size} {incr i} {
            set sum [lindex $matrix $i $j]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $lower $i $k] * [lindex $lower $j $k]}]
            }
            lset lower $i $j [expr {$sum / $root}]
        }
    }
    return $lower
}

# RANDOM NUMBERS
# splitmix64 and Box-Muller in integer and double arithmetic, independent of expr rand
proc additive::seed {seed} {
    variable state
    variable streams
    variable stream_salt
    if {![string is entier -strict $seed] || $seed < 0 || $seed > 0xFFFFFFFFFFFFFFFF} {
        error "model seed '$seed' is not an integer from 0 to 2^64 - 1"
    }
    set state [expr {$seed + 0}]
    set streams [dict create parts [expr {$seed ^ $stream_salt}] \
        launch [expr {$seed ^ (($stream_salt << 1) & 0xFFFFFFFFFFFFFFFF)}]]
}

# Draws from a named stream, which leaves the main stream where it was
proc additive::stream_normals {name count} {
    variable state
    variable streams
    set saved $state
    set state [dict get $streams $name]
    set values [normals $count]
    dict set streams $name $state
    set state $saved
    return $values
}

proc additive::next64 {} {
    variable state
    set state [expr {($state + 0x9E3779B97F4A7C15) & 0xFFFFFFFFFFFFFFFF}]
    set z [expr {(($state ^ ($state >> 30)) * 0xBF58476D1CE4E5B9) & 0xFFFFFFFFFFFFFFFF}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & 0xFFFFFFFFFFFFFFFF}]
    expr {$z ^ ($z >> 31)}
}

# In (0, 1], so the logarithm below stays finite
proc additive::uniform {} {
    expr {(([next64] >> 11) + 1) / 9007199254740992.0}
}

proc additive::normals {count} {
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log([uniform]))}]
        set angle [expr {6.283185307179586 * [uniform]}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    lrange $values 0 [expr {$count - 1}]
}

# INSTANCES
# An instance is a list: straight and crossed values of every stage at the reference and
# at the condition (flat, 64 each), intermediate arbiter offsets, final arbiter offset,
# the matched delay of every block at the reference and at the condition, and the
# intermediate and final arbiter offsets at the condition, which default to those at the
# reference, and the launch buffer's skew into stage 1 at the reference and at the condition.
proc additive::instance {reference condition arbiters final {matched_reference {0 0 0 0}} {matched_condition {0 0 0 0}}
        {arbiters_condition {}} {final_condition {}} {launch {0.0 0.0}}} {
    if {![llength $arbiters_condition]} {
        set arbiters_condition $arbiters
    }
    if {$final_condition eq ""} {
        set final_condition $final
    }
    list $reference $condition $arbiters $final $matched_reference $matched_condition $arbiters_condition $final_condition \
        $launch
}

# A fitted pair of a part at the reference and at the condition: its mean and the lower
# factor of its covariance
proc additive::pair_fit {rows} {
    set fit [fit $rows]
    dict create mean [dict get $fit mean] lower [cholesky [dict get $fit covariance]]
}

proc additive::pair_draw {pair normal} {
    lmap centre [dict get $pair mean] row [dict get $pair lower] {
        set value $centre
        foreach factor $row z $normal {
            set value [expr {$value + $factor * $z}]
        }
        set value
    }
}

# A part of every block drawn from a pair fit and added to its values at the reference and
# at the condition; normal holds two normals a block. Returns both lists.
proc additive::add_pairs {pair references conditions normal} {
    set drawn [lmap reference $references condition $conditions {z_ref z_cond} $normal {
        lassign [pair_draw $pair [list $z_ref $z_cond]] at_reference at_condition
        list [expr {$reference + $at_reference}] [expr {$condition + $at_condition}]
    }]
    list [lmap pair $drawn {lindex $pair 0}] [lmap pair $drawn {lindex $pair 1}]
}

# The matched delay of a block: count elements in a row, each the straight path of the
# element table at the edge that reaches it. The first sees stage 7's output edge, and an
# inverting element turns the edge for the next. The sum of the elements is one normal pair
# whose mean and covariance are the sums of theirs.
proc additive::delay_fit {table count} {
    variable columns
    variable element_columns
    variable inverting
    set rows [dict get $table rows]
    if {[dict exists $table kind] && [dict get $table kind] eq "element"} {
        set names $element_columns
        set pattern {%s_ref %s_cond}
        set key element
    } else {
        set names $columns
        set pattern {s_%s_ref s_%s_cond}
        set key stage
    }
    set inverts [expr {![dict exists $table metadata $key] || [dict get $table metadata $key] ne "non-inverting"}]
    if {$inverts && $count % 2} {
        error "an inverting delay element needs an even count, since an odd one inverts the blocks after it, not $count"
    }
    set edge [edge 7]
    if {$inverting} {
        set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
    }
    foreach each {rise fall} {
        set indices [lmap name $pattern {lsearch -exact $names [format $name $each]}]
        dict set fits $each [fit [lmap row $rows {lmap index $indices {lindex $row $index}}]]
    }
    set mean {0.0 0.0}
    set covariance {{0.0 0.0} {0.0 0.0}}
    for {set element 0} {$element < $count} {incr element} {
        set part [dict get $fits $edge]
        set mean [lmap sum $mean value [dict get $part mean] {expr {$sum + $value}}]
        set covariance [lmap sum_row $covariance row [dict get $part covariance] {
            lmap sum $sum_row value $row {expr {$sum + $value}}
        }]
        if {$inverts} {
            set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        }
    }
    dict create mean $mean lower [cholesky $covariance]
}

# The launch buffer's skew at its rising edge, the one that starts the race, at the reference
# and at the condition. Only a table of the drawn cell's own Monte Carlo will do.
proc additive::launch_fit {table path} {
    variable element_columns
    if {![dict exists $table kind] || [dict get $table kind] ne "element" \
            || ![dict exists $table metadata cell] || [dict get $table metadata cell] ne "topsal_launch"} {
        error "launch table $path: not a Monte Carlo of topsal_launch (no '# cell topsal_launch' line)"
    }
    set indices [lmap name {rise_ref rise_cond} {lsearch -exact $element_columns $name}]
    pair_fit [lmap row [dict get $table rows] {lmap index $indices {lindex $row $index}}]
}

# Each stage sees one edge, so it draws only that edge's four columns, from their own
# marginal fit. Only the falling edge out of stage 7 passes the matched delay, so a block
# draws one matched delay and one drift. The draws per instance are fixed in number and
# order, so the stages of a seed stay the same whatever the arbiter and delay sigmas.
# The arbiters and the delays of tables (parts: arbiters, final and delay, each a pair fit
# or absent) draw from their own stream, always the same number of normals an instance.
proc additive::draw {fit count offsets arbiter_sigma delay_sigma drift_sigma {tap_scale 1.0} {parts {}}} {
    variable stages
    variable blocks
    variable columns
    set mean [dict get $fit mean]
    set covariance [dict get $fit covariance]

    foreach edge {rise fall} {
        set indices [lmap name {s_%s_ref c_%s_ref s_%s_cond c_%s_cond} {
            lsearch -exact $columns [format $name $edge $edge]
        }]
        dict set marginal $edge mean [lmap i $indices {lindex $mean $i}]
        dict set marginal $edge lower [cholesky [lmap i $indices {
            lmap j $indices {lindex $covariance $i $j}
        }]]
    }

    set instances {}
    for {set instance 0} {$instance < $count} {incr instance} {
        set reference {}
        set condition {}
        for {set stage 1} {$stage <= $stages} {incr stage} {
            set edge [edge $stage]
            set normal [normals 4]
            # stages 7 and 8 of a block, around the feed-forward tap, may carry a scaled spread
            set scale [expr {($stage - 1) % 8 >= 6 ? $tap_scale : 1.0}]
            set values [lmap centre [dict get $marginal $edge mean] row [dict get $marginal $edge lower] {
                set value 0.0
                foreach factor $row z $normal {
                    set value [expr {$value + $factor * $z}]
                }
                expr {$centre + $scale * $value}
            }]
            lassign $values straight_reference crossed_reference straight_condition crossed_condition
            set straight_offset [lindex [dict get $offsets s_$edge] $stage-1]
            set crossed_offset [lindex [dict get $offsets c_$edge] $stage-1]
            lappend reference [expr {$straight_reference + $straight_offset}] [expr {$crossed_reference + $crossed_offset}]
            lappend condition [expr {$straight_condition + $straight_offset}] [expr {$crossed_condition + $crossed_offset}]
        }

        set normal [normals [expr {3 * $blocks}]]
        set arbiters [lmap systematic [dict get $offsets arbiter] z [lrange $normal 0 3] {
            expr {$systematic + $arbiter_sigma * $z}
        }]
        set matched_reference [lmap z [lrange $normal 4 7] {expr {$delay_sigma * $z}}]
        set matched_condition [lmap delay $matched_reference z [lrange $normal 8 11] {
            expr {$delay + $drift_sigma * $z}
        }]
        set final [lindex [dict get $offsets final] 0]
        set final_condition $final
        set arbiters_condition $arbiters

        set normal [stream_normals parts [expr {4 * $blocks + 2}]]
        if {[dict exists $parts arbiters]} {
            lassign [add_pairs [dict get $parts arbiters] $arbiters $arbiters \
                [lrange $normal 0 [expr {2 * $blocks - 1}]]] arbiters arbiters_condition
        }
        if {[dict exists $parts final]} {
            lassign [add_pairs [dict get $parts final] $final $final \
                [lrange $normal [expr {2 * $blocks}] [expr {2 * $blocks + 1}]]] final final_condition
        }
        if {[dict exists $parts delay]} {
            lassign [add_pairs [dict get $parts delay] $matched_reference $matched_condition \
                [lrange $normal [expr {2 * $blocks + 2}] end]] matched_reference matched_condition
        }
        set launch {0.0 0.0}
        if {[dict exists $parts launch]} {
            set launch [pair_draw [dict get $parts launch] [stream_normals launch 2]]
        }
        lappend instances [instance $reference $condition $arbiters $final \
            $matched_reference $matched_condition $arbiters_condition $final_condition $launch]
    }
    return $instances
}

# ONE EVALUATION, STAGE BY STAGE
# Returns delta at the final arbiter, the response and the four intermediate decisions.
proc additive::evaluate {instance which challenge feed_forward} {
    variable stages
    lassign $instance reference condition arbiters final matched_reference matched_condition arbiters_condition final_condition \
        launch
    if {$launch eq ""} {
        set launch {0.0 0.0}
    }
    switch -- $which {
        reference {set values $reference; set matched $matched_reference; set delta [lindex $launch 0]}
        condition {
            set values $condition
            set matched $matched_condition
            set delta [lindex $launch 1]
            set arbiters $arbiters_condition
            set final $final_condition
        }
        default {error "unknown condition '$which', expected reference or condition"}
    }

    set decisions {}
    for {set index 0} {$index < $stages} {incr index} {
        set block [expr {$index / 8}]
        set position [expr {$index % 8}]
        set select [expr {($challenge >> $index) & 1}]
        if {$position == 7 && $feed_forward} {
            set select [expr {$select ^ [lindex $decisions $block]}]
        }
        set pair [expr {2 * $index}]
        set delta [stage $delta $select [lindex $values $pair] [lindex $values $pair+1]]
        if {$position == 5} {
            lappend decisions [decide $delta [lindex $arbiters $block]]
        }
        if {$position == 6} {
            set delta [expr {$delta + [lindex $matched $block]}]
        }
    }
    list $delta [decide $delta $final] $decisions
}

# MANY EVALUATIONS, BLOCK BY BLOCK
# Challenge fields of every block: select bits of stages 1 to 6, of stage 7, of stage 8
proc additive::codes {challenges} {
    variable blocks
    set codes {}
    for {set block 0} {$block < $blocks} {incr block} {
        set base [expr {8 * $block}]
        lappend codes [lmap challenge $challenges {expr {($challenge >> $base) & 63}}] \
            [lmap challenge $challenges {expr {($challenge >> ($base + 6)) & 1}}] \
            [lmap challenge $challenges {expr {($challenge >> ($base + 7)) & 1}}]
    }
    return $codes
}

# Delta after the first six stages of a block for every select pattern, from a zero input,
# and the sign with which the block's input delta reaches that point
proc additive::block_table {values block} {
    set deltas {0.0}
    set signs {1}
    for {set index [expr {16 * $block}]} {$index < 16 * $block + 12} {incr index 2} {
        set straight [lindex $values $index]
        set crossed [lindex $values $index+1]
        set deltas [concat \
            [lmap delta $deltas {stage $delta 0 $straight $crossed}] \
            [lmap delta $deltas {stage $delta 1 $straight $crossed}]]
        set signs [concat $signs [lmap sign $signs {expr {-$sign}}]]
    }
    list $deltas $signs
}

# Delta at the final arbiter for every challenge; agrees with evaluate
proc additive::deltas {values arbiters matched codes feed_forward {start 0.0}} {
    set deltas [lrepeat [llength [lindex $codes 0]] $start]
    set block 0
    foreach {patterns sevens eights} $codes offset $arbiters delay $matched {
        lassign [block_table $values $block] table signs
        set first [expr {16 * $block + 12}]
        lassign [lrange $values $first $first+3] straight7 crossed7 straight8 crossed8
        set deltas [lmap delta $deltas pattern $patterns seven $sevens eight $eights {
            set delta [expr {[lindex $signs $pattern] * $delta + [lindex $table $pattern]}]
            if {$feed_forward} {
                set eight [expr {$eight ^ [decide $delta $offset]}]
            }
            set delta [expr {[stage $delta $seven $straight7 $crossed7] + $delay}]
            stage $delta $eight $straight8 $crossed8
        }]
        incr block
    }
    return $deltas
}

proc additive::bits {deltas final} {
    join [lmap delta $deltas {decide $delta $final}] ""
}

# WORST SYSTEMATIC SKEW
# Least and largest delta reachable at the end of the chain over every select pattern.
# Straight is increasing in delta and crossed decreasing, so the two bounds are exact.
proc additive::skew_bounds {straight crossed} {
    set least 0.0
    set largest 0.0
    foreach straight_offset $straight crossed_offset $crossed {
        lassign [list \
            [expr {min([stage $least 0 $straight_offset $crossed_offset], [stage $largest 1 $straight_offset $crossed_offset])}] \
            [expr {max([stage $largest 0 $straight_offset $crossed_offset], [stage $least 1 $straight_offset $crossed_offset])}]] \
            least largest
    }
    list $least $largest
}

proc additive::worst_skew {straight crossed} {
    lassign [skew_bounds $straight $crossed] least largest
    expr {max(abs($least), abs($largest))}
}

# Per-position offsets at the edge each stage sees
proc additive::systematic {offsets} {
    variable stages
    set straight {}
    set crossed {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set edge [edge $stage]
        lappend straight [lindex [dict get $offsets s_$edge] $stage-1]
        lappend crossed [lindex [dict get $offsets c_$edge] $stage-1]
    }
    list $straight $crossed
}

# FIGURES
proc additive::figures {instances challenges feed_forward offsets} {
    set codes [codes $challenges]
    set count [llength $challenges]

    set uniformity {}
    set words {}
    set flips 0
    set plain {}
    set finals {}
    set constants {}
    foreach instance $instances {
        lassign $instance reference condition arbiters final matched_reference matched_condition arbiters_condition final_condition \
            launch
        if {$launch eq ""} {
            set launch {0.0 0.0}
        }
        lassign $launch launch_reference launch_condition
        set reference_deltas [deltas $reference $arbiters $matched_reference $codes $feed_forward $launch_reference]
        set reference_bits [bits $reference_deltas $final]
        set condition_bits [bits [deltas $condition $arbiters_condition $matched_condition $codes $feed_forward \
            $launch_condition] $final_condition]
        lappend finals $final
        # the last stage's mean over its two select states, which no challenge changes
        lappend constants [expr {([lindex $reference end-1] + [lindex $reference end]) / 2.0}]

        lappend uniformity [expr {100.0 * [string length [string map {0 {}} $reference_bits]] / $count}]
        set word [expr {"0b$reference_bits" + 0}]
        lappend words $word
        incr flips [stats::popcount [expr {$word ^ ("0b$condition_bits" + 0)}]]

        # Chain sigma is taken on the plain chain, with feed-forward off.
        if {$feed_forward} {
            lappend plain [deltas $reference $arbiters $matched_reference $codes 0 $launch_reference]
        } else {
            lappend plain $reference_deltas
        }
    }

    set distances {}
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        foreach other [lrange $words $i+1 end] {
            lappend distances [stats::popcount [expr {$word ^ $other}]]
        }
    }
    set distances [lmap distance $distances {expr {100.0 * $distance / $count}}]

    set sigmas {}
    for {set index 0} {$index < $count} {incr index} {
        lappend sigmas [stats::stdev [lmap deltas $plain {lindex $deltas $index}]]
    }
    set chain_sigma [stats::mean $sigmas]
    if {$chain_sigma <= 0} {
        error "chain sigma is zero, so skew_ratio is undefined"
    }

    dict create \
        uniformity_pct      [stats::farther_tail $uniformity 50] \
        uniformity_mean_pct [stats::mean $uniformity] \
        interdie_hd_pct     [stats::mean $distances] \
        interdie_hd_p5_pct  [stats::percentile $distances 5] \
        interdie_hd_p50_pct [stats::percentile $distances 50] \
        interdie_hd_p95_pct [stats::percentile $distances 95] \
        ber_pct             [expr {100.0 * $flips / ([llength $instances] * $count)}] \
        chain_sigma_ps      $chain_sigma \
        skew_ratio          [expr {[worst_skew {*}[systematic $offsets]] / $chain_sigma}] \
        final_sigma_ps      [stats::stdev $finals] \
        last_constant_sigma_ps [stats::stdev $constants]
}

# OPTIONS
proc additive::check_options {options} {
    variable defaults
    set options [dict merge $defaults $options]
    dict for {key value} $options {
        if {![dict exists $defaults $key] && $key ne "table"} {
            error "unknown option --$key"
        }
    }
    if {![dict exists $options table]} {
        error "no stage table given (--table FILE)"
    }
    dict set options instances [count [dict get $options instances] instances 2]
    dict set options challenges [count [dict get $options challenges] challenges 1]
    lfsr::check_seed [dict get $options lfsr-seed]
    switch -- [dict get $options feed-forward] {
        on {dict set options feed-forward 1}
        off {dict set options feed-forward 0}
        default {error "feed-forward '[dict get $options feed-forward]' must be on or off"}
    }
    foreach key {arbiter-sigma delay-sigma delay-drift-sigma tap-scale} {
        set value [number [dict get $options $key] $key]
        if {$value < 0} {
            error "$key: '$value' is negative"
        }
        dict set options $key $value
    }
    dict set options delay-elements [count [dict get $options delay-elements] delay-elements 0]
    if {[dict get $options arbiters] ne "" && [dict get $options arbiter-sigma] > 0} {
        error "--arbiters and --arbiter-sigma both give the intermediate arbiters a random offset"
    }
    if {[dict get $options delay] ne "" && ([dict get $options delay-sigma] > 0 || [dict get $options delay-drift-sigma] > 0)} {
        error "--delay and --delay-sigma or --delay-drift-sigma both give the matched delay a random part"
    }
    if {([dict get $options delay] eq "") != ([dict get $options delay-elements] == 0)} {
        error "--delay and --delay-elements go together, the table of the element and a count of 1 or more"
    }
    return $options
}

# Pair fits of the arbiter and delay tables that the options give, each checked against the
# stage table
proc additive::parts {options table} {
    set path [dict get $options table]
    set parts [dict create]
    foreach key {arbiters final} {
        set file [dict get $options $key]
        if {$file ne ""} {
            set part [read_arbiter_table $file]
            match_tables $table $path $part $file {kit corner seed reference condition}
            dict set parts $key [pair_fit [dict get $part rows]]
        }
    }
    set file [dict get $options delay]
    if {$file ne ""} {
        set part [read_delay_table $file]
        match_tables $table $path $part $file {kit corner reference condition}
        dict set parts delay [delay_fit $part [dict get $options delay-elements]]
    }
    set file [dict get $options launch]
    if {$file ne ""} {
        set part [read_delay_table $file]
        match_tables $table $path $part $file {kit corner reference condition}
        dict set parts launch [launch_fit $part $file]
    }
    return $parts
}

proc additive::run {options} {
    set options [check_options $options]
    seed [dict get $options seed]
    set table [read_table [dict get $options table]]
    polarity $table [dict get $options table]
    if {[dict get $options offsets] eq ""} {
        set offsets [zero_offsets]
    } else {
        set offsets [read_offsets [dict get $options offsets]]
    }

    set instances [draw [fit [dict get $table rows]] [dict get $options instances] $offsets \
        [dict get $options arbiter-sigma] [dict get $options delay-sigma] [dict get $options delay-drift-sigma] \
        [dict get $options tap-scale] [parts $options $table]]
    set challenges [lfsr::states [dict get $options lfsr-seed] [dict get $options challenges]]
    figures $instances $challenges [dict get $options feed-forward] $offsets
}

proc additive::usage {} {
    return "usage: tclsh model/additive.tcl --table FILE ?--instances N? ?--challenges M? ?--seed S?\
        ?--lfsr-seed S? ?--feed-forward on|off? ?--offsets FILE? ?--arbiter-sigma PS?\
        ?--delay-sigma PS? ?--delay-drift-sigma PS? ?--tap-scale FACTOR? ?--arbiters TABLE? ?--final TABLE?\
        ?--delay TABLE --delay-elements N? ?--launch TABLE?"
}

proc additive::parse {arguments} {
    if {[llength $arguments] % 2} {
        error "option '[lindex $arguments end]' has no value"
    }
    set options [dict create]
    foreach {option value} $arguments {
        if {![regexp {^--([a-z-]+)$} $option -> key]} {
            error "'$option' is not an option"
        }
        if {[dict exists $options $key]} {
            error "option $option given twice"
        }
        dict set options $key $value
    }
    return $options
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr [additive::usage]
        exit 2
    }
    if {[catch {additive::run [additive::parse $argv]} figures]} {
        puts stderr "model/additive.tcl: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}
