package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

test second-1 {passes} -body {list a b} -result {a b}
error "second.test stops before its totals"

cleanupTests
