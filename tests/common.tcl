# ----------------------------------------------------------------------
# common.tcl   procedures shared by every suite
# ----------------------------------------------------------------------

package require tcltest
namespace import -force ::tcltest::*
package require benchmatch

# The message of a refused command, which must be one line.
proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted: $message"
    }
    if {[string first \n $message] >= 0} {
        return "more than one line: $message"
    }
    return $message
}
