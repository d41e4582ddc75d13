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
build column_hold caparray w [size hold w] l [size hold l] rows [size hold units] cols 2 spacing 0.84 \
    pattern [lrepeat [size hold units] RS] \
    nets {R HR S HS} bottom VSS dummy ends dummy_net VSS
build column_buffer diffpair device [size buffer device] w [size buffer w] l [size buffer l] fingers 2 rows 2 dummies 0 source split well source
build column_standing mirror device [size bus_load device] w [size bus_load reference_w] l [size bus_load l] \
    ratio {1 1 1} dummies 0 rows 2 reference external
build column_select mirror device [size select device] w [size select w] l [size select l] ratio {1 1} dummies 0 reference external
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
# The ring's right side must keep 0.76 um from the buffer's n-taps
# (diff/tap.20), which is 0.43 um from the buffer's wells, and so lies on
# the cell edge. The left side runs under the buffer's metal 2 combs,
# 0.5 um in from the edge. Its contacts then keep their spacing to the
# neighbouring column's ring, and the notch that Magic leaves in the
# merged thick-oxide area at the ring's lower left corner is 0.73 um wide
# (hvi.2a needs 0.7).
set ringwidth 0.23
set ringleft 0.5
set innerleft [expr {$ringleft + $ringwidth}]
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

# HOLD CAPACITORS
# CR is the left unit column and CS the right one.
set holdinfo [dict get $surveys column_hold]
lassign [dict get $holdinfo box] hx1 hy1 hx2 hy2
set holdx [expr {$centre - ($hx2 - $hx1) / 2.0}]
set holdy [expr {[lindex [dict get $sampler box] 3] + 1.0}]
set hold [place column_hold $holdx $holdy]

# BUFFER PAIR
set buffery [expr {[lindex [dict get $hold box] 3] + 0.6}]
set buffer [place column_buffer 0 $buffery]
lassign [dict get $buffer box] bx1 by1 bx2 by2

# P-TAP RING
set innertop [expr {$by2 + 0.3}]
set innerright [expr {$width - $ringwidth}]
if {$innerright < $bx2 + 0.43} {
    error "column: the buffer and its p-tap ring need [snap [expr {$bx2 + 0.43 + $ringwidth}]] um"
}
set ring [meadow::guardring kind ptap voltage 5.0 width $ringwidth net VSS name column_ring \
    inner [list $innerleft [snap $innerbottom] [snap $innerright] [snap $innertop]]]
load $ring -silent
save $ring
load column -silent
box values 0 0 0 0
getcell $ring child 0 0 parent 0 0
set ringtop [expr {$innertop + $ringwidth}]

# INVERTER, STANDING CURRENT AND SELECT
# The inverter sits by the ring, so MINVN reaches VSS on metal 1, and
# MINVP lines its n-tap strap up with the left strap of the standing
# current pair above it.
set rowy [expr {$ringtop + 0.6}]
set standinginfo [dict get $surveys column_standing]
set standingwidth [lindex [dict get $standinginfo box] 2]
set standingx [expr {$centre - $standingwidth / 2.0}]
set inverterp [place column_inverter_p $standingx $rowy]
set invertern [place column_inverter_n [expr {[lindex [dict get $inverterp box] 2] + 0.665}] $rowy]
set rowtop [expr {max([lindex [dict get $inverterp box] 3], [lindex [dict get $invertern box] 3])}]

set standing [place column_standing $standingx [expr {$rowtop + 3.1}]]

# The standing current well is carried out to both cell edges, where it
# merges with the neighbouring column's, because two 5 V wells closer
# than 2 um are refused.
load column_standing -silent
select top cell
select area nwell
lassign [select bbox] wx1 wy1 wx2 wy2
select clear
load column -silent
set wy1 [expr {$wy1 * 0.005 + [lindex [dict get $standing box] 1]}]
set wy2 [expr {$wy2 * 0.005 + [lindex [dict get $standing box] 1]}]
rect nwell 0 $wy1 [expr {$standingx + $wx1 * 0.005 + 0.5}] $wy2
rect nwell [expr {$standingx + $wx2 * 0.005 - 0.5}] $wy1 $width $wy2

set selectinfo [dict get $surveys column_select]
set selectwidth [lindex [dict get $selectinfo box] 2]
set selecty [expr {[lindex [dict get $standing box] 3] + 2.6}]
set selectr [place column_select 4.5 $selecty]
set selects [place column_select [expr {$width - 4.5 - $selectwidth}] $selecty h]
set selecttop [lindex [dict get $selectr box] 3]

set barbottom [expr {$selecttop + 0.6}]
set top [expr {$barbottom + 0.5}]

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

lassign [dict get $hold VSS] tx1 ty1 tx2 ty2
set tab [expr {($ty1 + $ty2) / 2.0}]
strap $centre $ringbottom [expr {$tab + 0.2}]
rect metal1 [expr {$centre - 0.4}] [expr {$tab - 0.2}] [expr {$centre + 0.4}] [expr {$tab + 0.2}]
rect metal2 [expr {$centre - 0.4}] [expr {$tab - 0.2}] [expr {$centre + 0.4}] [expr {$tab + 0.2}]
via1 [expr {$centre - 0.19}] $tab
via2 [expr {$centre + 0.21}] $tab

set drains {}
foreach port {DA DB} {
    lappend drains [mid [dict get $buffer $port] y]
}
rect metal1 [expr {$bx2 - 0.55}] [expr {[tcl::mathfunc::min {*}$drains] - 0.2}] \
    [expr {$innerright + $ringwidth}] [expr {[tcl::mathfunc::max {*}$drains] + 0.2}]
foreach y $drains {
    via1 [expr {$bx2 - 0.34}] $y
}

# HOLD NODES
# HR and HS run down to their switches on metal 2 under the capacitor
# array, and up to the buffer gates on metal 3 over the buffer.
foreach switch [list $sampler $samples] net {HR HS} side {left right} {
    set source [mid [dict get $switch S] y]
    lassign [dict get $hold $net] px1 py1 px2 py2
    set bus [expr {($py1 + $py2) / 2.0}]
    lassign [dict get $switch S] sx1 sy1 sx2 sy2
    if {$side eq "left"} {
        set x 0.75
        rect metal2 [expr {$x - 0.15}] [expr {$source - 0.15}] $sx1 [expr {$source + 0.15}]
        rect metal3 [expr {$x - 0.165}] $py1 $px1 $py2
    } else {
        set x [expr {$width - 0.75}]
        rect metal2 $sx2 [expr {$source - 0.15}] [expr {$x + 0.15}] [expr {$source + 0.15}]
        rect metal3 $px2 $py1 [expr {$x + 0.165}] $py2
    }
    rect metal2 [expr {$x - 0.15}] [expr {$source - 0.15}] [expr {$x + 0.15}] [expr {$bus + 0.25}]
    via2 $x $bus
}
# The GA bus starts at the well edge, so HR steps right before it rises.
foreach net {HR HS} port {GA GB} x [list 3.2 [expr {$width - 3.2}]] {
    lassign [dict get $hold $net] px1 py1 px2 py2
    set gate [mid [dict get $buffer $port] y]
    rect metal3 [expr {min($x - 0.165, $px1)}] $py1 [expr {max($x + 0.165, $px2)}] $py2
    rect metal3 [expr {$x - 0.165}] $py1 [expr {$x + 0.165}] [expr {$gate + 0.165}]
    via2 $x $gate
}

# FOLLOWER OUTPUTS
# FR and FS rise over the buffer from its lower source buses to the
# standing current drains and the select sources.
riser 6.0 [mid [dict get $buffer SA] y] [mid [dict get $selectr S] y]
via2 6.0 [mid [dict get $standing OUT1] y]
riser 14.0 [mid [dict get $buffer SB] y] [mid [dict get $selects S] y]
via2 14.0 [mid [dict get $standing OUT2] y]

# VDD
# One metal 1 bar along the top edge, with straps down to every n-tap ring.
rect metal1 0 $barbottom $width $top
# The standing pair's tap columns lie further in than MINVP's, so the
# straps keep MINVP's line and the right one lands on the pair's ring.
lassign [dict get $standing B] vx1 vy1 vx2 vy2
lassign [dict get $inverterp B] ix1 iy1 ix2 iy2
set left [expr {($ix1 + $ix2) / 2.0}]
set right [expr {$width - $left}]
strap $left [expr {[lindex [dict get $inverterp S] 1] - 0.05}] $top
strap $right $vy1 $top
via1 $left [mid [dict get $standing S] y]
via1 $left [mid [dict get $inverterp S] y]
foreach switch [list $selectr $selects] {
    lassign [dict get $switch B] sx1 sy1 sx2 sy2
    strap [expr {($sx1 + $sx2) / 2.0}] $sy1 $top
}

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

# INVERTER
lassign [dict get $invertern B] nx1 ny1 nx2 ny2
set strapn [expr {($nx1 + $nx2) / 2.0}]
set sourcen [mid [dict get $invertern S] y]
strap $strapn [expr {$ringtop - 0.1}] $ny2
via1 $strapn $sourcen
rect metal2 [expr {$strapn - 0.215}] [expr {$sourcen - 0.15}] [expr {$strapn + 0.215}] [expr {$sourcen + 0.15}]

set gap [expr {([lindex [dict get $inverterp box] 2] + [lindex [dict get $invertern box] 0]) / 2.0}]
set output [mid [dict get $inverterp OUT1] y]
rect metal2 [lindex [dict get $inverterp box] 2] [expr {$output - 0.15}] \
    [lindex [dict get $invertern box] 0] [expr {$output + 0.15}]

set gatep [mid [dict get $inverterp REF] y]
set gaten [mid [dict get $invertern REF] y]
rect metal2 [lindex [dict get $inverterp box] 2] [expr {$gatep - 0.15}] [expr {$gap + 0.15}] [expr {$gatep + 0.15}]
rect metal2 [expr {$gap - 0.15}] [expr {$gaten - 0.15}] [expr {$gap + 0.15}] [expr {$gatep + 0.15}]
rect metal2 [expr {$gap - 0.15}] [expr {$gaten - 0.15}] [lindex [dict get $invertern box] 0] [expr {$gaten + 0.15}]

# CSELB
# The select gates are joined across the column and fed from the
# inverter output on metal 3.
set selectgate [mid [dict get $selectr REF] y]
set feed [expr {[lindex [dict get $selectr box] 0] - 0.75}]
rect metal2 [expr {$feed - 0.2}] [expr {$selectgate - 0.15}] [lindex [dict get $selects box] 0] \
    [expr {$selectgate + 0.15}]
rect metal2 [expr {$feed - 0.2}] [expr {$output - 0.15}] [expr {$feed + 0.2}] [expr {$output + 0.15}]
riser $feed $output $selectgate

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
port_label CSEL metal2 [list [expr {$gap - 0.15}] [expr {$gaten - 0.15}] [expr {$gap + 0.15}] \
    [expr {$gatep + 0.15}]] [incr index]
port_label HOLD metal2 [dict get $clamp REF] [incr index]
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
