namespace eval ::meadow {
    variable library [file dirname [file normalize [info script]]]
}

# Every other Tcl file in this folder holds one primitive.
apply {{library} {
    foreach file [lsort [glob -directory $library *.tcl]] {
        if {[file tail $file] in {meadow.tcl pkgIndex.tcl}} continue
        uplevel #0 [list source $file]
    }
}} $::meadow::library

package provide meadow 0.1
