# ==============================================================================
# pkgIndex.tcl  package index of the pop-rail bench library
# ==============================================================================

package ifneeded poprail 1.0 [list apply {{dir} {
    foreach file {wave.tcl spice.tcl tester.tcl trim.tcl bench.tcl netlist.tcl rating.tcl loop.tcl model.tcl knee.tcl} {
        source [file join $dir $file]
    }
    package provide poprail 1.0
}} $dir]
