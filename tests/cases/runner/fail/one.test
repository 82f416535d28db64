# ----------------------------------------------------------------------
# one.test   a suite with one wrong answer, for the runner's own test
# ----------------------------------------------------------------------
package require tcltest
namespace import -force ::tcltest::*
test fail-1.1 {sum} {expr {1 + 1}} 2
test fail-1.2 {wrong product} {expr {2 * 3}} 7
