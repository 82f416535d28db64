# ----------------------------------------------------------------------
# docs.test   reStructuredText documents parse cleanly
# ----------------------------------------------------------------------

source [file join $::bm_test_root tests common.tcl]

# Messages of docutils at warning level or above, empty when the file is clean.
proc rst_problems {path} {
    set script {
import sys, docutils.core, docutils.utils
try:
    docutils.core.publish_doctree(open(sys.argv[1]).read(), source_path=sys.argv[1],
                                  settings_overrides={"halt_level": 2, "report_level": 2})
except docutils.utils.SystemMessage as message:
    print(message)
    sys.exit(1)
}
    if {[catch {exec python3 -c $script $path 2>@1} output]} {
        return [string trim $output]
    }
    return ""
}

test docs-1.1 {every reStructuredText document parses without a warning} {
    set problems {}
    foreach path [glob -directory [file join $::bm_test_root doc] *.rst] {
        set message [rst_problems $path]
        if {$message ne ""} {
            lappend problems "[file tail $path]: $message"
        }
    }
    set problems
} {}

test docs-1.2 {a title underline shorter than its title is a warning} {
    expr {[rst_problems [file join $::bm_test_root tests cases docs_short_underline.rst]] ne ""}
} 1

test docs-1.3 {a missing document is a failure} {
    expr {[rst_problems [file join $::bm_test_root tests cases docs_missing.rst]] ne ""}
} 1
