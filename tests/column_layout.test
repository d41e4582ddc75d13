# magic
# Magic leaves its own options in argv, which tcltest would read as its own.
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path $root
package require meadow
units microns
addpath [file join $root build mag]
set scratch /tmp/meadow-column-[pid]
file mkdir $scratch
source [file join $root tests extract_helpers.tcl]

# HELPERS
# Top cell labels as written in a .mag file, with their port index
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

# Subcell placements of a .mag file as {cell xx xy x yx yy y}, with the
# offsets in um
proc mag_uses {file} {
    if {![file readable $file]} {
        error "no layout file $file, run make first"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    if {"magscale 1 2" ni $lines} {
        error "$file: no magscale 1 2 line"
    }
    set uses {}
    set cell ""
    foreach line $lines {
        if {[regexp {^use (\S+) } $line -> name]} {
            if {$cell ne ""} {
                error "$file: use of $cell without a transform"
            }
            set cell $name
        } elseif {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line \
                -> xx xy x yx yy y]} {
            if {$cell eq ""} {
                error "$file: transform before any use"
            }
            lappend uses [list $cell $xx $xy [expr {$x * 0.005}] $yx $yy [expr {$y * 0.005}]]
            set cell ""
        }
    }
    if {$cell ne ""} {
        error "$file: use of $cell without a transform"
    }
    return $uses
}

# Transistors by model, and MIM units by top plate net with the VSS
# dummies left out
proc device_counts {lines} {
    set counts [dict create]
    foreach line $lines {
        if {[string index $line 0] ne "X"} continue
        if {![regexp {^X\S*\s(.*)\s(sky130_fd_pr__\S+)} $line -> nets model]} {
            error "unparsed device line: $line"
        }
        if {[string match *cap_mim* $model]} {
            set top [lindex $nets 0]
            if {$top eq "VSS"} continue
            dict incr counts [lindex [split $top ./] end]
        } else {
            dict incr counts $model
        }
    }
    return [lsort -stride 2 -index 0 $counts]
}

# OUTLINE

test column-width {the column fits its 20 um pitch} -body {
    load column -silent
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    list $x1 [expr {$x2 - $x1 <= 20.0}]
} -result {0 1}

test column-ports {every port is labelled on metal in the schematic order} -body {
    ports_in_order build/mag/column.mag
} -result {1 COL metal3 2 NBIAS metal2 3 PBIAS metal2 4 SHR metal2 5 SHS metal2 6 CSEL metal2\
    7 HOLD metal2 8 CB metal2 9 VDD metal1 10 VSS metal1 11 OUTR metal3 12 OUTS metal3}

# A flipped cell's offset is its right edge, so the offsets of a mirror
# image pair add up to the 20 um width, in nm.
test column-mirror-pairs {the two switches of each kind are mirror images about the centre line} -body {
    set result {}
    foreach cell {column_sample column_select column_select_n} {
        set found [lsearch -all -inline -index 0 [mag_uses build/mag/column.mag] $cell]
        lassign [lsort -index 1 $found] flipped plain
        lappend result $cell [lindex $flipped 1] [lindex $plain 1] \
            [expr {round(([lindex $flipped 3] + [lindex $plain 3]) * 1000)}] \
            [expr {[lindex $flipped 6] == [lindex $plain 6]}]
    }
    set result
} -result {column_sample -1 1 20000 1 column_select -1 1 20000 1 column_select_n -1 1 20000 1}

# Cell box of a built cell in um
proc cell_box {cell} {
    load $cell -silent
    select top cell
    set box [select bbox]
    select clear
    return $box
}

# Offsets in nm, so that the centre compares exactly
test column-crowbar-centre {the crowbar switch is placed once, upside down, centred on the centre line} -body {
    set found [lsearch -all -inline -index 0 [mag_uses build/mag/column.mag] column_crowbar]
    lassign [lindex $found 0] cell xx xy x yx yy y
    lassign [cell_box column_crowbar] x1 y1 x2 y2
    list [llength $found] $xx $yy [expr {round(($x + ($x1 + $x2) / 2.0) * 1000)}]
} -result {1 1 -1 10000}

# The ring's parameters give its inner box, and the wells come from the
# buffer cell at its placement.
test column-well-ring {one n-well ring on VDD keeps 2 um from the buffer wells, which are centred} -body {
    set uses [mag_uses build/mag/column.mag]
    set rings [lsearch -all -inline -index 0 $uses column_well_ring]
    lassign [lindex [lsearch -all -inline -index 0 $uses column_buffer] 0] cell xx xy bx yx yy by
    load column_well_ring -silent
    set parameters [property parameters]
    lassign [lindex $rings 0] cell xx xy rx yx yy ry
    lassign [meadow::guardring_inner $parameters] ix1 iy1 ix2 iy2
    load column_buffer -silent
    select top cell
    select area nwell
    lassign [select bbox] wx1 wy1 wx2 wy2
    select clear
    set wx1 [expr {$wx1 + $bx}]
    set wx2 [expr {$wx2 + $bx}]
    set wy1 [expr {$wy1 + $by}]
    set wy2 [expr {$wy2 + $by}]
    list [llength $rings] [dict get $parameters kind] [dict get $parameters net] \
        [expr {$wx1 - ($ix1 + $rx) >= 2.0 - 1e-9}] [expr {($ix2 + $rx) - $wx2 >= 2.0 - 1e-9}] \
        [expr {$wy1 - ($iy1 + $ry) >= 2.0 - 1e-9}] [expr {($iy2 + $ry) - $wy2 >= 2.0 - 1e-9}] \
        [expr {round(($wx1 + $wx2) * 500)}]
} -result {1 nwell VDD 1 1 1 1 10000}

# DEVICES
# Extraction runs before the DRC case, because Magic loses the 5 V nFETs
# from every extraction after drc(full) has been loaded.

set lines [extract_lines column extract_column]

# Each select pfet is drawn as two fingers.
test column-devices {seventeen nFETs, eleven pFETs and sixteen MIM units on each hold node} -body {
    device_counts $lines
} -result {HR 16 HS 16 sky130_fd_pr__nfet_g5v0d10v5 17 sky130_fd_pr__pfet_g5v0d10v5 11}

# The switch is symmetric, so its drain and source may come either way.
# HR and HS are named in the capacitor cell, so the cell path is dropped.
test column-crowbar {one crowbar switch from HR to HS gated by CB} -body {
    set found 0
    foreach line $lines {
        if {[regexp {^X\S* (\S+) CB (\S+) VSS sky130_fd_pr__nfet_g5v0d10v5} $line -> one two]
                && [lsort [lmap net [list $one $two] {lindex [split $net ./] end}]] eq {HR HS}} {
            incr found
        }
    }
    set found
} -result 1

test column-load {ten load fingers from COL to VSS gated by NBIAS} -body {
    set found 0
    foreach line $lines {
        if {[regexp {^X\S* (\S+) NBIAS (\S+) VSS sky130_fd_pr__nfet_g5v0d10v5} $line -> one two]
                && [lsort [list $one $two]] eq {COL VSS}} {
            incr found
        }
    }
    set found
} -result 10

# Channel ends of the devices of one kind and gate that reach NET, as
# {device other-end}
proc channel_ends {lines model gate net} {
    set found {}
    foreach line $lines {
        if {![regexp "^(X\\S*) (\\S+) $gate (\\S+) \\S+ $model" $line -> name one two]} continue
        if {$one eq $net} {
            lappend found [list $name $two]
        } elseif {$two eq $net} {
            lappend found [list $name $one]
        }
    }
    return $found
}

# Each output has one nfet gated by CSEL, whose other end is the net that
# the pfet fingers on that output reach, the follower output of its
# channel, and the two channels' follower outputs differ.
test column-select-gates {each output has one select nfet on CSEL beside the pfet fingers, channel by channel} -body {
    set result {}
    set followers {}
    foreach output {OUTR OUTS} {
        set nfets [channel_ends $lines sky130_fd_pr__nfet_g5v0d10v5 CSEL $output]
        set pfets {}
        foreach line $lines {
            if {[regexp {^(X\S*) (\S+) (\S+) (\S+) VDD sky130_fd_pr__pfet_g5v0d10v5} $line -> name one gate two]
                    && $gate ne "CSEL" && $output in [list $one $two]} {
                lappend pfets [expr {$one eq $output ? $two : $one}]
            }
        }
        set ends [lsort -unique [concat $pfets [lmap nfet $nfets {lindex $nfet 1}]]]
        lappend result $output [llength $nfets] [llength $pfets] [llength $ends]
        lappend followers {*}$ends
    }
    lappend result [llength [lsort -unique $followers]]
} -result {OUTR 1 2 1 OUTS 1 2 1 2}

# The hold device is symmetric, so its drain and source may come either way.
test column-line-hold {one hold device from VDD to COL gated by HOLD} -body {
    set found 0
    foreach line $lines {
        if {[regexp {^X\S* (\S+) HOLD (\S+) VSS sky130_fd_pr__nfet_g5v0d10v5} $line -> one two]
                && [lsort [list $one $two]] eq {COL VDD}} {
            incr found
        }
    }
    set found
} -result 1

# HOLD NODE SHIELDS
# Two columns side by side, flattened and extracted with every coupling.
# The nets take the crowbar switch's names: its OUT1 is HR and its S is HS.
# The shields along the cell edges keep the left column's HS from the
# right column's HR, against 3.3 fF between the two hold nodes of one
# column, which shows that the nets were found.
proc pair_couplings {} {
    load column -silent
    cellname create column_pair_caps
    load column_pair_caps -silent
    foreach x {0 20} {
        box values ${x}um 0 ${x}um 0
        getcell column child 0 0 parent ${x}um 0
    }
    flatten column_pair_caps_flat
    return [coupling_caps [extract_lines column_pair_caps_flat pair_caps 0] column_pair_caps]
}

test column-hold-shields {the HS node of one column reaches the HR node of the column beside it by under 0.1 fF} -body {
    set caps [pair_couplings]
    set across [coupling $caps column_0.column_crowbar_0.S column_1.column_crowbar_0.OUT1]
    set inside [coupling $caps column_0.column_crowbar_0.S column_0.column_crowbar_0.OUT1]
    list [expr {$across < 0.1}] [expr {$inside > 1.0}]
} -result {1 1}

# PITCH
# Last of the Magic cases: drc(full) stays loaded from here on.

test column-pair-drc {two columns side by side at the 20 um pitch are clean in full DRC} -body {
    load column -silent
    cellname create column_pair
    load column_pair -silent
    foreach x {0 20} {
        box values ${x}um 0 ${x}um 0
        getcell column child 0 0 parent ${x}um 0
    }
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    drc euclidean on
    drc style drc(full)
    box values [expr {$x1 - 2}]um [expr {$y1 - 2}]um [expr {$x2 + 2}]um [expr {$y2 + 2}]um
    drc check
    drc catchup
    list [expr {$x2 - $x1}] [drc listall count total]
} -result {40 0}

# INPUTS

test missing-layout {a missing layout file is an error, not an empty list} -body {
    mag_labels build/mag/nokit_column.mag
} -returnCodes error -match glob -result {no layout file *}

test garbled-port {a port line before any label is an error} -setup {
    set file [makeFile "magic\nport 1 nsew\nrlabel metal1 0 0 10 10 0 A\n" garbled.mag]
} -body {
    mag_labels $file
} -cleanup {
    removeFile garbled.mag
} -returnCodes error -match glob -result {*port line before any label}

test garbled-use {a subcell use without a transform is an error} -setup {
    set file [makeFile "magic\nmagscale 1 2\nuse column_sample column_sample_0\nbox 0 0 1 1\n" use.mag]
} -body {
    mag_uses $file
} -cleanup {
    removeFile use.mag
} -returnCodes error -match glob -result {*use of column_sample without a transform}

test garbled-scale {a layout file in other units is an error} -setup {
    set file [makeFile "magic\nmagscale 1 1\nuse a a_0\ntransform 1 0 0 0 1 0\n" scale.mag]
} -body {
    mag_uses $file
} -cleanup {
    removeFile scale.mag
} -returnCodes error -match glob -result {*no magscale 1 2 line}

test garbled-netlist {a device line without nets is an error} -body {
    device_counts [list "X1 sky130_fd_pr__nfet_g5v0d10v5"]
} -returnCodes error -match glob -result {unparsed device line*}

file delete -force $scratch
cleanupTests
quit -noprompt
