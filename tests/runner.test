package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]

# Exit code and last line of the runner on one folder of the cases
proc runner {folder args} {
    set command [list [info nameofexecutable] [file join $::root tests all.tcl] -testdir [file join $::cases $folder] {*}$args]
    set code [catch {exec {*}$command 2>@1} output options]
    if {$code} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        set code $status
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code [lindex [split $output \n] end]]
}

test runner-1.1 {passing files are summed} -body {
    runner pass
} -result {0 {3 passed, 0 failed, 0 listed misses}}

test runner-1.2 {one failing test fails the run} -body {
    runner fail
} -result {1 {3 passed, 1 failed, 0 listed misses}}

test runner-1.3 {a file that stops before its totals counts as a failure} -body {
    runner crash
} -result {1 {2 passed, 1 failed, 0 listed misses}}

test runner-1.4 {a folder without test files fails} -body {
    runner empty
} -result {1 {0 passed, 0 failed, 0 listed misses}}

test runner-1.5 {a file that defines no test counts as a failure} -body {
    runner none
} -result {1 {2 passed, 1 failed, 0 listed misses}}

test runner-1.6 {a test skipped by a constraint fails the run} -body {
    runner skip
} -result {1 {2 passed, 0 failed, 0 listed misses, 1 skipped}}

test runner-1.7 {tests skipped by -match pass} -body {
    runner pass -match first-1
} -result {0 {1 passed, 0 failed, 0 listed misses, 2 skipped}}

test runner-1.8 {-file picks the files} -body {
    runner fail -file first.test
} -result {0 {2 passed, 0 failed, 0 listed misses}}

test runner-1.9 {a -file pattern that picks nothing fails} -body {
    runner pass -file nofile.test
} -result {1 {0 passed, 0 failed, 0 listed misses}}

test runner-2.1 {a failing case named in the misses file is a listed miss} -body {
    runner missed
} -result {0 {3 passed, 0 failed, 1 listed miss}}

test runner-2.2 {a failing case not named in the misses file still fails} -body {
    runner other_miss
} -result {1 {3 passed, 1 failed, 0 listed misses}}

test runner-2.3 {a miss without its reason fails the run} -body {
    runner garbled_misses
} -result {1 {0 passed, 1 failed, 0 listed misses}}

cleanupTests
