# magic
# Magic leaves its own options in argv, which tcltest would read as its own.
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
units microns
addpath [file join $root build mag]
set scratch /tmp/meadow-top-[pid]
file mkdir $scratch

# HELPERS
proc read_lines {file} {
    if {![file readable $file]} {
        error "no file $file, run make first"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Ports of a .subckt line and its continuation lines
proc subckt_ports {lines cell} {
    set ports ""
    set inside 0
    foreach line $lines {
        if {[regexp "^\\.subckt $cell\\s" $line]} {
            set ports [lrange $line 2 end]
            set inside 1
        } elseif {$inside && [string index $line 0] eq "+"} {
            lappend ports {*}[lrange $line 1 end]
        } elseif {$inside} {
            return $ports
        }
    }
    if {!$inside} {
        error "no .subckt line for $cell"
    }
    return $ports
}

# Flat netlist lines of a cell from Magic's extraction
proc extracted {cell} {
    set folder [file join $::scratch extract_$cell]
    file delete -force $folder
    file mkdir $folder
    load $cell -silent
    set here [pwd]
    cd $folder
    extract do local
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
    cd $here
    return [read_lines [file join $folder $cell.spice]]
}

# Top cell labels as written in a .mag file, in internal units
proc mag_labels {file} {
    set labels {}
    foreach line [read_lines $file] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line \
                -> layer x1 y1 x2 y2 name]} {
            lappend labels [list $name $layer $x1 $y1 $x2 $y2]
        }
    }
    return $labels
}

# Runs the top cell script in a copy of the project that holds the given
# input cells, a cell with an empty text being copied from build/mag, and
# the sizes with the given replacements. Returns the exit code, whether a
# GDS was written, and the output.
proc build_with {name cells {replacements {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder cells] [file join $folder build mag] [file join $folder build sizing]
    file copy [file join $::root cells meadow_top.tcl] [file join $::root cells helpers.tcl] [file join $folder cells]
    file copy [file join $::root meadow] $folder
    set handle [open [file join $::root build sizing sizes.tcl]]
    set sizes [string map $replacements [read $handle]]
    close $handle
    set handle [open [file join $folder build sizing sizes.tcl] w]
    puts -nonewline $handle $sizes
    close $handle
    dict for {cell text} $cells {
        set file [file join $folder build mag $cell.mag]
        if {$text eq ""} {
            file copy [file join $::root build mag $cell.mag] $file
        } else {
            set handle [open $file w]
            puts -nonewline $handle $text
            close $handle
        }
    }
    set rc $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
    set here [pwd]
    cd $folder
    set code 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rc cells/meadow_top.tcl < /dev/null 2>@1} output]} {
        lassign $::errorCode kind pid code
        if {$kind ne "CHILDSTATUS"} {
            set code -1
        }
    }
    cd $here
    return [list $code [file exists [file join $folder build gds meadow_top.gds]] $output]
}

set array_cells {pixel {} pixel_array_ptap {} pixel_array_nwell {} pixel_array {}}

# PORTS

test top-ports {the extracted ports follow the schematic's port order} -body {
    set schematic [subckt_ports [read_lines build/spice/meadow_top.spice] meadow_top]
    set layout [subckt_ports [extracted meadow_top] meadow_top]
    list [llength $layout] [expr {$layout eq $schematic}]
} -result {29 1}

test top-crowbar-pin {CB follows HOLD and lies on metal 2 at the left edge, like the other switch controls} -body {
    load meadow_top -silent
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set found {}
    foreach label [mag_labels build/mag/meadow_top.mag] {
        lassign $label name layer x1 y1 x2 y2
        if {$name in {SHR SHS HOLD CB}} {
            lappend found $name $layer [expr {abs($x1 * 0.005 - $bx1) < 1e-6}]
        }
    }
    set ports [subckt_ports [read_lines build/spice/meadow_top.spice] meadow_top]
    list $found [lindex $ports [expr {[lsearch -exact $ports HOLD] + 1}]]
} -result {{SHR metal2 1 SHS metal2 1 HOLD metal2 1 CB metal2 1} CB}

test top-port-edges {every port label touches the edge of the cell} -body {
    load meadow_top -silent
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set inside {}
    foreach label [mag_labels build/mag/meadow_top.mag] {
        lassign $label name layer x1 y1 x2 y2
        set x1 [expr {$x1 * 0.005}]
        set y1 [expr {$y1 * 0.005}]
        set x2 [expr {$x2 * 0.005}]
        set y2 [expr {$y2 * 0.005}]
        if {abs($x1 - $bx1) > 1e-6 && abs($x2 - $bx2) > 1e-6 && abs($y1 - $by1) > 1e-6 \
                && abs($y2 - $by2) > 1e-6} {
            lappend inside $name
        }
    }
    set inside
} -result {}

test top-port-layers {no port is labelled on metal 5, which the shield holds} -body {
    set found {}
    foreach label [mag_labels build/mag/meadow_top.mag] {
        lassign $label name layer
        if {$layer ni {metal1 metal2 metal3 metal4}} {
            lappend found $name $layer
        }
    }
    set found
} -result {}

# INPUTS

test missing-column {a missing column cell stops the build and names the cell} -body {
    lassign [build_with missing $array_cells] code written output
    list $code $written [string match *build/mag/column.mag* $output]
} -result {1 0 1}

test garbled-column {a column cell without its OUTS port stops the build} -body {
    set text {}
    set skip 0
    foreach line [read_lines build/mag/column.mag] {
        if {$skip} {
            set skip 0
            continue
        }
        if {[string match "rlabel * OUTS" $line]} {
            set skip 1
            continue
        }
        append text $line \n
    }
    lassign [build_with garbled [dict merge $array_cells [list column $text]]] code written output
    list $code $written [string match {*column cell build/mag/column.mag has the ports*} $output]
} -result {1 0 1}

test old-column {a column cell without the CB port stops the build} -body {
    set text {}
    set skip 0
    foreach line [read_lines build/mag/column.mag] {
        if {$skip} {
            set skip 0
            continue
        }
        if {[string match "rlabel * CB" $line]} {
            set skip 1
            continue
        }
        append text $line \n
    }
    lassign [build_with old [dict merge $array_cells [list column $text]]] code written output
    list $code $written \
        [string match {*column.mag has the ports*expected "COL NBIAS PBIAS SHR SHS CSEL HOLD CB VDD VSS OUTR OUTS"*} $output]
} -result {1 0 1}

# Forty filter elements make the bias block about 70 um taller.
test tall-bias-block {a bias block that reaches the lower PBIAS bridge stops the build} -body {
    set cells $array_cells
    foreach file [glob build/mag/column*.mag] {
        dict set cells [file rootname [file tail $file]] {}
    }
    lassign [build_with tall $cells {{l 20 count 24} {l 20 count 40}}] code written output
    list $code $written [regexp {bias block reaches down to -[0-9.]+ um, over the lower PBIAS bridge} $output]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
quit -noprompt
