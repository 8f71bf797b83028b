namespace eval lfsr {
    variable mask 0xFFFFFFFF
    variable taps {31 21 1 0}    ;# x^32 + x^22 + x^2 + x + 1
}

proc lfsr::check_seed {seed} {
    variable mask
    if {![string is entier -strict $seed] || $seed < 0 || $seed > $mask} {
        error "LFSR seed '$seed' is not an integer from 1 to $mask"
    }
    if {$seed == 0} {
        error "LFSR seed 0 is the lock-up state of the challenge LFSR"
    }
    return [expr {$seed + 0}]
}

# Fibonacci form. The state shifts left and the feedback enters at bit 0.
proc lfsr::step {state} {
    variable mask
    variable taps
    set feedback 0
    foreach tap $taps {
        set feedback [expr {$feedback ^ (($state >> $tap) & 1)}]
    }
    expr {(($state << 1) & $mask) | $feedback}
}

# The seed itself is the first challenge.
proc lfsr::states {seed count} {
    set state [check_seed $seed]
    if {![string is entier -strict $count] || $count < 0} {
        error "challenge count '$count' is not a non-negative integer"
    }
    set states {}
    for {set index 0} {$index < $count} {incr index} {
        lappend states $state
        set state [step $state]
    }
    return $states
}
