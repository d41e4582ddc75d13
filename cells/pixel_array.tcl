drc off
units microns
set root [pwd]
lappend auto_path $root
package require meadow

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

set pitch 10.0
set size 4
set core [expr {$pitch * $size}]
set edge 2.6
# The rings' left and right sides stand this much further out than their
# bottom and top, so that the first column's photodiode and the last
# column's follower gate see little more of the VSS ring than the inner
# columns see of their neighbours. Each adds to the node's capacitance,
# and the dark output follows the photodiode's and FD's capacitance.
set side 3.0
set xedge [expr {$edge + $side}]

# Magic keeps a subcell's path relative to the folder it was loaded from,
# so the array is drawn and saved from the folder of its pixel.
file mkdir build/mag build/gds
cd build/mag
load pixel -silent
# meadow::tile saves the box and restores it, so one must exist first.
box values 0 0 0 0
meadow::tile -cell pixel -rows $size -cols $size -pitch $pitch -name pixel_array
load pixel_array -silent

# GUARD RINGS
# The p-tap ring is a thin-oxide tap, so it adds no thick-oxide area
# beside the pixels. The n-well ring keeps 0.45 um from the p-tap ring and
# at least 1.6 um from the pixels' own thick-oxide areas.
set ptap [meadow::guardring kind ptap voltage 1.8 width 0.50 net VSS name pixel_array_ptap \
    inner [list [expr {-0.30 - $side}] -0.30 [expr {$core + 0.30 + $side}] [expr {$core + 0.30}]]]
set nwell [meadow::guardring kind nwell voltage 5.0 width 0.41 net VDD name pixel_array_nwell \
    inner [list [expr {-1.25 - $side}] -1.25 [expr {$core + 1.25 + $side}] [expr {$core + 1.25}]]]
foreach ring [list $ptap $nwell] {
    load $ring -silent
    save $ring
}
load pixel_array -silent
foreach ring [list $ptap $nwell] {
    box values 0 0 0 0
    getcell $ring child 0 0 parent 0 0
}

# Every row's VSS line joins the p-tap ring on both sides.
for {set row 0} {$row < $size} {incr row} {
    set y [expr {$row * $pitch}]
    rect metal1 [expr {-0.30 - $side}] [expr {$y + 0.30}] 0 [expr {$y + 0.80}]
    rect metal1 $core [expr {$y + 0.30}] [expr {$core + 0.30 + $side}] [expr {$y + 0.80}]
}

# ROW LINES
# SEL, RST and TX of every row run out to the left edge on metal 2.
for {set row 0} {$row < $size} {incr row} {
    set y [expr {$row * $pitch}]
    foreach {low high} {1.75 2.05 3.40 3.70 4.40 4.70} {
        rect metal2 -$xedge [expr {$y + $low}] 0 [expr {$y + $high}]
    }
}

# COLUMN LINES
# Columns 0 and 2 leave at the bottom and columns 1 and 3 at the top,
# where their column blocks sit.
for {set col 0} {$col < $size} {incr col} {
    set x [expr {$col * $pitch}]
    if {$col % 2 == 0} {
        rect metal3 [expr {$x + 9.00}] -$edge [expr {$x + 9.40}] 0
    } else {
        rect metal3 [expr {$x + 9.00}] $core [expr {$x + 9.40}] [expr {$core + $edge}]
    }
}

# EDGE LINE
# Each photodiode couples to the column line of the pixel on its left,
# which moves with every read. The first column has no such neighbour, so
# a metal 3 line in the place of that neighbour's column line, left of the
# array, is joined to COL[0] on metal 2 below the array: every photodiode
# then sees a moving column line on its left at the same distance, and the
# four dark outputs keep the same share of it.
rect metal3 -1.00 -1.25 -0.60 $core
rect metal2 -0.985 -1.15 9.385 -0.85
foreach x {-0.80 9.20} {
    rect via2 [expr {$x - 0.14}] -1.14 [expr {$x + 0.14}] -0.86
}

# VDDPIX STRAPS
# The VDDPIX lines join on metal 4 straps below and above the array.
set straps [list -$edge [expr {0.60 - $edge}] [expr {$core + $edge - 0.60}] [expr {$core + $edge}]]
for {set col 0} {$col < $size} {incr col} {
    set x [expr {$col * $pitch}]
    rect metal3 [expr {$x + 5.00}] -$edge [expr {$x + 5.50}] 0
    rect metal3 [expr {$x + 5.00}] $core [expr {$x + 5.50}] [expr {$core + $edge}]
    foreach {low high} $straps {
        set y [expr {($low + $high) / 2.0}]
        rect via3 [expr {$x + 5.09}] [expr {$y - 0.16}] [expr {$x + 5.41}] [expr {$y + 0.16}]
    }
}
foreach {low high} $straps {
    rect metal4 -$xedge $low [expr {$core + $xedge}] $high
}

# PORTS
set index 0
port_label VDD metal1 [expr {-2.10 - $side}] 19.75 [expr {-1.47 - $side}] 20.25 [incr index]
port_label VDDPIX metal4 -$xedge -$edge [expr {0.40 - $xedge}] [expr {0.60 - $edge}] [incr index]
port_label VSS metal1 [expr {-0.80 - $side}] 19.75 [expr {-0.30 - $side}] 20.25 [incr index]
foreach {name low high} {SEL 1.75 2.05 RST 3.40 3.70 TX 4.40 4.70} {
    for {set row 0} {$row < $size} {incr row} {
        set y [expr {$row * $pitch}]
        port_label $name\[$row\] metal2 -$xedge [expr {$y + $low}] [expr {0.40 - $xedge}] \
            [expr {$y + $high}] [incr index]
    }
}
for {set col 0} {$col < $size} {incr col} {
    set x [expr {$col * $pitch}]
    if {$col % 2 == 0} {
        set y1 -$edge
        set y2 [expr {0.40 - $edge}]
    } else {
        set y1 [expr {$core + $edge - 0.40}]
        set y2 [expr {$core + $edge}]
    }
    port_label COL\[$col\] metal3 [expr {$x + 9.00}] $y1 [expr {$x + 9.40}] $y2 [incr index]
}

# OUTPUT
save pixel_array
cd $root
gds write build/gds/pixel_array.gds

drc style drc(full)
drc on
box values -${xedge}um -${edge}um [expr {$core + $xedge}]um [expr {$core + $edge}]um
drc check
drc catchup
puts "pixel_array DRC errors: [drc listall count total]"
foreach {why boxes} [drc listall why] {
    foreach area $boxes {
        puts "  $why: $area"
    }
}
quit -noprompt
