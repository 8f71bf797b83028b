package require tcltest
namespace import tcltest::*
tcltest::configure {*}$argv

cleanupTests
