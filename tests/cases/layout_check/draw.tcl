drc off
units internal
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path $root
package require meadow
source [file join $root cells helpers.tcl]

set position [lsearch -glob $argv *[file tail [info script]]]
lassign [lrange $argv $position+1 end] case folder
set cases {base ring_side_removed ring_side_uncontacted ring_no_tap ring_unlabelled device_on_edge
    device_step_outside pair_without_ring shield_step_hole shield_pin_opening no_shield
    well_ring_side_removed well_ring_side_uncontacted well_ring_no_tap well_ring_unlabelled
    well_on_edge well_step_outside pair_without_well_ring buffer_without_well crowbar_step_outside
    pair_without_crowbar}
if {$case ni $cases || $folder eq ""} {
    puts stderr "draw.tcl: usage: draw.tcl CASE FOLDER, CASE one of $cases"
    exit 1
}
file mkdir $folder
cd $folder

proc finish_cell {name} {
    load $name -silent
    save $name
}

# DEVICE CELLS
# A transistor is a gate between two diffusions, 1.5 x 1 um in all.
proc transistor {name diffusion gate} {
    cellname create $name
    load $name -silent
    rect $diffusion 0 0 0.5 1
    rect $gate 0.5 0 1 1
    rect $diffusion 1 0 1.5 1
    finish_cell $name
}

transistor column_load mvndiff mvnmos
transistor column_sample mvndiff mvnmos
transistor column_clamp mvndiff mvnmos
transistor column_crowbar mvndiff mvnmos
transistor column_buffer mvpdiff mvpmos

# The buffer's well covers the device, or reaches the n-well ring's inner
# edge (0.45 um in the column) or one grid step past it.
load column_buffer -silent
switch $case {
    well_on_edge {rect nwell -1.05 0 1.5 1}
    well_step_outside {rect nwell -1.055 0 1.5 1}
    buffer_without_well {}
    default {rect nwell 0 0 1.5 1}
}
finish_cell column_buffer
cellname create column_hold
load column_hold -silent
rect mimcap 0 0 1 1
finish_cell column_hold

# GUARD RING
# Inner box 0.5 1.5 7.5 7.5, outer box 0.27 1.27 7.73 7.73
set ring [meadow::guardring kind ptap voltage 5.0 width 0.23 net VSS name column_ring \
    inner {0.5 1.5 7.5 7.5}]
load $ring -silent
switch $case {
    ring_side_removed {
        meadow::Box 0.27 1.5 0.5 7.5
        erase
    }
    ring_side_uncontacted {
        meadow::Box 0.5 1.27 7.5 1.5
        erase mvpsubdiffcont
        erase viali
        paint mvpsubdiff
        paint locali
        paint metal1
    }
    ring_no_tap {
        meadow::Box 0 0 8 8
        erase mvpsubdiff
        erase mvpsubdiffcont
    }
    ring_unlabelled {
        meadow::Box 0 0 8 8
        erase labels
    }
}
finish_cell $ring

# N-WELL RING
# Drawn in plain rectangles as a 0.17 um n-tap with its contacts, inner box 0.45 4.5
# 7.3 7.3, so that it stays inside the column's box and leaves every other
# case as it was.
cellname create column_well_ring
load column_well_ring -silent
rect mvnsubdiff 0.28 4.33 7.47 4.5
rect mvnsubdiff 0.28 7.3 7.47 7.47
rect mvnsubdiff 0.28 4.5 0.45 7.3
rect mvnsubdiff 7.3 4.5 7.47 7.3
rect locali 0.28 4.33 7.47 4.5
rect locali 0.28 7.3 7.47 7.47
rect locali 0.28 4.5 0.45 7.3
rect locali 7.3 4.5 7.47 7.3
rect metal1 0.28 4.33 7.47 4.5
rect metal1 0.28 7.3 7.47 7.47
rect metal1 0.28 4.5 0.45 7.3
rect metal1 7.3 4.5 7.47 7.3
foreach {x y} {3.8 4.33 3.8 7.3 0.28 5.8 7.3 5.8} {
    rect mvnsubdiffcont $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}
switch $case {
    well_ring_side_removed {
        meadow::Box 0.28 4.5 0.45 7.3
        erase
    }
    well_ring_side_uncontacted {
        meadow::Box 0.45 7.3 7.3 7.47
        erase mvnsubdiffcont
        erase viali
        paint mvnsubdiff
        paint locali
        paint metal1
    }
    well_ring_no_tap {
        meadow::Box 0 4 8 8
        erase mvnsubdiff
        erase mvnsubdiffcont
    }
}
if {$case ne "well_ring_unlabelled"} {
    meadow::pin VDD metal1 0.28 4.33 0.45 4.5 1
}
finish_cell column_well_ring

# COLUMN BLOCK
proc column {name ring wellring buffer} {
    global surveys parent case
    set parent $name
    cellname create $name
    load $name -silent
    foreach cell {column_load column_sample column_clamp column_crowbar column_hold column_buffer column_ring
            column_well_ring} {
        dict set surveys $cell [survey $cell {}]
    }
    load $name -silent
    place column_load 1 0.2
    if {$ring} {
        place column_ring 0.27 1.27
    }
    if {$wellring} {
        place column_well_ring 0.28 4.33
    }
    place column_sample 1 2
    place column_clamp 3 2
    if {$case eq "crowbar_step_outside"} {
        place column_crowbar 0.495 3.2
    } elseif {$case ne "pair_without_crowbar"} {
        place column_crowbar 3 3.2
    }
    place column_hold 5.5 2
    place column_buffer {*}$buffer
    finish_cell $name
}

# A buffer cell is placed by its lower left corner, which is its well's
# when the well reaches further left than the device.
set buffer {1.5 5}
if {$case eq "device_on_edge"} {
    set buffer {0.5 5}
} elseif {$case eq "device_step_outside"} {
    set buffer {0.495 5}
} elseif {$case eq "well_on_edge"} {
    set buffer {0.45 5}
} elseif {$case eq "well_step_outside"} {
    set buffer {0.445 5}
}
column column 1 [expr {$case ne "pair_without_well_ring"}] $buffer
if {$case eq "pair_without_ring"} {
    column column_open 0 1 $buffer
}

# ARRAY
# Inner box 0 0 4 4, outer box -1.16 -1.16 5.16 5.16
cellname create pixel
load pixel -silent
rect ndiode 1 1 3 3
finish_cell pixel
set arrayring [meadow::guardring kind nwell voltage 5.0 width 0.5 net VDD name pixel_array_nwell \
    inner {0 0 4 4}]
finish_cell $arrayring
set parent pixel_array
cellname create pixel_array
foreach cell {pixel pixel_array_nwell} {
    dict set surveys $cell [survey $cell {}]
}
place pixel 0 0
place pixel_array_nwell -1.16 -1.16
finish_cell pixel_array

# TOP
# Column 0 below the array, mirrored top to bottom, and column 1 above it
set parent small_top
cellname create small_top
foreach cell {pixel_array column} {
    dict set surveys $cell [survey $cell {}]
}
place pixel_array -1.16 -1.16
place column -3 -10 v
if {$case eq "pair_without_ring"} {
    dict set surveys column_open [survey column_open {}]
    place column_open 4 7
} else {
    place column 4 7
}
port_label PAD metal3 {10 -6.5 11 -5.5} 1

# SHIELD
set openings {{-1.16 -1.16 5.16 5.16}}
if {$case eq "shield_pin_opening"} {
    lappend openings {9.7 -6.8 11.3 -5.2}
}
if {$case ne "no_shield"} {
    set shield [meadow::shield layer metal5 box {-4 -11 14 15} openings $openings net VSS name small_shield]
    load $shield -silent
    if {$case eq "shield_step_hole"} {
        meadow::unrect metal5 12 -9 12.005 -8.995
    }
    finish_cell $shield
    load small_top -silent
    box values 0 0 0 0
    getcell $shield child 0 0 parent 0 0
}
finish_cell small_top
quit -noprompt
