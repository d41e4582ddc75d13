# magic
# Magic leaves its own options in argv, which tcltest would read as its own.
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require meadow

# SCRATCH CELLS
set scratch /tmp/meadow-tile-[pid]
file delete -force $scratch
file mkdir $scratch
cd $scratch
units internal

# plate is 1.2 x 0.8 um, which is 240 x 160 internal units on the 0.005 um grid
load plate -silent
box values 0i 0i 1.2um 0.8um
paint metal1

load offset -silent
box values -1um -0.5um 0.2um 0.3um
paint metal1

load stored -silent
box values 0i 0i 0.6um 0.4um
paint metal2
save stored
cellname delete stored

load stale -silent
box values 0i 0i 3um 3um
paint metal3
save stale
cellname delete stale

cellname create hollow
load plate -silent

# HELPERS
proc uses {cell} {
    load $cell -silent
    select clear
    select top cell
    set children [instance list children]
    select clear
    set result [dict create]
    foreach use [lsort $children] {
        select cell $use
        dict set result $use [select bbox]
        select clear
    }
    return $result
}

proc bbox {cell} {
    load $cell -silent
    select top cell
    set result [select bbox]
    select clear
    return $result
}

proc grid {cell rows cols xpitch ypitch width height} {
    set result [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set x [expr {$col * $xpitch}]
            set y [expr {$row * $ypitch}]
            dict set result ${cell}_r${row}c${col} \
                [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
        }
    }
    return [lsort -stride 2 $result]
}

proc sorted {layout} {
    return [lsort -stride 2 $layout]
}

# PLACEMENT
test tile-count-2x3 {2 rows by 3 columns gives 6 instances} -body {
    meadow::tile -cell plate -rows 2 -cols 3 -pitch 1.5 -ypitch 1.0 -name count_2x3
    dict size [uses count_2x3]
} -result 6

test tile-place-2x3 {2x3 instances at exact unequal pitches} -body {
    meadow::tile -cell plate -rows 2 -cols 3 -pitch 1.5 -ypitch 1.0 -name place_2x3
    sorted [uses place_2x3]
} -result [grid plate 2 3 300 200 240 160]

test tile-place-3x2 {3x2 instances, rows and columns swapped} -body {
    meadow::tile -cell plate -rows 3 -cols 2 -pitch 1.5 -ypitch 1.0 -name place_3x2
    sorted [uses place_3x2]
} -result [grid plate 3 2 300 200 240 160]

test tile-ypitch-default {y pitch defaults to the x pitch} -body {
    meadow::tile -cell plate -rows 2 -cols 2 -pitch 1.6 -name square_2x2
    sorted [uses square_2x2]
} -result [grid plate 2 2 320 320 240 160]

test tile-bbox {bounding box of the new cell} -body {
    meadow::tile -cell plate -rows 2 -cols 3 -pitch 1.5 -ypitch 1.0 -name box_2x3
    bbox box_2x3
} -result {0 0 840 360}

test tile-single {1x1 tile holds one instance at the origin} -body {
    meadow::tile -cell plate -rows 1 -cols 1 -pitch 2 -name single
    list [sorted [uses single]] [bbox single]
} -result {{plate_r0c0 {0 0 240 160}} {0 0 240 160}}

test tile-offset-cell {a cell whose bbox is off the origin lands by its lower-left corner} -body {
    meadow::tile -cell offset -rows 2 -cols 2 -pitch 1.5 -ypitch 1.0
    sorted [uses offset_2x2]
} -result [grid offset 2 2 300 200 240 160]

test tile-odd-pitch {a pitch one internal unit over the width is kept, not snapped} -body {
    meadow::tile -cell plate -rows 2 -cols 2 -pitch 1.205 -ypitch 0.805 -name odd_2x2
    sorted [uses odd_2x2]
} -result [grid plate 2 2 241 161 240 160]

test tile-leading-zero {a leading zero is read as decimal} -body {
    meadow::tile -cell plate -rows 01 -cols 010 -pitch 01.5 -ypitch 1e0 -name zero_1x10
    list [dict size [uses zero_1x10]] [bbox zero_1x10]
} -result {10 {0 0 2940 160}}

test tile-from-disk {a cell that is only on the search path is read} -body {
    set before [cellname list exists stored]
    meadow::tile -cell stored -rows 1 -cols 2 -pitch 0.6
    list $before [sorted [uses stored_1x2]]
} -result {0 {stored_r0c0 {0 0 120 80} stored_r0c1 {120 0 240 80}}}

# NAMES AND STATE
test tile-default-name {default name is cell_rowsxcols} -body {
    set name [meadow::tile -cell plate -rows 3 -cols 2 -pitch 1.5]
    list $name [cellname list exists plate_3x2]
} -result {plate_3x2 plate_3x2}

test tile-given-name {-name sets the returned and created name} -body {
    set name [meadow::tile -cell plate -rows 1 -cols 2 -pitch 1.5 -name given]
    list $name [cellname list exists given]
} -result {given given}

test tile-existing-name {an existing cell name is refused and left as it was} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch 1.5 -name taken
    set message [list [catch {meadow::tile -cell plate -rows 3 -cols 3 -pitch 1.5 -name taken} error] $error]
    list $message [dict size [uses taken]]
} -match glob -result {{1 {meadow::tile: cell "taken" already exists*}} 2}

test tile-stale-file {a .mag of the new name that is not loaded is not read} -body {
    meadow::tile -cell plate -rows 1 -cols 1 -pitch 1.5 -name stale
    list [sorted [uses stale]] [bbox stale]
} -result {{plate_r0c0 {0 0 240 160}} {0 0 240 160}}

test tile-self-name {-name equal to -cell is refused} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch 1.5 -name plate
} -returnCodes error -match glob -result {*-name must differ from -cell*}

test tile-state {the new cell is left loaded with the box on it and units as found} -body {
    units microns
    meadow::tile -cell plate -rows 2 -cols 2 -pitch 1.5 -name state_2x2
    set found [list [cellname list self] [box values] [what -list] [units]]
    units internal
    set found
} -result {state_2x2 {0 0 2.7 2.3} {{} {} {}} {microns noprint}}

test tile-state-on-error {a refused call leaves the loaded cell and box as they were} -body {
    load plate -silent
    box values 10i 20i 30i 40i
    catch {meadow::tile -cell offset -rows 2 -cols 2 -pitch 1.0 -name refused}
    list [cellname list self] [box values] [cellname list exists refused]
} -result {plate {10 20 30 40} 0}

# LIMITS
test tile-pitch-below-width {pitch one grid unit below the width fails} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch 1.195 -name narrow
} -returnCodes error -result {meadow::tile: -pitch 1.195 um is less than the width 1.2 um of cell "plate", so instances would overlap}

test tile-pitch-at-width {pitch exactly the width abuts} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch 1.2 -ypitch 1.0 -name abut_x
    sorted [uses abut_x]
} -result {plate_r0c0 {0 0 240 160} plate_r0c1 {240 0 480 160}}

test tile-ypitch-below-height {y pitch one grid unit below the height fails} -body {
    meadow::tile -cell plate -rows 2 -cols 1 -pitch 1.5 -ypitch 0.795 -name short
} -returnCodes error -result {meadow::tile: -ypitch 0.795 um is less than the height 0.8 um of cell "plate", so instances would overlap}

test tile-ypitch-at-height {y pitch exactly the height abuts} -body {
    meadow::tile -cell plate -rows 2 -cols 1 -pitch 1.5 -ypitch 0.8 -name abut_y
    sorted [uses abut_y]
} -result {plate_r0c0 {0 0 240 160} plate_r1c0 {0 160 240 320}}

test tile-rows-zero {rows 0 fails} -body {
    meadow::tile -cell plate -rows 0 -cols 2 -pitch 1.5
} -returnCodes error -result {meadow::tile: -rows must be a whole number of at least 1, got "0"}

test tile-rows-one {rows 1 passes} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch 1.5
    dict size [uses plate_1x2]
} -result 2

test tile-cols-zero {cols 0 fails} -body {
    meadow::tile -cell plate -rows 2 -cols 0 -pitch 1.5
} -returnCodes error -result {meadow::tile: -cols must be a whole number of at least 1, got "0"}

test tile-cols-one {cols 1 passes} -body {
    meadow::tile -cell plate -rows 2 -cols 1 -pitch 1.5
    dict size [uses plate_2x1]
} -result 2

test tile-extent-at-limit {an array reaching exactly 2^28 internal units passes} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch 1342176.08 -name far
    bbox far
} -result {0 0 268435456 160}

test tile-extent-past-limit {an array one grid unit past 2^28 internal units fails} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch 1342176.085 -name too_far
} -returnCodes error -result {meadow::tile: array of 1342177.285 x 0.8 um exceeds 1342177.28 um}

test tile-yextent-at-limit {a column reaching exactly 2^28 internal units passes} -body {
    meadow::tile -cell plate -rows 2 -cols 1 -pitch 1.5 -ypitch 1342176.48 -name tall
    bbox tall
} -result {0 0 240 268435456}

test tile-yextent-past-limit {a column one grid unit past 2^28 internal units fails} -body {
    meadow::tile -cell plate -rows 2 -cols 1 -pitch 1.5 -ypitch 1342176.485 -name too_tall
} -returnCodes error -result {meadow::tile: array of 1.2 x 1342177.285 um exceeds 1342177.28 um}

test tile-pitch-at-limit {a pitch of exactly 2^28 internal units is read} -body {
    meadow::tile -cell plate -rows 1 -cols 1 -pitch 1342177.28 -name wide
    bbox wide
} -result {0 0 240 160}

test tile-pitch-past-limit {a pitch one grid unit past 2^28 internal units fails} -body {
    meadow::tile -cell plate -rows 1 -cols 1 -pitch 1342177.285 -name too_wide
} -returnCodes error -result {meadow::tile: -pitch 1342177.285 um exceeds 1342177.28 um}

test tile-pitch-huge {a pitch with a huge exponent fails without arithmetic on it} -body {
    meadow::tile -cell plate -rows 1 -cols 1 -pitch 1e300 -name huge
} -returnCodes error -match glob -result {meadow::tile: -pitch 1e300 um exceeds *}

test tile-off-grid {a pitch off the internal grid fails instead of rounding} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch 1.2025 -name rounded
} -returnCodes error -result {meadow::tile: -pitch 1.2025 um is not on the internal grid of 0.005 um}

test tile-off-grid-ypitch {a y pitch off the internal grid fails} -body {
    meadow::tile -cell plate -rows 2 -cols 1 -pitch 1.5 -ypitch 0.8001 -name rounded_y
} -returnCodes error -result {meadow::tile: -ypitch 0.8001 um is not on the internal grid of 0.005 um}

# BAD INPUT
test tile-pitch-not-number {a non-number pitch fails} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch wide
} -returnCodes error -result {meadow::tile: -pitch "wide" is not a number}

test tile-ypitch-not-number {a non-number y pitch fails} -body {
    meadow::tile -cell plate -rows 2 -cols 1 -pitch 1.5 -ypitch 1.5um
} -returnCodes error -result {meadow::tile: -ypitch "1.5um" is not a number}

test tile-pitch-hex {a pitch in another notation fails} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch 0x10
} -returnCodes error -result {meadow::tile: -pitch "0x10" is not a decimal number of microns}

test tile-pitch-negative {a negative pitch fails} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch -1.5
} -returnCodes error -result {meadow::tile: -pitch must be greater than zero, got -1.5}

test tile-pitch-zero {a zero pitch fails} -body {
    meadow::tile -cell plate -rows 1 -cols 2 -pitch 0.0
} -returnCodes error -result {meadow::tile: -pitch must be greater than zero, got 0.0}

test tile-ypitch-negative {a negative y pitch fails} -body {
    meadow::tile -cell plate -rows 2 -cols 1 -pitch 1.5 -ypitch -1.0
} -returnCodes error -result {meadow::tile: -ypitch must be greater than zero, got -1.0}

test tile-rows-fraction {a non-integer row count fails} -body {
    meadow::tile -cell plate -rows 2.5 -cols 2 -pitch 1.5
} -returnCodes error -result {meadow::tile: -rows must be a whole number of at least 1, got "2.5"}

test tile-rows-negative {a negative row count fails} -body {
    meadow::tile -cell plate -rows -2 -cols 2 -pitch 1.5
} -returnCodes error -result {meadow::tile: -rows must be a whole number of at least 1, got "-2"}

test tile-cols-text {a non-number column count fails} -body {
    meadow::tile -cell plate -rows 2 -cols four -pitch 1.5
} -returnCodes error -result {meadow::tile: -cols must be a whole number of at least 1, got "four"}

test tile-missing-cell {a cell that is neither loaded nor on the search path fails} -body {
    set message [list [catch {meadow::tile -cell ghost -rows 1 -cols 1 -pitch 1.5} error] $error]
    list $message [cellname list exists ghost] [cellname list exists ghost_1x1]
} -result {{1 {meadow::tile: cell "ghost" is not loaded and no ghost.mag is on Magic's search path}} 0 0}

test tile-nokit-cell {the made-up name nokit fails as a missing cell} -body {
    meadow::tile -cell nokit -rows 4 -cols 4 -pitch 10
} -returnCodes error -result {meadow::tile: cell "nokit" is not loaded and no nokit.mag is on Magic's search path}

test tile-empty-cell {a cell with nothing in it fails} -body {
    meadow::tile -cell hollow -rows 2 -cols 2 -pitch 1.5
} -returnCodes error -result {meadow::tile: cell "hollow" is empty}

test tile-empty-name {an empty cell name fails} -body {
    meadow::tile -cell "" -rows 2 -cols 2 -pitch 1.5
} -returnCodes error -result {meadow::tile: -cell "" is not a usable cell name}

test tile-slash-name {a new name with a slash fails} -body {
    meadow::tile -cell plate -rows 2 -cols 2 -pitch 1.5 -name build/array
} -returnCodes error -result {meadow::tile: -name "build/array" is not a usable cell name}

test tile-unknown-option {an unknown option fails} -body {
    meadow::tile -cell plate -rows 2 -cols 2 -pitch 1.5 -xpitch 2
} -returnCodes error -result {meadow::tile: unknown option "-xpitch", expected one of -cell, -rows, -cols, -pitch, -ypitch, -name}

test tile-missing-option {a missing required option fails} -body {
    meadow::tile -cell plate -rows 2 -cols 2
} -returnCodes error -result {meadow::tile: missing required option -pitch}

test tile-missing-value {an option without a value fails} -body {
    meadow::tile -cell plate -rows 2 -cols 2 -pitch
} -returnCodes error -result {meadow::tile: option -pitch needs a value}

test tile-no-arguments {a call without options fails} -body {
    meadow::tile
} -returnCodes error -result {meadow::tile: missing required option -cell}

cd /tmp
file delete -force $scratch
cleanupTests
quit -noprompt
