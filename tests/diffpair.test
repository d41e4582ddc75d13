# magic
# Magic leaves its own options in argv, which tcltest would read as its own.
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require meadow
source [file join $root tests finger_helpers.tcl]

drc off
set scratch /tmp/meadow-diffpair-[pid]
file delete -force $scratch
file mkdir $scratch
cd $scratch

# HELPERS
# Devices of a cell from Magic's extraction, each a dict with model, the
# gate's lower left corner x and y in internal units, w and l in um, and
# the nets bulk, gate, one and two.
proc devices {cell} {
    set folder [file join $::scratch extract_$cell]
    file delete -force $folder
    file mkdir $folder
    load $cell -silent
    cd $folder
    extract do local
    extract all
    cd $::scratch
    set file [file join $folder $cell.ext]
    if {![file readable $file]} {
        error "extraction of $cell wrote no $cell.ext"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    set unit ""
    set result {}
    foreach line $lines {
        if {[regexp {^scale \S+ \S+ (\S+)} $line -> scale]} {
            set unit [expr {$scale / 1e8}]
        }
        if {![regexp {^device msubckt (\S+) (-?\d+) (-?\d+) \S+ \S+ l=(\d+) w=(\d+) (.*)$} $line \
                -> model x y l w rest]} continue
        if {$unit eq ""} {
            error "$file has no scale line before its devices"
        }
        set nets {}
        foreach {match net} [regexp -all -inline {"([^"]*)"} $rest] {
            lappend nets $net
        }
        if {[llength $nets] != 4} {
            error "$file: device line with [llength $nets] nets: $line"
        }
        lassign $nets bulk gate one two
        lappend result [dict create model $model x $x y $y \
            w [expr {$w * $unit}] l [expr {$l * $unit}] bulk $bulk gate $gate one $one two $two]
    }
    return $result
}

proc ports {cell} {
    set file [file join $::scratch extract_$cell $cell.ext]
    set handle [open $file]
    set found {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^port "([^"]+)" (\d+) } $line -> name index]} {
            lappend found $index $name
        }
    }
    close $handle
    return [dict values [lsort -integer -stride 2 -index 0 $found]]
}

proc dummy {device} {
    dict with device {}
    expr {$gate eq $bulk && $one eq $bulk && $two eq $bulk}
}

proc active {devices gate} {
    set result {}
    foreach device $devices {
        if {![dummy $device] && [dict get $device gate] eq $gate} {
            lappend result $device
        }
    }
    return $result
}

proc total {devices key} {
    set sum 0
    foreach device $devices {
        incr sum [dict get $device $key]
    }
    return $sum
}

# Gate nets of the active devices row by row, from the bottom, left to right
proc pattern {devices} {
    set rows [dict create]
    foreach device $devices {
        if {[dummy $device]} continue
        dict lappend rows [dict get $device y] [list [dict get $device x] [dict get $device gate]]
    }
    set result {}
    foreach y [lsort -integer [dict keys $rows]] {
        lappend result [lmap item [lsort -integer -index 0 [dict get $rows $y]] {lindex $item 1}]
    }
    return $result
}

proc kinds {devices} {
    set counts [dict create]
    foreach device $devices {
        dict incr counts [list [dict get $device model] [dict get $device w] [dict get $device l]]
    }
    return $counts
}

units internal

# EXTRACTION
# Every extraction runs before the DRC tests at the end of this file,
# because once drc(full) is loaded Magic extracts no nfet_g5v0d10v5.

meadow::diffpair device nfet_g5v0d10v5 w 2 l 1 fingers 4 rows 1 dummies 1 name dp_row
meadow::diffpair device nfet_g5v0d10v5 w 1.5 l 0.5 fingers 4 rows 2 dummies 2 source split name dp_quad
meadow::diffpair device pfet_g5v0d10v5 w 3 l 1 fingers 2 rows 2 dummies 1 name dp_cross
meadow::diffpair device pfet_g5v0d10v5 w 80 l 5 fingers 2 rows 2 dummies 0 source split well source name dp_buffer
meadow::diffpair device pfet_g5v0d10v5 w 4 l 2 fingers 2 rows 1 dummies 1 source split well source name dp_wells

test diffpair-kinds-nfet {ten nfets of the drawn size in one ABBA row with a dummy at each end} -body {
    kinds [devices dp_row]
} -result {{sky130_fd_pr__nfet_g5v0d10v5 2.0 1.0} 10}

test diffpair-kinds-pfet {two rows of AB and BA with a dummy at each row end give eight pfets} -body {
    kinds [devices dp_cross]
} -result {{sky130_fd_pr__pfet_g5v0d10v5 3.0 1.0} 8}

test diffpair-pattern-one-row {one row repeats ABBA} -body {
    pattern [devices dp_row]
} -result {{GA GB GB GA GA GB GB GA}}

test diffpair-pattern-two-rows {two rows are ABBA over BAAB} -body {
    pattern [devices dp_quad]
} -result {{GA GB GB GA} {GB GA GA GB}}

test diffpair-pattern-two-fingers {two fingers in two rows are AB over BA} -body {
    pattern [devices dp_cross]
} -result {{GA GB} {GB GA}}

foreach cell {dp_row dp_quad dp_cross dp_buffer dp_wells} {
    test diffpair-centroid-$cell "A and B gates of $cell share one centroid" -body {
        set all [devices $cell]
        set a [active $all GA]
        set b [active $all GB]
        list [llength $a] [expr {[llength $a] == [llength $b]}] \
            [expr {[total $a x] == [total $b x]}] [expr {[total $a y] == [total $b y]}]
    } -match glob -result {* 1 1 1}
}

test diffpair-fingers-per-device {each device has the requested fingers} -body {
    set all [devices dp_quad]
    list [llength [active $all GA]] [llength [active $all GB]]
} -result {4 4}

test diffpair-dummies {dummy count is the dummies at each end of every row} -body {
    set counts {}
    foreach cell {dp_row dp_quad dp_cross dp_buffer} {
        set found 0
        foreach device [devices $cell] {
            incr found [dummy $device]
        }
        lappend counts $found
    }
    set counts
} -result {2 8 4 0}

test diffpair-split-sources {split sources keep SA on A and SB on B} -body {
    set found {}
    foreach device [devices dp_quad] {
        if {[dummy $device]} continue
        dict with device {}
        lappend found [list $gate [lsort [list $one $two]]]
    }
    lsort -unique $found
} -result {{GA {DA SA}} {GB {DB SB}}}

test diffpair-shared-bulk {every nfet of a shared pair has its bulk on B} -body {
    lsort -unique [lmap device [devices dp_row] {dict get $device bulk}]
} -result B

test diffpair-source-wells {each device of the buffer pair has its well on its own source} -body {
    set found {}
    foreach device [devices dp_buffer] {
        dict with device {}
        lappend found [list $gate $bulk [expr {$bulk in [list $one $two]}]]
    }
    lsort -unique $found
} -result {{GA SA 1} {GB SB 1}}

test diffpair-well-order {the wells of one row follow ABBA} -body {
    set row {}
    foreach device [devices dp_wells] {
        if {![dummy $device]} {
            lappend row [list [dict get $device x] [dict get $device bulk]]
        }
    }
    lmap item [lsort -integer -index 0 $row] {lindex $item 1}
} -result {SA SB SB SA}

test diffpair-buffer-area {the buffer pair has W·L of 800 um2 per device} -body {
    set all [devices dp_buffer]
    lmap gate {GA GB} {
        set area 0
        foreach device [active $all $gate] {
            set area [expr {$area + [dict get $device w] * [dict get $device l]}]
        }
        format %.1f $area
    }
} -result {800.0 800.0}

test diffpair-buffer-pitch {the buffer pair is narrower than the 20 um column} -body {
    lassign [width_um dp_buffer] width height
    expr {$width <= 20.0}
} -result 1

foreach {cell expected} {
    dp_row {DA GA DB GB S B}
    dp_quad {DA GA DB GB SA SB B}
    dp_buffer {DA GA DB GB SA SB}
} {
    test diffpair-ports-$cell "ports of $cell in netlist order" -body {
        devices $cell
        set netlist [meadow::Netlist diffpair $cell [property parameters]]
        list [ports $cell] [lrange [lindex [split $netlist \n] 0] 2 end]
    } -result [list $expected $expected]
}

test diffpair-netlist-count {the netlist has one device per drawn finger} -body {
    set netlist [meadow::Netlist diffpair dp_quad {device nfet_g5v0d10v5 w 1.5 l 0.5 fingers 4 rows 2
        dummies 2 source split}]
    list [llength [devices dp_quad]] [llength [lsearch -all [split $netlist \n] X*]]
} -result {16 16}

# LIMITS

test diffpair-w-minimum {W at 0.42 um is drawn at that width} -body {
    meadow::diffpair device pfet_g5v0d10v5 w 0.42 l 0.5 name dp_minimum
    kinds [devices dp_minimum]
} -result {{sky130_fd_pr__pfet_g5v0d10v5 0.42 0.5} 6}

test diffpair-odd-half-length {an L whose half is off the grid is drawn at that length} -body {
    meadow::diffpair device nfet_g5v0d10v5 w 0.425 l 0.505 rows 2 source split name dp_odd_length
    kinds [devices dp_odd_length]
} -result {{sky130_fd_pr__nfet_g5v0d10v5 0.425 0.505} 8}

test diffpair-w-below {W one grid step below 0.42 um fails} -body {
    meadow::diffpair w 0.415 name dp_narrow
} -returnCodes error -result {meadow::diffpair: w 0.415 is below the minimum of 0.42}

test diffpair-l-minimum {L at 0.5 um passes the check} -body {
    dict get [meadow::diffpair_check [dict replace [meadow::diffpair_defaults] l 0.5]] l
} -result 0.5

test diffpair-l-below {L one grid step below 0.5 um fails} -body {
    meadow::diffpair l 0.495 name dp_short
} -returnCodes error -result {meadow::diffpair: l 0.495 is below the minimum of 0.5}

test diffpair-w-maximum {W at 100 um passes the check} -body {
    dict get [meadow::diffpair_check [dict replace [meadow::diffpair_defaults] w 100]] w
} -result 100

test diffpair-w-above {W one grid step above 100 um fails} -body {
    meadow::diffpair w 100.005 name dp_wide
} -returnCodes error -result {meadow::diffpair: w 100.005 is above the maximum of 100}

test diffpair-l-maximum {L at 100 um passes the check} -body {
    dict get [meadow::diffpair_check [dict replace [meadow::diffpair_defaults] l 100]] l
} -result 100

test diffpair-l-above {L one grid step above 100 um fails} -body {
    meadow::diffpair l 100.005 name dp_long
} -returnCodes error -result {meadow::diffpair: l 100.005 is above the maximum of 100}

test diffpair-off-grid {W off the 0.005 um grid fails} -body {
    meadow::diffpair w 0.4213 name dp_grid
} -returnCodes error -result {meadow::diffpair: w 0.4213 is not on the 0.005 um grid}

test diffpair-fingers-odd {an odd finger count cannot make ABBA} -body {
    meadow::diffpair fingers 3 name dp_odd
} -returnCodes error -result {meadow::diffpair: fingers 3 is odd, and ABBA needs an even count per device}

test diffpair-fingers-zero {zero fingers fail} -body {
    meadow::diffpair fingers 0 name dp_none
} -returnCodes error -result {meadow::diffpair: fingers 0 is below the minimum of 2}

test diffpair-rows-three {three rows fail} -body {
    meadow::diffpair rows 3 name dp_three
} -returnCodes error -result {meadow::diffpair: rows 3 is not 1 or 2}

test diffpair-rows-zero {zero rows fail} -body {
    meadow::diffpair rows 0 name dp_flat
} -returnCodes error -result {meadow::diffpair: rows 0 is below the minimum of 1}

test diffpair-dummies-negative {negative dummies fail} -body {
    meadow::diffpair dummies -1 name dp_negative
} -returnCodes error -result {meadow::diffpair: dummies -1 is negative}

# BAD INPUTS

test diffpair-nokit {an unknown device fails} -body {
    meadow::diffpair device nokit name dp_nokit
} -returnCodes error -result {meadow::diffpair: device "nokit" is not one of nfet_g5v0d10v5, pfet_g5v0d10v5}

test diffpair-not-number {a W that is no number fails} -body {
    meadow::diffpair w wide name dp_text
} -returnCodes error -result {meadow::diffpair: w "wide" is not a number}

test diffpair-missing-value {a key without a value fails} -body {
    meadow::diffpair fingers
} -returnCodes error -match glob -result {meadow::diffpair: parameters must be key value pairs*}

test diffpair-unknown-key {an unknown key fails} -body {
    meadow::diffpair width 2
} -returnCodes error -match glob -result {meadow::diffpair: unknown parameter "width"*}

test diffpair-source-choice {a source other than shared or split fails} -body {
    meadow::diffpair source both name dp_both
} -returnCodes error -result {meadow::diffpair: source "both" is not one of shared, split}

test diffpair-nfet-source-wells {source-tied wells on an nfet fail} -body {
    meadow::diffpair device nfet_g5v0d10v5 source split well source name dp_nwell
} -returnCodes error -result {meadow::diffpair: well source needs pfet_g5v0d10v5, an nfet sits in the common substrate}

test diffpair-shared-source-wells {source-tied wells with a shared source fail} -body {
    meadow::diffpair device pfet_g5v0d10v5 source shared well source name dp_tied
} -returnCodes error -result {meadow::diffpair: well source ties each well to its own source, so source must be split}

test diffpair-no-cell-left {a refused call leaves no cell behind} -body {
    catch {meadow::diffpair fingers 5 name dp_refused}
    cellname list exists dp_refused
} -result 0

test diffpair-gencell {magic::gencell places an instance of the pair} -body {
    load dp_parent -silent
    box values 0 0 0 0
    catch {magic::gencell meadow::diffpair dp_instance device pfet_g5v0d10v5 fingers 4}
    set children [cellname list children dp_parent]
    load [lindex $children 0] -silent
    list [llength $children] [property gencell] [dict get [property parameters] fingers]
} -result {1 diffpair 4}

# PROCS THAT PICK A LARGEST OR SMALLEST

set broken {{G a b g 0} {G c d g 0} {G d e g 0} {G e f g 0}}
set shared {{G a b g 0} {G b c g 0} {G c d g 0} {G d e g 0}}
set wells {{G a b g 0} {G b c h 0} {G c d h 0} {G d e h 0}}

test diffpair-breaks-union {breaks of two rows are merged and mirrored} -body {
    list [meadow::RowBreaks [list $broken $shared]] [meadow::RowBreaks [list $shared $broken]]
} -result {{1 0 1} {1 0 1}}

test diffpair-breaks-group {a new group outranks a diffusion break in either order} -body {
    list [meadow::RowBreaks [list $broken $wells]] [meadow::RowBreaks [list $wells $broken]]
} -result {{2 0 2} {2 0 2}}

test diffpair-breaks-flip {the first finger is flipped where that saves a break} -body {
    list [meadow::FingerBreaks {{G b a g 0} {G b c g 0}}] [meadow::FingerBreaks {{G b c g 0} {G b a g 0}}]
} -result {0 0}

test diffpair-breaks-needed {fingers with no common net are broken apart} -body {
    meadow::FingerBreaks {{G a b g 0} {G c d g 0}}
} -result 1

test diffpair-extent-order {the extent of boxes is the same in either order} -body {
    list [meadow::FingerExtent {{0 0 1 1} {-1 2 3 0.5}}] [meadow::FingerExtent {{-1 2 3 0.5} {0 0 1 1}}]
} -result {{-1 0 3 2} {-1 0 3 2}}

# LATCH-UP TAPS AND GATE CONTACTS
# The tap stripe limit is w 27.86 um for an nfet and 27.96 um for a pfet,
# and the kit's own LU.2 first fails near 28.7 um.

meadow::diffpair device nfet_g5v0d10v5 w 27.86 l 40 fingers 2 dummies 1 name dp_reach_under
meadow::diffpair device nfet_g5v0d10v5 w 27.865 l 40 fingers 2 dummies 1 name dp_reach_over
meadow::diffpair device nfet_g5v0d10v5 w 28.75 l 20 fingers 4 rows 2 dummies 2 source split name dp_reach_wide
meadow::diffpair device nfet_g5v0d10v5 w 0.445 l 0.685 fingers 4 dummies 1 name dp_contact_nfet
meadow::diffpair device pfet_g5v0d10v5 w 0.42 l 1.025 fingers 4 dummies 1 name dp_contact_pfet
meadow::diffpair device nfet_g5v0d10v5 w 0.42 l 0.69 fingers 4 dummies 1 name dp_contact_next

test diffpair-reach-devices {a pair with tap stripes keeps its drawn devices} -body {
    lmap cell {dp_reach_under dp_reach_over dp_reach_wide} {sizes [devices $cell]}
} -result {{6 27.860/40.000} {6 27.865/40.000} {16 28.750/20.000}}

test diffpair-reach-wider {tap stripes make the row wider only past the limit} -body {
    lassign [width_um dp_reach_under] under
    lassign [width_um dp_reach_over] over
    expr {$over > $under + 5 * 0.35}
} -result 1

test diffpair-reach-centroid {A and B keep one centroid with tap stripes in the row} -body {
    set all [devices dp_reach_wide]
    set a [active $all GA]
    set b [active $all GB]
    list [expr {[total $a x] == [total $b x]}] [expr {[total $a y] == [total $b y]}]
} -result {1 1}

test diffpair-contact-nfet {nfet gate contacts at l 0.685 um leave 0.605 um of NPC gap} -body {
    npc_gap dp_contact_nfet
} -result 0.605

test diffpair-contact-pfet {pfet gate contacts at l 1.025 um leave 0.605 um of NPC gap} -body {
    npc_gap dp_contact_pfet
} -result 0.605

test diffpair-contact-next {at l 0.69 um the NPC gap is the 0.27 um of the rule} -body {
    npc_gap dp_contact_next
} -result 0.270

test diffpair-contact-devices {narrowed gate contacts keep the drawn devices} -body {
    lmap cell {dp_contact_nfet dp_contact_pfet} {sizes [devices $cell]}
} -result {{10 0.445/0.685} {10 0.420/1.025}}

# DRC
# Last in the file: drc(full) stays loaded from here on.

test diffpair-drc-quad {the two-row nfet pair with split sources is clean in full DRC} -body {
    drc_count dp_quad
} -result 0

test diffpair-drc-odd-half-length {the pair with L 0.505 um is clean in full DRC} -body {
    drc_count dp_odd_length
} -result 0

test diffpair-drc-buffer {the buffer pair with source-tied wells is clean in full DRC} -body {
    drc_count dp_buffer
} -result 0

foreach cell {dp_reach_under dp_reach_over dp_reach_wide dp_contact_nfet dp_contact_pfet} {
    test diffpair-drc-$cell "$cell is clean in full DRC, latch-up distance included" -body {
        drc_count $cell
    } -result 0
}

cd /tmp
file delete -force $scratch
cleanupTests
quit -noprompt
