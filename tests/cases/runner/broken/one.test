# ----------------------------------------------------------------------
# one.test   a suite that stops half way, for the runner's own test
# ----------------------------------------------------------------------
package require tcltest
namespace import -force ::tcltest::*
test broken-1.1 {sum} {expr {1 + 1}} 2
error "suite stops here"
