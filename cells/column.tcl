drc off
units internal
set root [pwd]
lappend auto_path $root
package require meadow
source [file join $root cells helpers.tcl]

set width 20.0
set centre [expr {$width / 2}]

# SIZES
# Device sizes come from the sizing code's output, so none is typed here.
set sizes [source build/sizing/sizes.tcl]
proc size {part key} {
    global sizes
    return [dict get $sizes $part $key]
}
if {[size buffer fingers] != 2 || [size buffer rows] != 2} {
    error "column: the buffer is drawn as two fingers in two rows, the sizing asks [size buffer fingers] in [size buffer rows]"
}
if {[size load ratio] ne {1 10}} {
    error "column: the load is drawn as ten output fingers, the sizing asks the ratio [size load ratio]"
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Metal 3 riser between two metal 2 tracks at one x
proc riser {x y1 y2} {
    rect metal3 [expr {$x - 0.165}] [expr {min($y1, $y2) - 0.165}] \
        [expr {$x + 0.165}] [expr {max($y1, $y2) + 0.165}]
    via2 $x $y1
    via2 $x $y2
}

# Via 2 and via 3 stacked at one point. The metal 3 pad is drawn to the
# 0.24 um2 minimum area of an isolated metal 3 shape.
proc stack {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    via2 $x $y
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Metal 1 strap of 0.32 um, wide enough to enclose a via 1
proc strap {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] [expr {min($y1, $y2)}] [expr {$x + 0.16}] [expr {max($y1, $y2)}]
}

# Extent of one layer of a built cell, in its own um
proc layer_box {cell layer} {
    load $cell -silent
    select top cell
    select area $layer
    set box [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    return $box
}

# PRIMITIVES
file mkdir build/mag build/gds
cd build/mag
set surveys [dict create]
set parent column
proc build {name type args} {
    global surveys
    meadow::$type {*}$args name $name
    load $name -silent
    save $name
    set netlist [meadow::Netlist $type $name $args]
    set header [lsearch -inline [split $netlist \n] .subckt*]
    dict set surveys $name [survey $name [lrange $header 2 end]]
}

build column_load mirror device [size load device] w [size load w] l [size load l] ratio {1 10} dummies 0 rows 5 reference external
build column_sample mirror device [size sample device] w [size sample w] l [size sample l] ratio {1 1} dummies 0 reference external
build column_clamp mirror device [size clamp device] w [size clamp w] l [size clamp l] ratio {1 1} dummies 0 reference external
build column_crowbar mirror device [size crowbar device] w [size crowbar w] l [size crowbar l] ratio {1 1} dummies 0 \
    reference external
build column_hold caparray w [size hold w] l [size hold l] rows [size hold units] cols 2 spacing 0.84 \
    pattern [lrepeat [size hold units] RS] \
    nets {R HR S HS} bottom VSS dummy ends dummy_net VSS
build column_buffer diffpair device [size buffer device] w [size buffer w] l [size buffer l] \
    fingers [size buffer fingers] rows [size buffer rows] dummies 0 source split well source
build column_standing mirror device [size standing device] w [size standing w] l [size standing l] \
    ratio {1 1 1} dummies 0 rows 2 reference external
# Each select pfet is drawn as two fingers of half its width, which halves
# the select row's height. LVS adds the parallel fingers.
build column_select mirror device [size select device] w [expr {[size select w] / 2.0}] l [size select l] ratio {1 2} \
    dummies 0 reference external
build column_select_n mirror device [size select_n device] w [size select_n w] l [size select_n l] ratio {1 1} dummies 0 \
    reference external
build column_inverter_p mirror device pfet_g5v0d10v5 w 0.84 l 0.5 ratio {1 1} dummies 0 reference external
build column_inverter_n mirror device nfet_g5v0d10v5 w 0.42 l 0.5 ratio {1 1} dummies 0 reference external

cellname create column
load column -silent
units internal
box values 0 0 0 0

# LOAD
# The ten unit output fingers of the line load. Its reference device
# sits at the top level, so NBIAS is the gate alone.
set load [place column_load 0 0]
set loadtop [lindex [dict get $load box] 3]

# P-TAP RING BOUNDS
# The left side lies 0.5 um in from the edge, so its contacts keep their
# spacing to the neighbouring column's ring, whose right side is on the
# cell edge. The notch that Magic leaves in the merged thick-oxide area at
# the ring's lower left corner is then 0.73 um wide (hvi.2a needs 0.7).
set ringwidth 0.23
set ringleft 0.5
set innerleft [expr {$ringleft + $ringwidth}]
set innerright [expr {$width - $ringwidth}]
set ringbottom [expr {$loadtop + 0.5}]
set innerbottom [expr {$ringbottom + $ringwidth}]

# SAMPLING SWITCHES
# MSHR and MSHS are mirror images about the centre line.
set sampleinfo [dict get $surveys column_sample]
set samplewidth [lindex [dict get $sampleinfo box] 2]
set sampley [expr {$innerbottom + 0.75}]
set sampler [place column_sample 2.3 $sampley]
set samples [place column_sample [expr {$width - 2.3 - $samplewidth}] $sampley h]

# LINE HOLD
# MHOLD sits in the switch row left of the centre line, with its OUT1 bus
# on the COL track. OUT1 is therefore the COL side and S the VDD side.
set clamp [place column_clamp 6.0 $sampley]

# CROWBAR SWITCH
# MCB sits on the centre line above the switch row, upside down, so that
# its drain and source buses face the capacitor array and its gate bus
# faces the switches. HR and HS reach it from the two edges along the same
# path, far from the switch gates.
set crowbarwidth [lindex [dict get $surveys column_crowbar box] 2]
set crowbary [expr {[lindex [dict get $sampler box] 3] + 0.3}]
set crowbar [place column_crowbar [expr {$centre - $crowbarwidth / 2.0}] $crowbary v]

# HOLD CAPACITORS
# CR is the left unit column and CS the right one.
set holdinfo [dict get $surveys column_hold]
lassign [dict get $holdinfo box] hx1 hy1 hx2 hy2
set holdx [expr {$centre - ($hx2 - $hx1) / 2.0}]
set holdy [expr {[lindex [dict get $crowbar box] 3] + 1.0}]
set hold [place column_hold $holdx $holdy]

# BUFFER PAIR
# The four buffer wells are centred on the centre line inside one n-well
# ring on VDD, which keeps the 2 um of nwell.8 from them. The ring's bottom
# and top sides run between the wells and the buses, so the ring costs
# little height.
lassign [layer_box column_buffer nwell] wellleft wellbottom wellright wellupper
set wellspace 2.0
set wellringwidth 0.23
set wellreach [expr {-[lindex [meadow::guardring_outer [list kind nwell width $wellringwidth \
    inner {0 0 5 5}]] 0]}]
set bufferx [snap [expr {$centre - ($wellleft + $wellright) / 2.0}]]
set buffery [snap [expr {[lindex [dict get $hold box] 3] + 0.3 + $wellreach + $wellspace - $wellbottom}]]
set buffer [place column_buffer $bufferx $buffery]

# N-WELL RING
# The sides lie under the metal 4 VDD straps, 2.1 um in from the edges,
# so that each takes VDD through one via stack. Its n-tap then keeps
# 0.76 um from the p-tap ring (diff/tap.20) with room to spare.
set wellinner [list 2.1 [snap [expr {$buffery + $wellbottom - $wellspace}]] [expr {$width - 2.1}] \
    [snap [expr {$buffery + $wellupper + $wellspace}]]]
lassign $wellinner innerx1 innery1 innerx2 innery2
if {$innerx1 > $bufferx + $wellleft - $wellspace || $innerx2 < $bufferx + $wellright + $wellspace} {
    error "column: the buffer wells span [snap [expr {$wellright - $wellleft}]] um, and with their n-well\
        ring they need [snap [expr {$wellright - $wellleft + 2 * $wellspace + 4.2}]] um of the 20 um pitch"
}
set wellring [meadow::guardring kind nwell voltage 5.0 width $wellringwidth net VDD name column_well_ring \
    inner $wellinner]
load $wellring -silent
save $wellring
load column -silent
box values 0 0 0 0
getcell $wellring child 0 0 parent 0 0

# The ring's tap ends 0.33 um inside its well (diff/tap.19).
set welltap [expr {$wellreach - 0.33}]

# P-TAP RING
# Its top side keeps 0.76 um from the n-well ring's tap.
set innertop [snap [expr {$innery2 + $welltap + 0.76}]]
set ring [meadow::guardring kind ptap voltage 5.0 width $ringwidth net VSS name column_ring \
    inner [list $innerleft [snap $innerbottom] [snap $innerright] $innertop]]
load $ring -silent
save $ring
load column -silent
box values 0 0 0 0
getcell $ring child 0 0 parent 0 0
set ringtop [expr {$innertop + $ringwidth}]

# STANDING CURRENT, SELECT AND INVERTER
# The standing pair sits by the ring and the select row above it. The
# standing pair, the select pfets and MINVP all sit in VDD wells, which
# are joined, so the rows stack at bus spacing instead of the 2 um that
# separate wells need (nwell.8).
set standingwidth [lindex [dict get $surveys column_standing box] 2]
set standingx [expr {$centre - $standingwidth / 2.0}]
lassign [layer_box column_standing mvnsd] standingtap - standingtapright
set standing [place column_standing $standingx [expr {$ringtop + 0.6}]]

# The select nfets MCRN and MCSN stand between the pfets, 0.3 um apart, on
# the pfets' baseline, so that their source and drain buses line up with
# the pfets' buses. Each pfet then keeps its n-tap 0.76 um from the nfet's
# p-tap (diff/tap.20).
set selectwidth [lindex [dict get $surveys column_select box] 2]
set selectnwidth [lindex [dict get $surveys column_select_n box] 2]
set selectnx [expr {$centre - 0.15 - $selectnwidth}]
lassign [layer_box column_select_n mvpsd] tapleft tapbottom - taptop
lassign [layer_box column_select mvnsd] - - tapright
set selectx [snap [expr {$selectnx + $tapleft - 0.76 - $tapright}]]
set selecty [expr {[lindex [dict get $standing box] 3] + 0.3}]
set selectr [place column_select $selectx $selecty]
set selects [place column_select [expr {$width - $selectx - $selectwidth}] $selecty h]
set selectrn [place column_select_n $selectnx $selecty]
set selectsn [place column_select_n [expr {$width - $selectnx - $selectnwidth}] $selecty h]
set selecttop [lindex [dict get $selectr box] 3]

# The inverter stacks on the centre line above the nfets, MINVN first, in
# the height that the select pfets need anyway.
set invertern [place column_inverter_n [expr {$centre - [lindex [dict get $surveys column_inverter_n box] 2] / 2.0}] \
    [expr {[lindex [dict get $selectrn box] 3] + 0.3}]]
set inverterp [place column_inverter_p [expr {$centre - [lindex [dict get $surveys column_inverter_p box] 2] / 2.0}] \
    [expr {[lindex [dict get $invertern box] 3] + 0.3}]]
if {[lindex [dict get $inverterp box] 3] > $selecttop} {
    error "column: the inverter reaches [snap [lindex [dict get $inverterp box] 3]] um, above the select row's top at\
        [snap $selecttop] um"
}

set barbottom [expr {$selecttop + 0.6}]
set top [expr {$barbottom + 0.5}]

# Well of a placed cell, in the column's um
proc placed_well {cell placed} {
    lassign [layer_box $cell nwell] x1 y1 x2 y2
    load column -silent
    lassign [dict get $placed origin] originx originy xdirection
    set xs [list [expr {$originx + $xdirection * $x1}] [expr {$originx + $xdirection * $x2}]]
    return [list [tcl::mathfunc::min {*}$xs] [expr {$originy + $y1}] [tcl::mathfunc::max {*}$xs] \
        [expr {$originy + $y2}]]
}

# The standing current well is carried out to both cell edges, where it
# merges with the neighbouring column's, and up to both selects' wells.
# MINVP's well reaches across to the selects' wells.
lassign [placed_well column_standing $standing] sx1 sy1 sx2 sy2
rect nwell 0 $sy1 [expr {$sx1 + 0.5}] $sy2
rect nwell [expr {$sx2 - 0.5}] $sy1 $width $sy2
foreach placed [list $selectr $selects] {
    lassign [placed_well column_select $placed] px1 py1 px2 py2
    rect nwell $px1 $sy2 $px2 $py1
}
lassign [placed_well column_inverter_p $inverterp] px1 py1 px2 py2
rect nwell [lindex [placed_well column_select $selectr] 2] $py1 [lindex [placed_well column_select $selects] 0] $py2

# COL
# The column line enters on metal 3 at the bottom edge.
set colline [mid [dict get $sampler OUT1] y]
rect metal2 [lindex [dict get $sampler OUT1] 2] [expr {$colline - 0.15}] \
    [lindex [dict get $samples OUT1] 0] [expr {$colline + 0.15}]
set loadout [mid [dict get $load OUT1] y]
riser $centre $loadout $colline
rect metal3 [expr {$centre - 0.165}] 0 [expr {$centre + 0.165}] $loadout

# VSS
# Load source and tap, the switch taps and the capacitor plate all land on
# the ring. The plate is reached through its bottom tab.
lassign [dict get $load B] lx1 ly1 lx2 ly2
set loadstrap [expr {($lx1 + $lx2) / 2.0}]
set loadsource [mid [dict get $load S] y]
strap $loadstrap [expr {$loadsource - 0.165}] [expr {$ringbottom + $ringwidth}]
via1 $loadstrap $loadsource

foreach switch [list $sampler $samples $clamp] {
    lassign [dict get $switch B] sx1 sy1 sx2 sy2
    strap [expr {($sx1 + $sx2) / 2.0}] $ringbottom $sy2
}

# MCB's tap ring takes two straps, one up each side, which go on to the
# capacitor plate's tab. They keep clear of the gate contact on the centre
# line.
lassign [dict get $hold VSS] tx1 ty1 tx2 ty2
set tab [expr {($ty1 + $ty2) / 2.0}]
lassign [dict get $crowbar B] cx1 cy1 cx2 cy2
set crowbarstrap [expr {($cx1 + $cx2) / 2.0}]
foreach x [list $crowbarstrap [expr {2 * $centre - $crowbarstrap}]] {
    strap $x $ringbottom [expr {$tab + 0.2}]
}
rect metal1 [expr {$crowbarstrap - 0.16}] [expr {$tab - 0.2}] [expr {2 * $centre - $crowbarstrap + 0.16}] \
    [expr {$tab + 0.2}]
rect metal2 [expr {$centre - 0.4}] [expr {$tab - 0.2}] [expr {$centre + 0.4}] [expr {$tab + 0.2}]
via1 [expr {$centre - 0.19}] $tab
via2 [expr {$centre + 0.21}] $tab

# The buffer drains leave on metal 2 over the n-well ring and drop to
# the p-tap ring's right side.
set drains {}
foreach port {DA DB} {
    lassign [dict get $buffer $port] dx1 dy1 dx2 dy2
    rect metal2 $dx2 $dy1 [expr {$innerright - 0.1}] $dy2
    lappend drains [expr {($dy1 + $dy2) / 2.0}]
}
rect metal1 [expr {$innerright - 0.55}] [expr {[tcl::mathfunc::min {*}$drains] - 0.2}] \
    [expr {$innerright + $ringwidth}] [expr {[tcl::mathfunc::max {*}$drains] + 0.2}]
foreach y $drains {
    via1 [expr {$innerright - 0.34}] $y
}

# HOLD NODES
# HR and HS run down to their switches on metal 2 under the capacitor
# array, across to MCB's drain and source buses, and up to the buffer
# gates on metal 3 over the buffer.
foreach switch [list $sampler $samples] net {HR HS} side {left right} port {OUT1 S} {
    set source [mid [dict get $switch S] y]
    lassign [dict get $hold $net] px1 py1 px2 py2
    set bus [expr {($py1 + $py2) / 2.0}]
    lassign [dict get $switch S] sx1 sy1 sx2 sy2
    lassign [dict get $crowbar $port] cx1 cy1 cx2 cy2
    if {$side eq "left"} {
        set x 0.75
        rect metal2 [expr {$x - 0.15}] [expr {$source - 0.15}] $sx1 [expr {$source + 0.15}]
        rect metal2 [expr {$x - 0.15}] $cy1 $cx1 $cy2
        rect metal3 [expr {$x - 0.165}] $py1 $px1 $py2
    } else {
        set x [expr {$width - 0.75}]
        rect metal2 $sx2 [expr {$source - 0.15}] [expr {$x + 0.15}] [expr {$source + 0.15}]
        rect metal2 $cx2 $cy1 [expr {$x + 0.15}] $cy2
        rect metal3 $px2 $py1 [expr {$x + 0.165}] $py2
    }
    rect metal2 [expr {$x - 0.15}] [expr {$source - 0.15}] [expr {$x + 0.15}] [expr {$bus + 0.25}]
    via2 $x $bus
}

# HOLD NODE SHIELDS
# A metal 2 line on VSS runs along each cell edge beside the HR and HS
# lines, from the ring's bottom side to above the capacitor ports, 0.2 um
# clear of each. Side by side the shields of two columns merge into one
# line between the HS line of one and the HR line of the other, so no hold
# node couples to its neighbour's, and each sees VSS at the same distance
# whether a column or the cell's surroundings lie beyond. The right shield
# meets the buffer drains on VSS, and the left one takes the ring's left
# side through metal 1 tabs at both ends.
set shieldtop [expr {max([lindex [dict get $hold HR] 3], [lindex [dict get $hold HS] 3]) + 1.0}]
set shieldbottom $ringbottom
rect metal2 0 $shieldbottom 0.4 $shieldtop
rect metal2 [expr {$width - 0.4}] $shieldbottom $width $shieldtop
foreach y [list [expr {$shieldbottom + 0.15}] [expr {$shieldtop - 0.2}]] {
    rect metal1 0 [expr {$y - 0.15}] [expr {$ringleft + $ringwidth}] [expr {$y + 0.15}]
    via1 0.2 $y
    rect metal1 [expr {$width - 0.4}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    via1 [expr {$width - 0.2}] $y
}

# The gate risers keep inside the GA bus, which starts at the well edge.
set gatex [expr {[snap [expr {$bufferx + $wellleft}]] + 0.36}]
foreach net {HR HS} port {GA GB} x [list $gatex [expr {$width - $gatex}]] {
    lassign [dict get $hold $net] px1 py1 px2 py2
    set gate [mid [dict get $buffer $port] y]
    rect metal3 [expr {min($x - 0.165, $px1)}] $py1 [expr {max($x + 0.165, $px2)}] $py2
    rect metal3 [expr {$x - 0.165}] $py1 [expr {$x + 0.165}] [expr {$gate + 0.165}]
    via2 $x $gate
}

# FOLLOWER OUTPUTS
# FR and FS rise over the buffer, 1 um inside the gate risers, from its
# lower source buses to the standing current drains and the select sources.
set followerx [expr {$gatex + 1.0}]
riser $followerx [mid [dict get $buffer SA] y] [mid [dict get $selectr S] y]
via2 $followerx [mid [dict get $standing OUT1] y]
riser [expr {$width - $followerx}] [mid [dict get $buffer SB] y] [mid [dict get $selects S] y]
via2 [expr {$width - $followerx}] [mid [dict get $standing OUT2] y]

# VDD
# One metal 1 bar along the top edge, with straps down to every n-tap ring.
rect metal1 0 $barbottom $width $top
# The right strap lands on the right side of the standing pair's ring,
# and its mirror image on the left takes the pair's source bus.
lassign [dict get $standing B] vx1 vy1 vx2 vy2
set right [expr {$standingx + $standingtapright - (($vx1 + $vx2) / 2.0 - $standingx - $standingtap)}]
set left [expr {$width - $right}]
strap $left [expr {[lindex [dict get $standing S] 1] - 0.05}] $top
strap $right $vy1 $top
via1 $left [mid [dict get $standing S] y]
foreach switch [list $selectr $selects] {
    lassign [dict get $switch B] sx1 sy1 sx2 sy2
    strap [expr {($sx1 + $sx2) / 2.0}] $sy1 $top
}
lassign [dict get $inverterp B] ix1 iy1 ix2 iy2
strap [expr {($ix1 + $ix2) / 2.0}] [expr {[lindex [dict get $inverterp S] 1] - 0.05}] $top
via1 [expr {($ix1 + $ix2) / 2.0}] [mid [dict get $inverterp S] y]

# VDD STRAPS
# MHOLD takes VDD from a metal 4 strap along the left edge, clear of the
# capacitor array's metal 4. A mirror image strap runs down the right edge
# so that VDD couples equally into HR and HS.
set strapx 1.55
set strapwidth 0.9
set clampsource [mid [dict get $clamp S] y]
set clampvia [expr {[lindex [dict get $clamp box] 0] + 0.4}]
set barmiddle [expr {($barbottom + $top) / 2.0}]
stack $clampvia $clampsource
rect metal4 [expr {$strapx - $strapwidth / 2.0}] [expr {$clampsource - 0.25}] \
    [expr {$clampvia + 0.25}] [expr {$clampsource + 0.25}]
foreach x [list $strapx [expr {$width - $strapx}]] {
    rect metal4 [expr {$x - $strapwidth / 2.0}] [expr {$clampsource - 0.25}] [expr {$x + $strapwidth / 2.0}] $top
    via1 $x $barmiddle
    stack $x $barmiddle
}

# The n-well ring meets both straps at its top corners.
set wellringy [expr {$innery2 + $welltap - $wellringwidth / 2.0}]
foreach x [list [expr {$innerx1 - $welltap + $wellringwidth / 2.0}] \
        [expr {$innerx2 + $welltap - $wellringwidth / 2.0}]] {
    rect metal1 [expr {$x - 0.2}] [expr {$wellringy - 0.2}] [expr {$x + 0.2}] [expr {$wellringy + 0.2}]
    via1 $x $wellringy
    stack $x $wellringy
}

# SELECT NFETS
# Each nfet's buses continue the pfet's, so FR and FS reach the nfet by
# the pfet's source bus and OUTR and OUTS by its drain bus.
foreach pfet [list $selectr $selects] nfet [list $selectrn $selectsn] {
    foreach port {S OUT1} {
        lassign [dict get $pfet $port] px1 py1 px2 py2
        lassign [dict get $nfet $port] nx1 ny1 nx2 ny2
        rect metal2 [expr {min($px2, $nx2)}] $py1 [expr {max($px1, $nx1)}] $py2
    }
}

# CSEL
# A metal 2 strap left of the inverter joins the gate buses of MINVP,
# MINVN and the nfets, whose own buses meet across their gap.
lassign [dict get $selectrn REF] gx1 gy1 gx2 gy2
rect metal2 $gx2 $gy1 [lindex [dict get $selectsn REF] 0] $gy2
set cselx [expr {[lindex [dict get $inverterp box] 0] - 0.42}]
set csel [list [expr {$cselx - 0.15}] $gy1 [expr {$cselx + 0.15}] [lindex [dict get $inverterp REF] 3]]
rect metal2 {*}$csel
foreach placed [list $invertern $inverterp] {
    lassign [dict get $placed REF] x1 y1 x2 y2
    rect metal2 $cselx $y1 [lindex [dict get $placed box] 0] $y2
}

# CSELB
# The inverter outputs join on a metal 2 strap right of the inverter,
# which goes on up to the select pfets' gate line across the column.
set selectgate [dict get $selectr REF]
rect metal2 [lindex [dict get $selectr box] 2] [lindex $selectgate 1] [lindex [dict get $selects box] 0] \
    [lindex $selectgate 3]
set cselbx [expr {[lindex [dict get $inverterp box] 2] + 0.42}]
rect metal2 [expr {$cselbx - 0.15}] [lindex [dict get $invertern OUT1] 1] [expr {$cselbx + 0.15}] \
    [lindex $selectgate 3]
foreach placed [list $invertern $inverterp] {
    lassign [dict get $placed OUT1] x1 y1 x2 y2
    rect metal2 [lindex [dict get $placed box] 2] $y1 $cselbx $y2
}

# VSS rises on metal 3 along the centre line from the ring's top side to a
# metal 1 bridge between the nfets' inner tap columns, which mirror the
# outer ones that carry the B label.
set tapreach [expr {[lindex [dict get $surveys column_select_n B] 2] - [lindex [dict get $surveys column_select_n box] 0]}]
set bridgey [expr {$selecty + ($tapbottom + $taptop) / 2.0}]
rect metal1 [expr {[lindex [dict get $selectrn box] 2] - $tapreach}] [expr {$bridgey - 0.2}] \
    [expr {[lindex [dict get $selectsn box] 0] + $tapreach}] [expr {$bridgey + 0.2}]
set vssy [expr {$ringtop + 0.1}]
strap $centre [expr {$ringtop - $ringwidth}] [expr {$vssy + 0.2}]
foreach y [list $vssy $bridgey] {
    via1 $centre $y
    rect metal2 [expr {$centre - 0.2}] [expr {$y - 0.2}] [expr {$centre + 0.2}] [expr {$y + 0.2}]
}
via2 $centre $bridgey
riser $centre $vssy [mid [dict get $invertern S] y]

# MINVN's source bus takes the riser's top, and its tap a strap down to
# that bus.
lassign [dict get $invertern B] nx1 ny1 nx2 ny2
set strapn [expr {($nx1 + $nx2) / 2.0}]
set sourcen [mid [dict get $invertern S] y]
strap $strapn [expr {$sourcen - 0.2}] $ny2
via1 $strapn $sourcen
rect metal2 [expr {$strapn - 0.215}] [expr {$sourcen - 0.15}] [expr {$strapn + 0.215}] [expr {$sourcen + 0.15}]

# OUTPUTS
foreach switch [list $selectr $selects] x {5.0 15.0} {
    set drain [mid [dict get $switch OUT1] y]
    rect metal3 [expr {$x - 0.165}] [expr {$drain - 0.165}] [expr {$x + 0.165}] $top
    via2 $x $drain
}

# PORTS
set index 0
port_label COL metal3 [list [expr {$centre - 0.165}] 0 [expr {$centre + 0.165}] 0.4] [incr index]
port_label NBIAS metal2 [dict get $load REF] [incr index]
port_label PBIAS metal2 [dict get $standing REF] [incr index]
port_label SHR metal2 [dict get $sampler REF] [incr index]
port_label SHS metal2 [dict get $samples REF] [incr index]
port_label CSEL metal2 $csel [incr index]
port_label HOLD metal2 [dict get $clamp REF] [incr index]
port_label CB metal2 [dict get $crowbar REF] [incr index]
port_label VDD metal1 [list 0 $barbottom 0.5 $top] [incr index]
port_label VSS metal1 [list $ringleft $ringbottom [expr {$ringleft + $ringwidth}] \
    [expr {$ringbottom + 0.5}]] [incr index]
port_label OUTR metal3 [list 4.835 [expr {$top - 0.4}] 5.165 $top] [incr index]
port_label OUTS metal3 [list 14.835 [expr {$top - 0.4}] 15.165 $top] [incr index]

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "column size %.3f x %.3f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
save column
cd $root
gds write build/gds/column.gds
quit -noprompt
