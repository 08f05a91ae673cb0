# ==============================================================================
# knee.tcl  limiter knee with every TRIM pin open
# ==============================================================================

lappend auto_path [file join [pwd] tcl]
package require poprail

namespace eval ::poprail::bench {}

::poprail::bench::main {
    set folder  [::poprail::bench::folder]
    set session [::poprail::bench::session knee "limiter knee, TRIM pins open" {} \
        [::poprail::knee::body {}]]
    set knee [::poprail::knee::run $session $folder]
    ::poprail::spice::stop $session
    ::poprail::bench::figure knee_open_v $knee
}
