# ----------------------------------------------------------------------
# one.test   a suite that passes, for the runner's own test
# ----------------------------------------------------------------------
package require tcltest
namespace import -force ::tcltest::*
test pass-1.1 {sum} {expr {1 + 1}} 2
test pass-1.2 {product} {expr {2 * 3}} 6
