# magic
# Magic leaves its own options in argv, which tcltest would read as its own.
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
units microns
addpath [file join $root build mag]
set scratch /tmp/meadow-pixel-[pid]
file mkdir $scratch
source [file join $root tests extract_helpers.tcl]

# Labels and ports as written in a .mag file, in file order
proc mag_labels {file} {
    if {![file readable $file]} {
        error "no layout file $file, run make first"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set labels {}
    foreach line $lines {
        if {[regexp {^rlabel (\S+) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)$} $line -> layer name]} {
            lappend labels [list $name $layer 0]
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            if {$labels eq ""} {
                error "$file: port line before any label"
            }
            lset labels end 2 $index
        }
    }
    return $labels
}

proc ports_in_order {file} {
    set ports {}
    foreach label [lsort -integer -index 2 [mag_labels $file]] {
        lassign $label name layer index
        if {$index > 0} {
            lappend ports $index $name $layer
        }
    }
    return $ports
}

# Device count by model, from a flat Magic extraction of one cell
proc device_counts {cell} {
    set counts [dict create]
    foreach line [extract_lines $cell extract_$cell] {
        if {[regexp {^X\S*\s.*\s(sky130_fd_pr__\S+)} $line -> model]} {
            dict incr counts $model
        }
    }
    return [lsort -stride 2 -index 0 $counts]
}

proc drc_count {cell x1 y1 x2 y2} {
    load $cell -silent
    drc style drc(full)
    drc on
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    drc check
    drc catchup
    return [drc listall count total]
}

# PIXEL

test pixel-outline {the pixel is 10 x 10 um with its origin at the lower left} -body {
    load pixel -silent
    select top cell
    set bbox [select bbox]
    select clear
    set bbox
} -result {0 0 10 10}

test pixel-ports {ports in schematic order, each on metal} -body {
    ports_in_order build/mag/pixel.mag
} -result {1 VDDPIX metal3 2 VSS metal1 3 COL metal3 4 SEL metal2 5 RST metal2 6 TX metal2}

test pixel-inner-labels {FD and PD carry plain labels} -body {
    set found {}
    foreach label [mag_labels build/mag/pixel.mag] {
        lassign $label name layer index
        if {$name in {FD PD}} {
            lappend found $name $index
        }
    }
    lsort -stride 2 -index 0 $found
} -result {FD 0 PD 0}

test pixel-devices {four 5 V nFETs and one photodiode} -body {
    device_counts pixel
} -result {sky130_fd_pr__diode_pw2nd_05v5 1 sky130_fd_pr__nfet_g5v0d10v5 4}

test pixel-upper-metals {metal 4 and metal 5 are left free} -body {
    load pixel -silent
    box values 0 0 10um 10um
    select area metal4,metal5
    set found [lindex [what -list] 0]
    select clear
    set found
} -result {}

# ARRAY

test array-instances {sixteen pixels at a 10 um pitch} -body {
    load pixel_array -silent
    select clear
    select top cell
    set uses [instance list children]
    select clear
    set places {}
    foreach use $uses {
        select cell $use
        if {[instance list celldef $use] eq "pixel"} {
            lappend places [select bbox]
        }
        select clear
    }
    lsort -dictionary $places
} -result [lsort -dictionary [apply {{} {
    set places {}
    foreach y {0 10 20 30} {
        foreach x {0 10 20 30} {
            lappend places [list $x $y [expr {$x + 10}] [expr {$y + 10}]]
        }
    }
    return $places
}}]]

test array-ports {ports in schematic order} -body {
    set names {}
    foreach {index name layer} [ports_in_order build/mag/pixel_array.mag] {
        lappend names $name
    }
    set names
} -result [list VDD VDDPIX VSS SEL\[0\] SEL\[1\] SEL\[2\] SEL\[3\] RST\[0\] RST\[1\] \
    RST\[2\] RST\[3\] TX\[0\] TX\[1\] TX\[2\] TX\[3\] COL\[0\] COL\[1\] COL\[2\] COL\[3\]]

test array-devices {64 nFETs and 16 photodiodes} -body {
    device_counts pixel_array
} -result {sky130_fd_pr__diode_pw2nd_05v5 16 sky130_fd_pr__nfet_g5v0d10v5 64}

# EDGE COUPLINGS
# The dark output follows each photodiode's and FD's capacitance and the
# charge that a moving line couples into them, so the four columns need
# the same surroundings. Couplings in fF between two nets of a Magic
# extraction of the flattened array, as sign-off extracts it, each pair
# once in sorted order. Extracted with its pixels as subcells, the array
# loses the coupling of the last column's photodiodes to COL[2].
proc couplings {cell} {
    load $cell -silent
    flatten ${cell}_flat
    return [coupling_caps [extract_lines ${cell}_flat couple_$cell 0] $cell]
}

set array_caps [couplings pixel_array]

# The first column's photodiodes see the array's edge line on COL[0].
test array-left-line {every photodiode couples to the column line on its left by the same 0.07 fF, the first column to COL[0]} -body {
    set found {}
    for {set row 0} {$row < 4} {incr row} {
        set values {}
        foreach column {0 1 2 3} left {0 0 1 2} {
            lappend values [coupling $array_caps pixel_r${row}c$column.PD COL\[$left\]]
        }
        set least [tcl::mathfunc::min {*}$values]
        set most [tcl::mathfunc::max {*}$values]
        lappend found [expr {$least > 0.05 && $most < 0.1 && ($most - $least) < 0.02 * $most}]
    }
    set found
} -result {1 1 1 1}

# The rings stand 3 um further out at the sides, so the first column's
# photodiode and the last column's FD see little more ground than the
# inner columns.
test array-edge-ground {in every row the photodiodes' and the FDs' ground couplings lie within 0.05 fF of each other} -body {
    set found {}
    for {set row 0} {$row < 4} {incr row} {
        foreach node {PD FD} {
            set values [lmap column {0 1 2 3} {coupling $array_caps pixel_r${row}c$column.$node VSS}]
            lappend found [expr {[tcl::mathfunc::min {*}$values] > 0.2 && \
                [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values] < 0.05}]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1}

# DRC
# Extraction runs before these cases because Magic loses the 5 V nFETs
# from every later extraction once drc(full) has been loaded.

test pixel-drc {full DRC of the lone pixel} -body {
    drc_count pixel 0 0 10 10
} -result 0

test pixel-abutment {a 2 x 2 tile of the pixel at 10 um passes full DRC} -body {
    load pixel -silent
    cellname create pixel_tile_check
    load pixel_tile_check -silent
    set placed {}
    foreach {x y} {0 0 10 0 0 10 10 10} {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell pixel
        lappend placed [box values]
    }
    list $placed [drc_count pixel_tile_check -1 -1 21 21]
} -result {{{0 0 10 10} {10 0 20 10} {0 10 10 20} {10 10 20 20}} 0}

# INPUTS

test missing-layout {a missing layout file is an error, not an empty list} -body {
    mag_labels build/mag/nokit_pixel.mag
} -returnCodes error -match glob -result {no layout file *}

test garbled-port {a port line before any label is an error} -setup {
    set file [makeFile "magic\nport 1 nsew\nrlabel metal1 0 0 10 10 0 A\n" garbled.mag]
} -body {
    mag_labels $file
} -cleanup {
    removeFile garbled.mag
} -returnCodes error -match glob -result {*port line before any label}

file delete -force $scratch
cleanupTests
quit -noprompt
