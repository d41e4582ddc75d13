drc off
units internal
set root [pwd]
lappend auto_path $root
package require meadow
source [file join $root cells helpers.tcl]

# A failed run must leave no layout behind, because make takes any GDS
# that is there as built.
file delete -force build/gds/meadow_top.gds build/mag/meadow_top.mag

proc refuse {message} {
    puts stderr "meadow_top: $message"
    exit 1
}

# INPUT CELLS
# Magic makes an empty cell for a name it cannot find, so each input is
# checked on disk and by its ports before anything is placed.
set inputs {
    pixel_array {build/gds/pixel_array.gds
        {VDD VDDPIX VSS SEL[0] SEL[1] SEL[2] SEL[3] RST[0] RST[1] RST[2] RST[3]
            TX[0] TX[1] TX[2] TX[3] COL[0] COL[1] COL[2] COL[3]}}
    column {build/gds/column.gds {COL NBIAS PBIAS SHR SHS CSEL HOLD CB VDD VSS OUTR OUTS}}
}
dict for {cell input} $inputs {
    lassign $input target ports
    if {![file readable build/mag/$cell.mag]} {
        refuse "the $cell cell build/mag/$cell.mag is missing, run make $target"
    }
}

# SIZES
set sizes [source build/sizing/sizes.tcl]
proc size {args} {
    global sizes
    return [dict get $sizes {*}$args]
}
if {[size bus_load fingers] != 10} {
    refuse "the bus load is drawn as ten fingers in ten rows, the sizing asks [size bus_load fingers]"
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The metal either side of a cut is padded out along x, so that a via at
# the end of a bus keeps its enclosure on two adjacent edges.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    square via2 $x $y 0.14
}

# Metal 2 track and metal 3 riser
proc track {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.165}] [expr {min($y1, $y2) - 0.165}] \
        [expr {$x + 0.165}] [expr {max($y1, $y2) + 0.165}]
}

# Metal 1 to metal 3
proc drop {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    via1 $x $y
    via2 $x $y
}

# Metal 1 to the shield. Via 4 is drawn 1.18 um square, its 0.8 um cut
# with the metal 4 enclosure.
proc shield_tie {x y} {
    square metal1 $x $y 0.6
    drop $x $y
    square metal4 $x $y 0.6
    square via3 $x $y 0.16
    square via4 $x $y 0.59
}

# INPUT PORTS
file mkdir build/mag build/gds
cd build/mag
set surveys [dict create]
set parent meadow_top
dict for {cell input} $inputs {
    lassign $input target ports
    set ports [list {*}$ports]
    load $cell -silent
    box values 0 0 0 0
    set found {}
    catch {
        for {set index [port first]} {$index >= 0 && $index <= [port last]} {incr index} {
            lappend found [port $index name]
        }
    }
    if {$found ne $ports} {
        refuse "the $cell cell build/mag/$cell.mag has the ports \"$found\", expected \"$ports\",\
            run make $target"
    }
    dict set surveys $cell [survey $cell $ports]
}

set pitch [expr {[lindex [dict get $surveys column box] 2] - [lindex [dict get $surveys column box] 0]}]
if {abs($pitch - 20.0) > 1e-6} {
    refuse "the column cell is [snap $pitch] um wide, the floorplan needs the 20 um pitch"
}

# GUARD RINGS
set rings [dict create]
foreach child [cellname list children pixel_array] {
    load $child -silent
    if {[catch {property gencell} kind] == 0 && $kind eq "guardring"} {
        set parameters [property parameters]
        dict set rings [dict get $parameters kind] [dict create \
            inner [meadow::guardring_inner $parameters] outer [meadow::guardring_outer $parameters]]
    }
}
foreach kind {ptap nwell} {
    if {![dict exists $rings $kind]} {
        refuse "the pixel_array cell has no $kind guard ring, run make build/gds/pixel_array.gds"
    }
}

# Ring side centre line
proc ring_centre {kind side} {
    global rings
    set index [dict get {left 0 bottom 1 right 2 top 3} $side]
    return [expr {([lindex [dict get $rings $kind inner] $index] + \
        [lindex [dict get $rings $kind outer] $index]) / 2.0}]
}
set opening [dict get $rings nwell outer]

# The column's own p-tap ring, in the column's um
set columnring ""
foreach child [cellname list children column] {
    load $child -silent
    if {[catch {property gencell} kind] == 0 && $kind eq "guardring"} {
        set parameters [property parameters]
        if {[dict get $parameters kind] eq "ptap"} {
            set columnring [meadow::guardring_inner $parameters]
        }
    }
}
if {$columnring eq ""} {
    refuse "the column cell has no p-tap guard ring, run make build/gds/column.gds"
}

# PRIMITIVES
proc build {name type args} {
    global surveys
    meadow::$type {*}$args name $name
    load $name -silent
    save $name
    set netlist [meadow::Netlist $type $name $args]
    set header [lsearch -inline [split $netlist \n] .subckt*]
    dict set surveys $name [survey $name [lrange $header 2 end]]
}

# Bias devices and bus loads
build meadow_top_reference mirror device [size load device] w [size load reference_w] l [size load l] \
    ratio {1 1} dummies 0 reference external
build meadow_top_resistor mirror device [size filter resistor device] w [size filter resistor w] \
    l [size filter resistor l] ratio {1 1} dummies 0 reference external
# The filter capacitors stand side by side in one row, so that the bias
# block ends above the lower pair's PBIAS and VDD bridges.
build meadow_top_capacitor mirror device [size filter capacitor device] w [size filter capacitor w] \
    l [size filter capacitor l] ratio [list 1 [size filter capacitor count]] \
    rows 1 dummies 0 reference external
build meadow_top_bus_reference mirror device [size bus_load device] w [size bus_load reference_w] \
    l [size bus_load l] ratio {1 1} dummies 0 reference external
build meadow_top_bus_load mirror device [size bus_load device] w [size bus_load w] l [size bus_load l] \
    ratio [list 1 [size bus_load fingers]] rows [size bus_load fingers] dummies 0 reference external

cellname create meadow_top
load meadow_top -silent
units internal
box values 0 0 0 0

# ARRAY
set array [place pixel_array {*}[lrange [dict get $surveys pixel_array box] 0 1]]
lassign [dict get $array box] arrayleft arraybottom arrayright arraytop

# COLUMNS
# Columns 0 and 2 sit below the array, mirrored top to bottom, and 1 and 3
# above it, each with its COL in line with the array's.
set gap 3.2
set height [expr {[lindex [dict get $surveys column box] 3] - [lindex [dict get $surveys column box] 1]}]
set columncentre [mid [dict get $surveys column COL] x]
set columns {}
for {set index 0} {$index < 4} {incr index} {
    set x [expr {[mid [dict get $array COL\[$index\]] x] - $columncentre}]
    if {$index % 2 == 0} {
        lappend columns [place column $x [expr {$arraybottom - $gap - $height}] v]
    } else {
        lappend columns [place column $x [expr {$arraytop + $gap}]]
    }
}
lassign $columns column0 column1 column2 column3
set bottom [list $column0 $column2]
set top [list $column1 $column3]

# COL joins
foreach index {0 1 2 3} placed $columns {
    lassign [dict get $array COL\[$index\]] x1 y1 x2 y2
    set join [expr {$index % 2 == 0 ? $arraybottom : $arraytop}]
    rect metal3 $x1 $join $x2 [lindex [dict get $placed origin] 1]
}

# FLOORPLAN
# The left edge keeps the shield's minimum metal outside the array's ring,
# so the row lines run on past the array's own edge.
set left [snap [expr {[lindex $opening 0] - [dict get $meadow::shield_rules metal5 metal] / 1000.0}]]

# Channel, bias block and trunks
set channel [expr {$arrayright + 0.6}]
set vssbar [expr {$channel + 2.3}]
set biasleft [expr {$channel + 3.1}]
set biaswidth 0
foreach cell {meadow_top_capacitor meadow_top_resistor meadow_top_reference meadow_top_bus_reference} {
    set biaswidth [expr {max($biaswidth, [lindex [dict get $surveys $cell box] 2])}]
}
set vddtrunk [expr {$biasleft + $biaswidth + 0.9}]
set ibustrunk [expr {$vddtrunk + 1.3}]
set right [expr {$ibustrunk + 0.8}]

# SWITCH CONTROL LINES
# The buses of SHR, SHS, HOLD and CB lie inside the columns between other
# nets, so each leaves on metal 3 from its label at the bus end, which is
# clear of the gate contact's via at the bus middle. CB rises in the
# channel past the NBIAS riser, which ends below the array's top edge,
# because column 3's SHS riser comes down next to the fourth place. The
# upper lines run on to the left edge as the lower ones do, so that every
# pixel of the top row has the same lines over it.
set lines {HOLD SHR SHS CB}
foreach net $lines offset {0.65 1.25 1.85 2.45} rise {0 0.65 1.3 2.6} {
    set lower [expr {$arraybottom - $offset}]
    set upper [expr {$arraytop + $offset}]
    set x [expr {$channel + $rise}]

    # Channel riser and gap lines
    riser $x $lower $upper
    via2 $x $lower
    via2 $x $upper
    track $left [expr {$x + 0.15}] $lower
    track $left [expr {$x + 0.15}] $upper

    # Column taps
    foreach placed $columns {
        set port [dict get $placed $net]
        set portx [mid $port x]
        set porty [mid $port y]
        set line [expr {[lindex [dict get $placed origin] 3] < 0 ? $lower : $upper}]
        riser $portx $porty $line
        via2 $portx $porty
        via2 $portx $line
    }
    dict set pins $net [list $left [expr {$lower - 0.15}] [expr {$left + 0.4}] [expr {$lower + 0.15}]]
}

# BIAS BLOCK
# The capacitors' top stays 4.6 um under the array's top edge, clear of
# the NBIAS and VSS jogs that pass over it to the right hand columns.
set capacitor [dict get $surveys meadow_top_capacitor box]
set captop [expr {$arraytop - 4.6}]
set caps [place meadow_top_capacitor $biasleft [expr {$captop - [lindex $capacitor 3]}]]

# Filter chain from MR[0] down
set resistor [lindex [dict get $surveys meadow_top_resistor box] 3]
set y [expr {[lindex [dict get $caps box] 1] - 1.0 - $resistor}]
set chain {}
for {set index 0} {$index < [size filter resistor count]} {incr index} {
    lappend chain [place meadow_top_resistor $biasleft $y]
    set y [expr {$y - $resistor - 0.6}]
}

# References
set y [expr {$y + $resistor}]
set reference [place meadow_top_reference $biasleft [expr {$y - [lindex [dict get $surveys meadow_top_reference box] 3]}]]
set y [expr {[lindex [dict get $reference box] 1] - 1.5}]
set busreference [place meadow_top_bus_reference $biasleft \
    [expr {$y - [lindex [dict get $surveys meadow_top_bus_reference box] 3]}]]

# The lower pair's PBIAS bridge and VDD bar run right to the trunks under
# the bias block, so a taller block or a shorter column would cross them.
set biasbottom [lindex [dict get $busreference box] 1]
set bridge [lindex [dict get $column2 PBIAS] 3]
if {$biasbottom < $bridge + 1.0} {
    refuse "the bias block reaches down to [snap $biasbottom] um, over the lower PBIAS bridge at\
        [snap $bridge] um"
}

# Each jumper from a drain to the next source overlaps its neighbours in
# y, so the jumpers alternate between two x.
set index 0
foreach upper [lrange $chain 0 end-1] lower [lrange $chain 1 end] {
    set x [expr {$biasleft + ($index % 2 ? 7.0 : 6.0)}]
    set from [mid [dict get $upper OUT1] y]
    set to [mid [dict get $lower S] y]
    riser $x $from $to
    via2 $x $from
    via2 $x $to
    incr index
}

# IBIAS
set last [lindex $chain end]
set x [expr {$biasleft + ($index % 2 ? 7.0 : 6.0)}]
set from [mid [dict get $last OUT1] y]
set to [mid [dict get $reference OUT1] y]
riser $x $from $to
via2 $x $from
via2 $x [mid [dict get $reference REF] y]
via2 $x $to
lassign [dict get $reference OUT1] x1 y1 x2 y2
rect metal2 $x2 $y1 $right $y2
dict set pins IBIAS [list [expr {$right - 0.4}] $y1 $right $y2]

# NBIAS
# The far column's bus starts 1.26 um in, behind the load's metal 3
# combs, so each bridge runs 1.6 um into it.
set nbiasriser [expr {$biasleft + 4.3}]
foreach pair [list $bottom $top] {
    lassign $pair near far
    lassign [dict get $near NBIAS] x1 y1 x2 y2
    rect metal2 $x1 $y1 [point_x $far 1.6] $y2
}

# Pair ends to the riser
set nbiasbottom [mid [dict get $column2 NBIAS] y]
set nbiastop [mid [dict get $column3 NBIAS] y]
set nbiasjog [expr {$arraytop - 1.95}]
set x [expr {$channel + 1.95}]
track [lindex [dict get $column2 NBIAS] 0] [expr {$x + 0.15}] $nbiasbottom
riser $x $nbiasbottom $nbiasjog
via2 $x $nbiasbottom
via2 $x $nbiasjog
track [expr {$x - 0.15}] [expr {$nbiasriser + 0.15}] $nbiasjog
track [lindex [dict get $column3 NBIAS] 0] [expr {$nbiasriser + 0.15}] $nbiastop
set source [mid [dict get [lindex $chain 0] S] y]
riser $nbiasriser $nbiastop $source
foreach y [list $nbiastop $nbiasjog [mid [dict get $caps REF] y] $source] {
    via2 $nbiasriser $y
}

# VSS
# Ties cross each abutment ring to ring at a third and two thirds of the
# height of the columns' p-tap rings, counted from the column's array end.
set vsswidth [expr {[lindex [dict get $surveys column VSS] 2] - [lindex [dict get $surveys column VSS] 0]}]
set vsstop [expr {$arraytop - 3.1}]
set vssbottom [lindex [dict get $reference box] 1]
rect metal1 $vssbar $vssbottom [expr {$vssbar + 0.4}] [expr {$vsstop + 0.5}]
lassign $columnring - ringbottom - ringtop
set ties [lmap part {1 2} {snap [expr {$ringbottom + ($ringtop - $ringbottom) * $part / 3.0}]}]

# Bar and pair ties
foreach pair [list $bottom $top] {
    lassign $pair near far
    foreach tie $ties {
        set y [point_y $near $tie]
        rect metal1 [point_x $near [expr {$pitch - $vsswidth}]] [expr {$y - 0.25}] \
            [point_x $far [lindex [dict get $surveys column VSS] 2]] [expr {$y + 0.25}]
    }
}

# Bottom right column and shield
foreach tie $ties {
    set y [point_y $column2 $tie]
    rect metal1 [point_x $column2 [expr {$pitch - $vsswidth}]] [expr {$y - 0.25}] \
        [expr {$vssbar + 0.4}] [expr {$y + 0.25}]
    shield_tie [expr {([point_x $column2 $pitch] + $vssbar) / 2.0}] $y
}

# Top right column and shield
set x [point_x $column3 $pitch]
rect metal1 $vssbar $vsstop [expr {$x + 0.5}] [expr {$vsstop + 0.5}]
rect metal1 $x $vsstop [expr {$x + 0.5}] [point_y $column3 [lindex $ties end]]
set y [point_y $column3 [lindex $ties 0]]
rect metal1 $x [expr {$y - 0.25}] [expr {$x + 2.5}] [expr {$y + 0.25}]
shield_tie [expr {$x + 2.5}] $y

# Array ring
set ptapcentre [ring_centre ptap right]
set y [expr {$arraytop / 2.0 - 2.5}]
track [expr {$ptapcentre - 0.15}] [expr {$vssbar + 0.35}] $y
via1 $ptapcentre $y
via1 [expr {$vssbar + 0.2}] $y

# Bias taps and MNREF source
foreach placed [concat $chain [list $reference]] {
    lassign [dict get $placed B] x1 y1 x2 y2
    rect metal1 $vssbar $y1 $x2 $y2
}

# Capacitor channels and ring
foreach port {S OUT1} {
    lassign [dict get $caps $port] x1 y1 x2 y2
    rect metal2 $vssbar $y1 [expr {$x1 + 0.3}] $y2
    via1 [expr {$vssbar + 0.2}] [mid [dict get $caps $port] y]
}
set capring [mid [dict get $caps B] x]
set y [expr {$arraytop / 2.0 - 1.0}]
rect metal1 $vssbar [expr {$y - 0.25}] [expr {$capring + 0.15}] [expr {$y + 0.25}]
lassign [dict get $reference S] x1 y1 x2 y2
rect metal2 $vssbar $y1 [expr {[lindex [dict get $reference box] 0] + 0.3}] $y2
via1 [expr {$vssbar + 0.2}] [mid [dict get $reference S] y]

# Pin
set y [point_y $column0 [lindex $ties 0]]
rect metal1 $left [expr {$y - 0.25}] [point_x $column0 [lindex [dict get $surveys column VSS] 2]] [expr {$y + 0.25}]
dict set pins VSS [list $left [expr {$y - 0.25}] [expr {$left + 0.4}] [expr {$y + 0.25}]]

# VDD
# Trunk and column bars
set vddbottom [mid [dict get $column2 VDD] y]
set vddtop [mid [dict get $column3 VDD] y]
rect metal3 $vddtrunk [expr {$vddbottom - 0.25}] [expr {$vddtrunk + 1.0}] [expr {$vddtop + 0.25}]
set vddcentre [expr {$vddtrunk + 0.5}]
foreach placed [list $column2 $column3] {
    lassign [dict get $placed VDD] x1 y1 x2 y2
    rect metal1 [point_x $placed $pitch] $y1 [expr {$vddcentre + 0.5}] $y2
    drop $vddcentre [mid [dict get $placed VDD] y]
}

# Pin
lassign [dict get $column0 VDD] x1 y1 x2 y2
rect metal1 $left $y1 $x2 $y2
dict set pins VDD [list $left $y1 [expr {$left + 0.4}] $y2]

# Bias block
foreach placed $chain {
    lassign [dict get $placed REF] x1 y1 x2 y2
    rect metal2 $x2 $y1 [expr {$vddcentre + 0.25}] $y2
    via2 $vddcentre [mid [dict get $placed REF] y]
}
lassign [dict get $busreference S] x1 y1 x2 y2
rect metal2 $x2 $y1 [expr {$vddcentre + 0.25}] $y2
via2 $vddcentre [mid [dict get $busreference S] y]

# Array n-well ring
# The capacitors' channels are at VSS, so the array's n-well ring reaches
# the trunk on metal 4, above the bias block's metal 2 and 3.
set nwellcentre [ring_centre nwell right]
set y [expr {$arraytop / 2.0 - 1.0}]
drop $nwellcentre $y
foreach x [list $nwellcentre $vddcentre] {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    square via3 $x $y 0.16
}
rect metal4 [expr {$nwellcentre - 0.3}] [expr {$y - 0.3}] [expr {$vddcentre + 0.3}] [expr {$y + 0.3}]

# MPREF ring to source
lassign [dict get $busreference B] x1 y1 x2 y2
lassign [dict get $busreference S] sx1 sy1 sx2 sy2
set busleft [lindex [dict get $busreference box] 0]
set x [expr {$busleft + 0.3}]
rect metal1 [expr {$x - 0.13}] [expr {$sy1 + 0.02}] $x2 [expr {$y1 + 0.2}]
via1 $x [mid [dict get $busreference S] y]

# IBUS
# MPREF diode and pin
set x [expr {$busleft + 3.0}]
riser $x [mid [dict get $busreference OUT1] y] [mid [dict get $busreference REF] y]
via2 $x [mid [dict get $busreference OUT1] y]
via2 $x [mid [dict get $busreference REF] y]
set ibuscentre [expr {$ibustrunk + 0.2}]
lassign [dict get $busreference OUT1] x1 y1 x2 y2
rect metal2 $x2 $y1 $right $y2
via2 $ibuscentre [mid [dict get $busreference OUT1] y]
dict set pins IBUS [list [expr {$right - 0.4}] $y1 $right $y2]

# PBIAS bridges to the trunk
# The standing pair joins its two source buses on metal 2 at its left
# end, 0.52 to 0.82 um into the column, and its PBIAS bus starts 1.12 um
# in. The bridge from the near column crosses that joint on metal 3.
foreach pair [list $bottom $top] {
    lassign $pair near far
    lassign [dict get $near PBIAS] x1 y1 x2 y2
    lassign [dict get $far PBIAS] fx1 fy1 fx2 fy2
    set y [expr {($y1 + $y2) / 2.0}]
    set from [expr {$x2 - 0.3}]
    set to [point_x $far 1.4]
    rect metal3 [expr {$from - 0.165}] [expr {$y - 0.165}] [expr {$to + 0.165}] [expr {$y + 0.165}]
    via2 $from $y
    via2 $to $y
    rect metal2 $fx2 $fy1 [expr {$ibuscentre + 0.2}] $fy2
    via2 $ibuscentre [mid [dict get $far PBIAS] y]
}

# BUS LOADS
# One load for each bus line beyond the output end of its columns. The
# outer columns' output risers run on through the loads to the pins.
set busload [dict get $surveys meadow_top_bus_load box]
set buswidth [lindex $busload 2]
set busheight [lindex $busload 3]
set ibusends {}
foreach pair [list $bottom $top] bus {B T} {
    lassign $pair near far
    set flip [expr {[lindex [dict get $near origin] 3] < 0}]
    set direction [expr {$flip ? -1 : 1}]
    set edge [point_y $near $height]
    set outrline [expr {$edge + $direction * 0.65}]
    set outsline [expr {$edge + $direction * 1.25}]
    set start [expr {$edge + $direction * 2.0}]
    set end [expr {$start + $direction * $busheight}]
    set outer [expr {$end + $direction * 0.5}]
    set loadbottom [expr {$flip ? $end : $start}]
    set outrload [place meadow_top_bus_load [point_x $near [expr {$pitch - $buswidth}]] $loadbottom [expr {$flip ? "v" : ""}]]
    set outsload [place meadow_top_bus_load [point_x $far 0.5] $loadbottom [expr {$flip ? "v" : ""}]]

    # Bus lines
    foreach port {OUTR OUTS} line [list $outrline $outsline] {
        set ends [list [mid [dict get $near $port] x] [mid [dict get $far $port] x]]
        track [expr {[lindex $ends 0] - 0.15}] [expr {[lindex $ends 1] + 0.15}] $line
        foreach x $ends {
            riser $x $edge $line
            via2 $x $line
        }
    }

    # Drains and pins
    foreach port {OUTR OUTS} load [list $outrload $outsload] placed [list $near $far] {
        set x [mid [dict get $placed $port] x]
        rect metal3 [expr {$x - 0.165}] $edge [expr {$x + 0.165}] $outer
        via2 $x [mid [dict get $load OUT1] y]
        set y [expr {min($outer, $outer - $direction * 0.4)}]
        dict set pins ${port}_$bus [list [expr {$x - 0.165}] $y [expr {$x + 0.165}] [expr {$y + 0.4}]]
    }

    # Gates to IBUS
    lassign [dict get $outrload REF] x1 y1 x2 y2
    rect metal2 $x2 $y1 [point_x $outsload 1.6] $y2
    lassign [dict get $outsload REF] x1 y1 x2 y2
    rect metal2 $x2 $y1 [expr {$ibuscentre + 0.2}] $y2
    via2 $ibuscentre [mid [dict get $outsload REF] y]
    lappend ibusends [mid [dict get $outsload REF] y]

    # Sources and rings to VDD
    foreach load [list $outrload $outsload] {
        lassign [dict get $load B] x1 y1 x2 y2
        set x [mid [dict get $load B] x]
        set reach [expr {$flip ? $y1 : $y2}]
        rect metal1 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$reach - $direction * 0.3}]
        via1 $x [mid [dict get $load S] y]
    }
    set rim($bus) $outer
}

# IBUS trunk
rect metal3 $ibustrunk [expr {[lindex $ibusends 0] - 0.165}] [expr {$ibustrunk + 0.4}] \
    [expr {[lindex $ibusends 1] + 0.165}]
set lowest $rim(B)
set highest $rim(T)

# CSEL
# To the nearer side edge
foreach index {0 1 2 3} placed $columns {
    lassign [dict get $surveys column CSEL] x1 y1 x2 y2
    if {$index < 2} {
        set a [point_y $placed [expr {$y2 - 0.3}]]
        set b [point_y $placed $y2]
        rect metal2 $left $a [point_x $placed $x1] $b
        dict set pins CSEL\[$index\] [list $left [expr {min($a, $b)}] [expr {$left + 0.4}] [expr {max($a, $b)}]]
    } else {
        set a [point_y $placed $y1]
        set b [point_y $placed [expr {$y1 + 0.3}]]
        rect metal2 [point_x $placed $x2] $a $right $b
        dict set pins CSEL\[$index\] [list [expr {$right - 0.4}] [expr {min($a, $b)}] $right [expr {max($a, $b)}]]
    }
}

# ROW LINES AND VDDPIX
foreach name {SEL RST TX} {
    for {set row 0} {$row < 4} {incr row} {
        lassign [dict get $array $name\[$row\]] x1 y1 x2 y2
        rect metal2 $left $y1 $x1 $y2
        dict set pins $name\[$row\] [list $left $y1 [expr {$left + 0.4}] $y2]
    }
}
lassign [dict get $array VDDPIX] x1 y1 x2 y2
rect metal4 $left $y1 $x1 $y2
dict set pins VDDPIX [list $left $y1 [expr {$left + 0.4}] $y2]

# SHIELD
# Open only over the array
set shield [meadow::shield layer metal5 box [list $left [snap $lowest] [snap $right] [snap $highest]] \
    openings [list $opening] net VSS name meadow_top_shield]
load $shield -silent
save $shield
load meadow_top -silent
box values 0 0 0 0
getcell $shield child 0 0 parent 0 0

# PORTS
set order {VDD VDDPIX VSS IBIAS IBUS SEL[0] SEL[1] SEL[2] SEL[3] RST[0] RST[1] RST[2] RST[3]
    TX[0] TX[1] TX[2] TX[3] SHR SHS HOLD CB CSEL[0] CSEL[1] CSEL[2] CSEL[3] OUTR_B OUTS_B OUTR_T OUTS_T}
set layers {VDD metal1 VDDPIX metal4 VSS metal1 OUTR_B metal3 OUTS_B metal3 OUTR_T metal3 OUTS_T metal3}
set index 0
foreach name $order {
    set layer [expr {[dict exists $layers $name] ? [dict get $layers $name] : "metal2"}]
    port_label $name $layer [dict get $pins $name] [incr index]
}

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "meadow_top size %.3f x %.3f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
select clear
save meadow_top

# The GDS is written from the folder of the subcells, because Magic reads
# the column's subcells only when it writes them.
gds write [file join $root build gds meadow_top.gds]
cd $root
quit -noprompt
