package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set guard [file join $root check met_guard.tcl]
source $guard
set cases [file join $root tests cases met_guard]

# Exit code and output of the guard, run as make would
proc run_guard {args} {
    set code [catch {exec [info nameofexecutable] $::guard {*}$args 2>@1} output options]
    if {$code} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        set code $status
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc guard {pending met} {
    lassign [run_guard [file join $::cases $pending] [file join $::cases $met]] code output
    return [list $code [string map [list $::cases/ {}] $output]]
}

# MET ROWS BACK ON THE PENDING LIST
test met_guard-1.1 {rows that cover no met row pass} -body {
    guard pending_clean met_ab
} -result {0 {met guard: 3 pending rows, 2 met rows, none met again}}

test met_guard-1.2 {a met row added back fails, naming both rows} -body {
    guard pending_met_again met_ab
} -result {1 {pending_met_again:5: topsal_sky130:spec:arbiter_resolve is met (met_ab:2: topsal_sky130:spec:arbiter_resolve)
met guard: FAIL}}

test met_guard-1.3 {a met row added back as a tool row fails} -body {
    guard pending_tool_row met_ab
} -match glob -result {1 {pending_tool_row:5: topsal_sky130:spec:arbiter_resolve is met *}}

test met_guard-1.4 {a glob in the name that covers a met row fails} -body {
    guard pending_glob_name met_ab
} -match glob -result {1 {pending_glob_name:5: topsal_\*:spec:arbiter_resolve is met (met_ab:2: *}}

test met_guard-1.5 {a glob in the item that covers a met row fails} -body {
    guard pending_glob_item met_ab
} -match glob -result {1 {pending_glob_item:5: topsal_sky130:spec:arbiter_\* is met (met_ab:2: *}}

test met_guard-1.6 {a pending check without an item covers its met items} -body {
    guard pending_whole_check met_ab
} -result {1 {pending_whole_check:5: topsal_sky130:spec is met (met_ab:2: topsal_sky130:spec:arbiter_resolve)
pending_whole_check:5: topsal_sky130:spec is met (met_ab:3: topsal_sky130:spec:energy)
met guard: FAIL}}

test met_guard-1.7 {a pending item of a check met whole fails} -body {
    guard pending_item_of_met_check met_whole_check
} -match glob -result {1 {pending_item_of_met_check:5: topsal_sky130:lvs:topsal_stage is met (met_whole_check:2: topsal_sky130:lvs)*}}

test met_guard-1.8 {keys that only begin like a met key pass} -body {
    guard pending_prefix met_ab
} -result {0 {met guard: 3 pending rows, 2 met rows, none met again}}

# TWO ROWS IN BOTH ORDERS
test met_guard-2.1 {pending A, B against met B, A finds both} -body {
    guard pending_ab met_ba
} -result {1 {pending_ab:1: topsal_sky130:spec:arbiter_resolve is met (met_ba:3: topsal_sky130:spec:arbiter_resolve)
pending_ab:2: topsal_sky130:spec:energy is met (met_ba:2: topsal_sky130:spec:energy)
met guard: FAIL}}

test met_guard-2.2 {pending B, A against met A, B finds both} -body {
    guard pending_ba met_ab
} -result {1 {pending_ba:1: topsal_sky130:spec:energy is met (met_ab:3: topsal_sky130:spec:energy)
pending_ba:2: topsal_sky130:spec:arbiter_resolve is met (met_ab:2: topsal_sky130:spec:arbiter_resolve)
met guard: FAIL}}

# EMPTY AND MISSING LISTS
test met_guard-3.1 {an empty pending list passes} -body {
    guard pending_empty met_ab
} -result {0 {met guard: 0 pending rows, 2 met rows, none met again}}

test met_guard-3.2 {an empty met list fails} -body {
    guard pending_clean met_empty
} -match glob -result {1 {met_empty has no rows.*}}

test met_guard-3.3 {a missing pending list fails} -body {
    guard nofile met_ab
} -result {1 {nofile: no such file
met guard: FAIL}}

test met_guard-3.4 {a missing met list fails} -body {
    guard pending_clean nofile
} -result {1 {nofile: no such file
met guard: FAIL}}

test met_guard-3.5 {a folder in place of a list fails} -body {
    guard pending_clean ..
} -match glob -result {1 {*: not a readable file*}}

test met_guard-3.6 {a missing argument fails} -body {
    run_guard signoff/pending
} -result {2 {usage: tclsh check/met_guard.tcl PENDING MET}}

# GARBLED LINES AND DUPLICATES
test met_guard-4.1 {a row without a reason fails} -body {
    guard pending_no_reason met_ab
} -match glob -result {1 {pending_no_reason:5: not a key and a reason: topsal_sky130:spec:interdie_hd*}}

test met_guard-4.2 {a key with a bracket fails} -body {
    guard pending_bad_character met_ab
} -match glob -result {1 {pending_bad_character:5: key 'topsal_sky130:spec:skew\[0\]' has characters other than*}}

test met_guard-4.3 {a key without a check fails} -body {
    guard pending_no_check met_ab
} -match glob -result {1 {pending_no_check:5: key 'topsal_sky130' is not NAME:CHECK or NAME:CHECK:ITEM*}}

test met_guard-4.4 {a glob in the check fails} -body {
    guard pending_glob_check met_ab
} -match glob -result {1 {pending_glob_check:5: key 'topsal_sky130:\*:arbiter_resolve' has \* in its check*}}

test met_guard-4.5 {a duplicate pending key fails} -body {
    guard pending_duplicate met_ab
} -match glob -result {1 {pending_duplicate:5: key 'topsal_sky130:spec:uniformity' is also on line 2*}}

test met_guard-4.6 {a duplicate met key fails} -body {
    guard pending_clean met_duplicate
} -match glob -result {1 {met_duplicate:2: key 'topsal_sky130:spec:arbiter_resolve' is also on line 1*}}

# COVERING, KEY BY KEY
test met_guard-5.1 {fields keep the colons of an item} -body {
    met_guard::fields a:b:c:d
} -result {a b c:d}

test met_guard-5.2 {covering follows signoff's rules} -body {
    lmap {pending met} {
        a:spec:x    a:spec:x
        a:spec      a:spec:x
        a:spec:x    a:spec
        *:spec:x    a:spec:x
        a:spec:x*   a:spec:xy
        a:spec:x    a:spec:xy
        a:spec:xy   a:spec:x
        a:lvs:x     a:spec:x
        b:spec:x    a:spec:x
        a:spec:x/*  a:spec:x
    } {met_guard::covers $pending $met}
} -result {1 1 1 1 1 0 0 0 0 0}

# THE PROJECT'S OWN LISTS
test met_guard-6.1 {signoff/pending names no row of signoff/met} -body {
    run_guard [file join $root signoff pending] [file join $root signoff met]
} -match glob -result {0 {met guard: * pending rows, * met rows, none met again}}

cleanupTests
