package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

test second-1 {passes} -body {list a b} -result {a b}
test second-2 {fails} -body {expr {1 + 1}} -result 3

cleanupTests
