namespace eval stats {}

proc stats::mean {values} {
    if {![llength $values]} {
        error "mean of an empty list"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Sample standard deviation, with n - 1 in the denominator
proc stats::stdev {values} {
    set count [llength $values]
    if {$count < 2} {
        error "standard deviation of fewer than 2 values"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# Linear interpolation between order statistics, at rank p/100 * (n - 1)
proc stats::percentile {values percent} {
    if {![llength $values]} {
        error "percentile of an empty list"
    }
    if {$percent < 0 || $percent > 100} {
        error "percentile $percent is outside 0 to 100"
    }
    set sorted [lsort -real $values]
    set rank [expr {$percent / 100.0 * ([llength $sorted] - 1)}]
    set below [expr {int(floor($rank))}]
    set above [expr {min($below + 1, [llength $sorted] - 1)}]
    set fraction [expr {$rank - $below}]
    expr {[lindex $sorted $below] + $fraction * ([lindex $sorted $above] - [lindex $sorted $below])}
}

# The 5th or 95th percentile, whichever lies farther from centre; the 5th on a tie
proc stats::farther_tail {values centre} {
    set low [percentile $values 5]
    set high [percentile $values 95]
    if {abs($high - $centre) > abs($low - $centre)} {
        return $high
    }
    return $low
}

proc stats::popcount {word} {
    string length [string map {0 {}} [format %llb $word]]
}
