# ----------------------------------------------------------------------
# one.test   a suite with a test left out by a constraint
# ----------------------------------------------------------------------
package require tcltest
namespace import -force ::tcltest::*
test skip-1.1 {sum} {expr {1 + 1}} 2
test skip-1.2 {never run} {nonexistentConstraint} {expr {1}} 1
