# Runs every tests/*.test file in its own process and sums the counts.
# Files whose first line is "# magic" run inside Magic with the kit's rc file.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set misses {}
if {[file exists $here/misses]} {
    set handle [open $here/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

set magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set passed 0
set failed 0
set listed 0
set broken {}

foreach file [lsort [glob -nocomplain $here/*.test]] {
    set handle [open $file]
    set first [gets $handle]
    close $handle
    if {[string trim $first] eq "# magic"} {
        # Magic runs a command-line file as a script only when its name ends in .tcl.
        set handle [file tempfile wrapper meadow-test.tcl]
        close $handle
        set out [open $wrapper w]
        puts $out [list source $file]
        close $out
        set command [list magic -dnull -noconsole -rcfile $magicrc $wrapper]
    } else {
        set command [list [info nameofexecutable] $file]
    }
    set status [catch {exec {*}$command < /dev/null 2>@1} output]
    if {[info exists wrapper]} {
        file delete $wrapper
        unset wrapper
    }
    puts $output

    # COUNTS
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
        lappend broken [file tail $file]
        continue
    }
    incr passed $pass
    set names {}
    foreach {match name} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        lappend names $name
    }
    foreach name $names {
        if {$name in $misses} {
            incr listed
            puts "listed miss: $name"
        } else {
            incr failed
            lappend broken $name
        }
    }
    if {[llength $names] != $fail} {
        puts "[file tail $file]: $fail failures counted, [llength $names] named"
        incr failed [expr {max(0, $fail - [llength $names])}]
    }
}

if {$broken ne ""} {
    puts "failed: $broken"
}
puts "listed misses that failed as listed: $listed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
