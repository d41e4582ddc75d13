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
set scratch /tmp/meadow-mirror-[pid]
file delete -force $scratch
file mkdir $scratch
cd $scratch

# HELPERS
# Devices of a cell from Magic's extraction, each a dict with model, the
# gate's lower left corner x in internal units, w and l in um, and the nets
# bulk, gate, one and two.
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
        lappend result [dict create model $model x $x \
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

# Drain of an active device, the terminal that is not S
proc drain {device} {
    dict with device {}
    if {$one eq "S"} {
        return $two
    }
    return $one
}

# Branch of every finger from left to right, dummies as D
proc order {devices} {
    set fingers {}
    foreach device $devices {
        lappend fingers [list [dict get $device x] [expr {[dummy $device] ? "D" : [drain $device]}]]
    }
    lmap item [lsort -integer -index 0 $fingers] {lindex $item 1}
}

proc counts {devices} {
    set result [dict create]
    foreach device $devices {
        if {![dummy $device]} {
            dict incr result [drain $device]
        }
    }
    return $result
}

# Twice each branch's offset from the row centre, times its finger count,
# in internal units, so that a centred branch gives exactly 0
proc offsets {devices} {
    set xs [lmap device $devices {dict get $device x}]
    set span [expr {[tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]}]
    set sums [dict create]
    set numbers [dict create]
    foreach device $devices {
        if {[dummy $device]} continue
        dict incr sums [drain $device] [dict get $device x]
        dict incr numbers [drain $device]
    }
    set result [dict create]
    dict for {branch sum} $sums {
        dict set result $branch [expr {2 * $sum - [dict get $numbers $branch] * $span}]
    }
    return $result
}

# Offset of each branch from the centre in finger places, dummies counted
proc places {devices} {
    set sequence [order $devices]
    set centre [expr {([llength $sequence] - 1) / 2.0}]
    set result [dict create]
    dict for {branch count} [counts $devices] {
        set sum 0
        foreach index [lsearch -all -exact $sequence $branch] {
            set sum [expr {$sum + $index - $centre}]
        }
        dict set result $branch [expr {$sum / $count}]
    }
    return $result
}

proc kinds {devices} {
    set result [dict create]
    foreach device $devices {
        dict incr result [list [dict get $device model] [dict get $device w] [dict get $device l]]
    }
    return $result
}

units internal

# EXTRACTION
# Every extraction runs before the DRC tests at the end of this file,
# because once drc(full) is loaded Magic extracts no nfet_g5v0d10v5.

meadow::mirror device nfet_g5v0d10v5 w 0.42 l 8 ratio {1 8} dummies 1 name mr_load
meadow::mirror device nfet_g5v0d10v5 w 1 l 1 ratio {8 1} dummies 2 name mr_inverse
meadow::mirror device pfet_g5v0d10v5 w 4 l 2 ratio {1 1 1} dummies 1 name mr_bus
meadow::mirror device nfet_g5v0d10v5 w 1 l 1 ratio {2 1 4} dummies 2 name mr_odd
meadow::mirror device pfet_g5v0d10v5 w 0.42 l 0.5 ratio {2 4} dummies 0 name mr_even
meadow::mirror device pfet_g5v0d10v5 w 0.42 l 0.5 ratio {4 2} dummies 3 name mr_swapped
meadow::mirror device nfet_g5v0d10v5 w 3 l 1 ratio {1 2 3} dummies 1 name mr_three
meadow::mirror device nfet_g5v0d10v5 w 0.6 l 0.8 ratio {2 4 6} dummies 1 name mr_mixed
meadow::mirror device nfet_g5v0d10v5 w 0.42 l 8 ratio {1 8} dummies 0 rows 4 reference external name mr_column
meadow::mirror device nfet_g5v0d10v5 w 1 l 1 ratio {1 8} dummies 1 rows 3 name mr_folded
meadow::mirror device nfet_g5v0d10v5 w 1 l 1 ratio {2 1 4} dummies 1 rows 7 name mr_tall
meadow::mirror device pfet_g5v0d10v5 w 4 l 0.5 ratio {1 1} dummies 0 reference external name mr_single

test mirror-kinds-load {the line load has nine long nfets and two dummies} -body {
    kinds [devices mr_load]
} -result {{sky130_fd_pr__nfet_g5v0d10v5 0.42 8.0} 11}

test mirror-kinds-bus {the bus load has three pfets and two dummies} -body {
    kinds [devices mr_bus]
} -result {{sky130_fd_pr__pfet_g5v0d10v5 4.0 2.0} 5}

foreach {cell expected} {
    mr_load {REF 1 OUT1 8}
    mr_inverse {REF 8 OUT1 1}
    mr_bus {REF 1 OUT1 1 OUT2 1}
    mr_odd {REF 2 OUT1 1 OUT2 4}
    mr_even {REF 2 OUT1 4}
    mr_swapped {REF 4 OUT1 2}
    mr_three {REF 1 OUT1 2 OUT2 3}
    mr_mixed {REF 2 OUT1 4 OUT2 6}
} {
    test mirror-ratio-$cell "finger count of each branch of $cell is its ratio entry" -body {
        lsort -stride 2 [counts [devices $cell]]
    } -result [lsort -stride 2 $expected]
}

# ROWS AND EXTERNAL REFERENCE

test mirror-kinds-column {the column load has eight long nfets and nothing else} -body {
    kinds [devices mr_column]
} -result {{sky130_fd_pr__nfet_g5v0d10v5 0.42 8.0} 8}

test mirror-column-external {with an external reference every finger is an output gated by REF} -body {
    set found {}
    foreach device [devices mr_column] {
        dict with device {}
        lappend found [list $gate [drain $device] [expr {"S" in [list $one $two]}] $bulk]
    }
    lsort -unique $found
} -result {{REF OUT1 1 B}}

test mirror-column-width {the column load fits the 20 um column pitch} -body {
    load mr_column -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    expr {($x2 - $x1) * 0.005 <= 20.0}
} -result 1

test mirror-column-rows {the column load has four rows of fingers} -body {
    lsort -unique -integer [lmap device [devices mr_column] {
        llength [lsearch -all [lmap other [devices mr_column] {dict get $other x}] [dict get $device x]]
    }]
} -result 4

test mirror-folded-counts {1:8 in three rows keeps its finger counts} -body {
    lsort -stride 2 [counts [devices mr_folded]]
} -result {OUT1 8 REF 1}

foreach cell {mr_folded mr_column} {
    test mirror-centroid-$cell "every branch of $cell is centred across its rows" -body {
        lsort -unique [dict values [offsets [devices $cell]]]
    } -result 0
}

test mirror-tall-counts {2:1:4 in seven rows of one finger keeps its counts and dummies} -body {
    set devices [devices mr_tall]
    list [lsort -stride 2 [counts $devices]] [llength $devices]
} -result {{OUT1 1 OUT2 4 REF 2} 21}

test mirror-single {one output with an external reference is a single device} -body {
    set devices [devices mr_single]
    list [kinds $devices] [dict get [lindex $devices 0] gate] [drain [lindex $devices 0]]
} -result {{{sky130_fd_pr__pfet_g5v0d10v5 4.0 0.5} 1} REF OUT1}

foreach {cell expected} {
    mr_column {REF OUT1 S B}
    mr_single {REF OUT1 S B}
} {
    test mirror-ports-$cell "ports of $cell in netlist order" -body {
        devices $cell
        set netlist [meadow::Netlist mirror $cell [property parameters]]
        list [ports $cell] [lrange [lindex [split $netlist \n] 0] 2 end]
    } -result [list $expected $expected]
}

test mirror-netlist-column {the column load netlist has the eight drawn fingers and no reference} -body {
    set netlist [meadow::Netlist mirror mr_column {w 0.42 l 8 ratio {1 8} dummies 0 rows 4 reference external}]
    set lines [lsearch -all -inline [split $netlist \n] X*]
    list [llength [devices mr_column]] [llength $lines] [llength [lsearch -all $lines XREF*]]
} -result {8 8 0}

test mirror-rows-order {rows cut the palindrome in order, the top row the reverse of the bottom} -body {
    lmap row [meadow::MirrorRows [meadow::Settle mirror {ratio {1 8} rows 3 dummies 0}]] {
        lmap finger $row {lindex $finger 2}
    }
} -result {{OUT1 OUT1 OUT1} {OUT1 REF OUT1} {OUT1 OUT1 OUT1}}

test mirror-order-load {the reference of 1:8 sits between four outputs on each side} -body {
    order [devices mr_load]
} -result {D OUT1 OUT1 OUT1 OUT1 REF OUT1 OUT1 OUT1 OUT1 D}

test mirror-order-odd {2:1:4 interleaves the reference among the outputs} -body {
    order [devices mr_odd]
} -result {D D OUT2 REF OUT2 OUT1 OUT2 REF OUT2 D D}

foreach cell {mr_load mr_inverse mr_odd mr_even mr_swapped mr_mixed} {
    test mirror-centroid-$cell "every branch of $cell is centred on the row" -body {
        lsort -unique [dict values [offsets [devices $cell]]]
    } -result 0
}

test mirror-centroid-three-odd {with three odd branches the reference is centred and the outputs are mirror images} -body {
    set offset [offsets [devices mr_bus]]
    list [dict get $offset REF] [expr {[dict get $offset OUT1] + [dict get $offset OUT2]}] \
        [expr {[dict get $offset OUT1] != 0}]
} -result {0 0 1}

test mirror-centroid-two-odd {with two odd branches each lies within one place of the centre} -body {
    set result {}
    dict for {branch place} [places [devices mr_three]] {
        lappend result $branch [expr {abs($place) <= 1.0}]
    }
    lsort -stride 2 $result
} -result {OUT1 1 OUT2 1 REF 1}

test mirror-diode {every finger is gated by REF with its source on S} -body {
    set found {}
    foreach device [devices mr_odd] {
        if {[dummy $device]} continue
        dict with device {}
        lappend found [list $gate [expr {"S" in [list $one $two]}] $bulk]
    }
    lsort -unique $found
} -result {{REF 1 B}}

test mirror-dummies {dummy count is the dummies at each end} -body {
    lmap cell {mr_load mr_inverse mr_even mr_swapped} {
        set found 0
        foreach device [devices $cell] {
            incr found [dummy $device]
        }
        set found
    }
} -result {2 4 0 6}

foreach {cell expected} {
    mr_load {REF OUT1 S B}
    mr_odd {REF OUT1 OUT2 S B}
} {
    test mirror-ports-$cell "ports of $cell in netlist order" -body {
        devices $cell
        set netlist [meadow::Netlist mirror $cell [property parameters]]
        list [ports $cell] [lrange [lindex [split $netlist \n] 0] 2 end]
    } -result [list $expected $expected]
}

test mirror-netlist-count {the netlist has one device per drawn finger} -body {
    set netlist [meadow::Netlist mirror mr_odd {device nfet_g5v0d10v5 w 1 l 1 ratio {2 1 4} dummies 2}]
    list [llength [devices mr_odd]] [llength [lsearch -all [split $netlist \n] X*]]
} -result {11 11}

# LIMITS

test mirror-w-minimum {W at 0.42 um and L at 0.5 um are drawn at that size} -body {
    kinds [devices mr_even]
} -result {{sky130_fd_pr__pfet_g5v0d10v5 0.42 0.5} 6}

test mirror-w-below {W one grid step below 0.42 um fails} -body {
    meadow::mirror w 0.415 name mr_narrow
} -returnCodes error -result {meadow::mirror: w 0.415 is below the minimum of 0.42}

test mirror-l-below {L one grid step below 0.5 um fails} -body {
    meadow::mirror l 0.495 name mr_short
} -returnCodes error -result {meadow::mirror: l 0.495 is below the minimum of 0.5}

test mirror-w-maximum {W at 100 um passes the check} -body {
    dict get [meadow::mirror_check [dict replace [meadow::mirror_defaults] w 100]] w
} -result 100

test mirror-w-above {W one grid step above 100 um fails} -body {
    meadow::mirror w 100.005 name mr_wide
} -returnCodes error -result {meadow::mirror: w 100.005 is above the maximum of 100}

test mirror-l-maximum {L at 100 um passes the check} -body {
    dict get [meadow::mirror_check [dict replace [meadow::mirror_defaults] l 100]] l
} -result 100

test mirror-l-above {L one grid step above 100 um fails} -body {
    meadow::mirror l 100.005 name mr_long
} -returnCodes error -result {meadow::mirror: l 100.005 is above the maximum of 100}

test mirror-ratio-one {a ratio entry of 1 passes the check} -body {
    dict get [meadow::mirror_check [dict replace [meadow::mirror_defaults] ratio {1 1}]] ratio
} -result {1 1}

test mirror-ratio-zero {a ratio entry of 0 fails} -body {
    meadow::mirror ratio {1 0} name mr_zero
} -returnCodes error -result {meadow::mirror: ratio entry 0 is below the minimum of 1}

test mirror-dummies-negative {negative dummies fail} -body {
    meadow::mirror dummies -2 name mr_negative
} -returnCodes error -result {meadow::mirror: dummies -2 is negative}

test mirror-rows-all {one row per drawn finger passes the check} -body {
    dict get [meadow::Settle mirror {ratio {1 8} rows 8 reference external}] rows
} -result 8

test mirror-rows-past {one row more than the drawn fingers fails} -body {
    meadow::mirror ratio {1 8} rows 9 reference external name mr_past
} -returnCodes error -result {meadow::mirror: rows 9 is more than the 8 drawn fingers}

test mirror-rows-internal-past {with the reference drawn, rows past all nine fingers fail} -body {
    list [dict get [meadow::Settle mirror {ratio {1 8} rows 9}] rows] \
        [catch {meadow::Settle mirror {ratio {1 8} rows 10}} message] $message
} -result {9 1 {meadow::mirror: rows 10 is more than the 9 drawn fingers}}

test mirror-rows-zero {zero rows fail} -body {
    meadow::mirror rows 0 name mr_flat
} -returnCodes error -result {meadow::mirror: rows 0 is below the minimum of 1}

test mirror-rows-uneven {eight fingers do not split into three rows} -body {
    meadow::mirror ratio {1 8} rows 3 reference external name mr_uneven
} -returnCodes error -result {meadow::mirror: 8 drawn fingers do not split into 3 equal rows}

test mirror-rows-external-count {the external reference is not counted, in either ratio order} -body {
    list [catch {meadow::Settle mirror {ratio {8 1} rows 2 reference external}} message] $message \
        [dict get [meadow::Settle mirror {ratio {1 8} rows 2 reference external}] rows]
} -result {1 {meadow::mirror: rows 2 is more than the 1 drawn fingers} 2}

# BAD INPUTS

test mirror-rows-garbled {rows that are no whole number fail} -body {
    meadow::mirror rows two name mr_rows_text
} -returnCodes error -result {meadow::mirror: rows "two" is not a whole number}

test mirror-reference-unknown {a reference that is neither internal nor external fails} -body {
    meadow::mirror reference outside name mr_outside
} -returnCodes error -result {meadow::mirror: reference "outside" is not one of internal, external}

test mirror-reference-missing {an empty reference fails} -body {
    meadow::mirror reference {} name mr_no_reference
} -returnCodes error -result {meadow::mirror: reference "" is not one of internal, external}

test mirror-ratio-empty {an empty ratio fails} -body {
    meadow::mirror ratio {} name mr_empty
} -returnCodes error -result {meadow::mirror: ratio is empty, it needs the reference count and at least one output}

test mirror-ratio-single {a ratio with no output fails} -body {
    meadow::mirror ratio 4 name mr_single
} -returnCodes error -result {meadow::mirror: ratio "4" has no output branch}

test mirror-ratio-fraction {a ratio entry that is no whole number fails} -body {
    meadow::mirror ratio {1 2.5} name mr_fraction
} -returnCodes error -result {meadow::mirror: ratio entry "2.5" is not a whole number}

test mirror-ratio-negative {a negative ratio entry fails} -body {
    meadow::mirror ratio {1 -2} name mr_minus
} -returnCodes error -result {meadow::mirror: ratio entry "-2" is not a whole number}

test mirror-ratio-garbled {a ratio that is no list fails} -body {
    meadow::mirror ratio "\{1 2" name mr_garbled
} -returnCodes error -result "meadow::mirror: ratio \"\{1 2\" is not a list"

test mirror-nokit {an unknown device fails} -body {
    meadow::mirror device nokit name mr_nokit
} -returnCodes error -result {meadow::mirror: device "nokit" is not one of nfet_g5v0d10v5, pfet_g5v0d10v5}

test mirror-not-number {an L that is no number fails} -body {
    meadow::mirror l long name mr_text
} -returnCodes error -result {meadow::mirror: l "long" is not a number}

test mirror-missing-value {a key without a value fails} -body {
    meadow::mirror ratio
} -returnCodes error -match glob -result {meadow::mirror: parameters must be key value pairs*}

test mirror-unknown-key {an unknown key fails} -body {
    meadow::mirror fingers 4
} -returnCodes error -match glob -result {meadow::mirror: unknown parameter "fingers"*}

test mirror-no-cell-left {a refused call leaves no cell behind} -body {
    catch {meadow::mirror ratio {1 0} name mr_refused}
    cellname list exists mr_refused
} -result 0

test mirror-gencell {magic::gencell places an instance of the mirror} -body {
    load mr_parent -silent
    box values 0 0 0 0
    catch {magic::gencell meadow::mirror mr_instance ratio {1 3}}
    set children [cellname list children mr_parent]
    load [lindex $children 0] -silent
    list [llength $children] [property gencell] [dict get [property parameters] ratio]
} -result {1 mirror {1 3}}

# ORDER IN BOTH DIRECTIONS
# MirrorOrder picks the branch that lags its share most at each place.

test mirror-order-two-four {2:4 and 4:2 give palindromes with the right counts} -body {
    list [meadow::MirrorOrder {2 4}] [meadow::MirrorOrder {4 2}]
} -result {{OUT1 REF OUT1 OUT1 REF OUT1} {REF OUT1 REF REF OUT1 REF}}

test mirror-order-one-eight {1:8 and 8:1 put the single finger at the centre} -body {
    list [meadow::MirrorOrder {1 8}] [meadow::MirrorOrder {8 1}]
} -result {{OUT1 OUT1 OUT1 OUT1 REF OUT1 OUT1 OUT1 OUT1} {REF REF REF REF OUT1 REF REF REF REF}}

test mirror-order-palindrome {2:4:6 and 6:4:2 read the same from either end} -body {
    lmap ratio {{2 4 6} {6 4 2}} {
        set order [meadow::MirrorOrder $ratio]
        list [llength $order] [expr {$order eq [lreverse $order]}]
    }
} -result {{12 1} {12 1}}

test mirror-order-odd-reference {with several odd branches the reference is nearest the centre} -body {
    list [meadow::MirrorOrder {1 1 1}] [meadow::MirrorOrder {1 1 1 1}]
} -result {{OUT1 REF OUT2} {OUT1 REF OUT2 OUT3}}

# LATCH-UP TAPS AND GATE CONTACTS

meadow::mirror device pfet_g5v0d10v5 w 27.96 l 40 ratio {1 1} dummies 1 name mr_reach_under
meadow::mirror device pfet_g5v0d10v5 w 27.965 l 40 ratio {1 1} dummies 1 name mr_reach_over
meadow::mirror device nfet_g5v0d10v5 w 50 l 2 ratio {2 8 8} dummies 1 rows 2 name mr_reach_rows
meadow::mirror device nfet_g5v0d10v5 w 0.42 l 0.685 ratio {2 2} dummies 1 name mr_contact_nfet
meadow::mirror device pfet_g5v0d10v5 w 0.42 l 1.025 ratio {2 2} dummies 1 name mr_contact_pfet

test mirror-reach-devices {a mirror with tap stripes keeps its drawn devices} -body {
    lmap cell {mr_reach_under mr_reach_over mr_reach_rows} {sizes [devices $cell]}
} -result {{4 27.960/40.000} {4 27.965/40.000} {22 50.000/2.000}}

test mirror-reach-wider {tap stripes make the row wider only past the limit} -body {
    lassign [width_um mr_reach_under] under
    lassign [width_um mr_reach_over] over
    expr {$over > $under + 3 * 0.29}
} -result 1

test mirror-reach-centroid {each branch stays centred with tap stripes in the rows} -body {
    lsort -stride 2 -index 0 [offsets [devices mr_reach_rows]]
} -result {OUT1 0 OUT2 0 REF 0}

test mirror-contact-nfet {nfet gate contacts at l 0.685 um leave 0.605 um of NPC gap} -body {
    npc_gap mr_contact_nfet
} -result 0.605

test mirror-contact-pfet {pfet gate contacts at l 1.025 um leave 0.605 um of NPC gap} -body {
    npc_gap mr_contact_pfet
} -result 0.605

# DRC
# Last in the file: drc(full) stays loaded from here on.

test mirror-drc-odd {the 2:1:4 nfet mirror is clean in full DRC} -body {
    drc_count mr_odd
} -result 0

test mirror-drc-bus {the pfet bus load is clean in full DRC} -body {
    drc_count mr_bus
} -result 0

test mirror-drc-column {the folded column load with metal 3 combs is clean in full DRC} -body {
    drc_count mr_column
} -result 0

test mirror-drc-tall {seven rows of the 2:1:4 mirror are clean in full DRC} -body {
    drc_count mr_tall
} -result 0

foreach cell {mr_reach_under mr_reach_over mr_reach_rows mr_contact_nfet mr_contact_pfet} {
    test mirror-drc-$cell "$cell is clean in full DRC, latch-up distance included" -body {
        drc_count $cell
    } -result 0
}

cd /tmp
file delete -force $scratch
cleanupTests
quit -noprompt
