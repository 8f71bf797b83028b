package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

testConstraint nokit 0
test second-1 {skipped} -constraints nokit -body {list a b} -result {a b}

cleanupTests
