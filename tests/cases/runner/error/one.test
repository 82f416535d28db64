# ----------------------------------------------------------------------
# one.test   a suite whose listed test errors, for the runner's own test
# ----------------------------------------------------------------------
package require tcltest
namespace import -force ::tcltest::*
test error-1.1 {sum} {expr {1 + 1}} 2
test error-1.2 {product of a missing value} {expr {2 * $missing}} 6
