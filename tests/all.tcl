set folder [file dirname [file normalize [info script]]]
set pattern *.test
set options {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -testdir {set folder [file normalize [lindex $argv [incr index]]]}
        -file    {set pattern [lindex $argv [incr index]]}
        default  {lappend options $word}
    }
}

set files [lsort [glob -nocomplain -directory $folder -- $pattern]]
if {![llength $files]} {
    puts "no test files $pattern in $folder"
    puts "0 passed, 0 failed, 0 listed misses"
    exit 1
}

# LISTED MISSES
# A case that fails and stays in is named in the folder's misses file with its reason.
# It is printed as a miss and does not fail the run.
set misses {}
set misses_file [file join $folder misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} continue
        if {![regexp {^(\S+)\s+(\S+\s+\S+\s+\S+.*)$} $line -> name reason]} {
            puts "$misses_file:$number: a miss needs its test name and a reason of three words or more"
            puts "0 passed, 1 failed, 0 listed misses"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}
set missed {}

# RUN EACH FILE IN ITS OWN PROCESS
# A file that crashes or prints no totals counts as one failure, so it can never pass unseen.
set passed 0
set failed 0
set skipped 0
foreach file $files {
    set name [file tail $file]
    set channel [open |[list [info nameofexecutable] $file {*}$options 2>@1]]
    set totals {}
    set failures {}
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failures $test
        }
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $line -> total pass skip fail]} {
            lappend totals [list $total $pass $skip $fail]
        }
    }
    set status [catch {close $channel} message]

    if {[llength $totals] != 1} {
        puts "$name: [llength $totals] lines of totals, expected exactly one"
        incr failed
        continue
    }
    lassign [lindex $totals 0] total pass skip fail
    if {$total == 0 || $pass + $skip + $fail != $total} {
        puts "$name: no test ran, or its totals do not add up"
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    foreach test $failures {
        if {[dict exists $misses $test]} {
            lappend missed $test
            incr fail -1
        }
    }
    incr failed $fail
    if {$status && !$fail} {
        puts "$name: exited with an error after its totals: $message"
        incr failed
    }
}

# SUMMARY
foreach test $missed {
    puts "listed miss: $test ([dict get $misses $test])"
}
foreach test [dict keys $misses] {
    if {$test ni $missed} {
        puts "listed miss $test did not fail in this run"
    }
}
# Skips pass only when a -match or -skip option asked for them.
set filtered [expr {[lsearch -regexp $options {^-(match|skip)$}] >= 0}]
set summary "$passed passed, $failed failed, [llength $missed] listed [expr {[llength $missed] == 1 ? "miss" : "misses"}]"
if {$skipped} {
    append summary ", $skipped skipped"
    if {!$filtered} {
        puts "skipped tests fail the run unless -match or -skip chose them"
    }
}
if {$passed + $failed == 0} {
    puts "no test ran"
}
puts $summary
exit [expr {$failed > 0 || $passed + $failed == 0 || ($skipped && !$filtered)}]
