# Builds every primitive case of tests/cases into build/: one cell per case,
# its layout from meadow::TYPE and its LVS netlist from meadow::Netlist.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require meadow

drc off
file mkdir $root/build/mag $root/build/gds $root/build/spice

proc case {name parameters} {
    global cases type
    lappend cases [list $type $name $parameters]
}

set cases {}
set only [expr {[info exists env(MEADOW_PRIMITIVE)] ? $env(MEADOW_PRIMITIVE) : ""}]
foreach file [lsort [glob $root/tests/cases/*.tcl]] {
    set type [file rootname [file tail $file]]
    if {$only ne "" && $type ne $only} continue
    source $file
}
if {$cases eq ""} {
    puts stderr "no primitive cases found"
    exit 1
}

# BUILD
cd $root/build/mag
foreach item $cases {
    lassign $item type name parameters
    if {[catch {
        meadow::$type {*}$parameters name $name
        load $name -silent
        save $name
        gds write $root/build/gds/$name.gds
        set handle [open $root/build/spice/$name.spice w]
        puts $handle [meadow::Netlist $type $name $parameters]
        close $handle
    } message]} {
        puts stderr "case $name: $message"
        exit 1
    }
    puts "built $name"
}
quit -noprompt
