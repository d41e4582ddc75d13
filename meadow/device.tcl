namespace eval ::meadow {
    variable fingerlayers {
        nfet_g5v0d10v5 {diff mvndiff contact mvndc tap mvpsd tapcontact mvpsc well {}
            tapgap 0.37 stripe 0.35 model sky130_fd_pr__nfet_g5v0d10v5}
        pfet_g5v0d10v5 {diff mvpdiff contact mvpdc tap mvnsd tapcontact mvnsc well nwell
            tapgap 0.27 stripe 0.29 model sky130_fd_pr__pfet_g5v0d10v5}
    }

    # FINGER ROW RULES
    # Lengths in um. Where the nfet and pfet rules differ the larger value
    # is used, so one drawing serves both. Only the gap from diffusion to
    # the tap ring is kept per device (tapgap above), and so is the width
    # of a tap stripe inside a row, because HVNTM stops 0.185 um short of
    # a tap on both sides and its gap over an nfet's stripe must reach
    # 0.7 um (hvntm.2).
    variable fingerrules {
        wmin 0.42            lmin 0.5
        wmax 100             lmax 100
        inset 0.06           end 0.29
        breakgap 0.30
        ring 0.29            ringtop 0.65
        wellmargin 0.33      wellgap 2.0
        polyend 0.13         pcbottom 0.235
        pctop 0.405          polytop 0.485
        pitch 0.50           clearance 0.45
        reach 14.5
    }

    # Paint order. Metal goes down before its contact so that the contact
    # is never painted over.
    variable paintorder {
        nwell mvndiff mvpdiff mvpsd mvnsd poly locali
        mvndc mvpdc mvpsc mvnsc pc metal1 mcon metal2 via1 metal3 via2
    }
}

# GRID
proc ::meadow::FingerSnap {microns} {
    return [expr {round(floor($microns / 0.005 + 1e-6)) * 0.005}]
}

proc ::meadow::FingerGrid {type key value} {
    set steps [expr {$value / 0.005}]
    if {abs($steps - round($steps)) > 1e-6} {
        Fail $type "$key $value is not on the 0.005 um grid"
    }
    return $value
}

# SIZE CHECK
# W and L run from the 5 V minimums (0.42 um and 0.5 um) up to 100 um. The
# kit's model bins end at L 20.2 um, so a longer gate draws clean but
# cannot be simulated (listed miss device-model-long-l).
proc ::meadow::FingerSize {type parameters} {
    variable fingerrules
    dict set parameters device [Device $type [dict get $parameters device]]
    foreach key {w l} {
        set value [Number $type $key [dict get $parameters $key] [dict get $fingerrules ${key}min]]
        set most [dict get $fingerrules ${key}max]
        if {$value > $most} {
            Fail $type "$key $value is above the maximum of $most"
        }
        dict set parameters $key [FingerGrid $type $key $value]
    }
    return $parameters
}

proc ::meadow::FingerDummies {type value} {
    if {[regexp {^-[0-9]+$} $value]} {
        Fail $type "dummies $value is negative"
    }
    return [Whole $type dummies $value]
}

proc ::meadow::FingerModel {device} {
    variable fingerlayers
    return [dict get $fingerlayers $device model]
}

# BREAKS
# A finger is {gate source drain group dummy} and may be flipped. For the
# fewest diffusion breaks in one row the result gives, for each gap between
# neighbouring fingers, 0 (shared diffusion), 1 (break) or 2 (new group).
proc ::meadow::FingerBreaks {row} {
    set count [llength $row]
    set cost {0 0}
    set back {}
    for {set i 1} {$i < $count} {incr i} {
        set previous [lindex $row [expr {$i - 1}]]
        set finger [lindex $row $i]
        set next {}
        set choice {}
        foreach orientation {0 1} {
            set best ""
            foreach before {0 1} {
                set step [FingerStep $previous $before $finger $orientation]
                set total [expr {[lindex $cost $before] + ($step > 0)}]
                if {$best eq "" || $total < $best} {
                    set best $total
                    set from $before
                }
            }
            lappend next $best
            lappend choice $from
        }
        set cost $next
        lappend back $choice
    }

    set orientation [expr {[lindex $cost 1] < [lindex $cost 0]}]
    set breaks {}
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set before [lindex $back [expr {$i - 1}] $orientation]
        set step [FingerStep [lindex $row [expr {$i - 1}]] $before [lindex $row $i] $orientation]
        set breaks [linsert $breaks 0 $step]
        set orientation $before
    }
    return $breaks
}

proc ::meadow::FingerStep {left leftorientation right rightorientation} {
    if {[lindex $left 3] ne [lindex $right 3]} {
        return 2
    }
    if {[FingerNet $left $leftorientation right] ne [FingerNet $right $rightorientation left]} {
        return 1
    }
    return 0
}

# Orientation 0 puts the source on the left.
proc ::meadow::FingerNet {finger orientation side} {
    lassign $finger gate source drain
    if {($side eq "left") == ($orientation == 0)} {
        return $source
    }
    return $drain
}

# Orients the fingers of one diffusion island so that neighbours share
# their diffusion, with the source on the left of the first finger where
# that works.
proc ::meadow::FingerOrient {fingers} {
    foreach start {0 1} {
        set orientations [list $start]
        set right [FingerNet [lindex $fingers 0] $start right]
        foreach finger [lrange $fingers 1 end] {
            lassign $finger gate source drain
            if {$source eq $right} {
                lappend orientations 0
                set right $drain
            } elseif {$drain eq $right} {
                lappend orientations 1
                set right $source
            } else {
                set orientations {}
                break
            }
        }
        if {$orientations ne ""} {
            return $orientations
        }
    }
    error "meadow: fingers \"$fingers\" cannot share one diffusion"
}

# Shared by every row and mirrored about the centre, so that each finger
# sits at the same x in both rows and each device's fingers are placed
# symmetrically.
proc ::meadow::RowBreaks {rows} {
    set count [llength [lindex $rows 0]]
    set breaks [lrepeat [expr {$count - 1}] 0]
    foreach row $rows {
        set index 0
        foreach kind [FingerBreaks $row] {
            if {$kind > [lindex $breaks $index]} {
                lset breaks $index $kind
            }
            incr index
        }
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set mirror [expr {$count - 2 - $i}]
        set kind [expr {max([lindex $breaks $i], [lindex $breaks $mirror])}]
        lset breaks $i $kind
        lset breaks $mirror $kind
    }
    return $breaks
}

# Nets in the order of the port list, then any others by name
proc ::meadow::FingerPortOrder {nets ports} {
    set ordered {}
    foreach port $ports {
        if {$port in $nets} {
            lappend ordered $port
        }
    }
    foreach net [lsort $nets] {
        if {$net ni $ordered} {
            lappend ordered $net
        }
    }
    return $ordered
}

# Tracks of one zone from the row outwards: nets with a single track
# first, then joined nets from the innermost comb out
proc ::meadow::FingerZoneOrder {nets joined} {
    set single {}
    foreach net $nets {
        if {$net ni $joined} {
            lappend single $net
        }
    }
    set combed {}
    foreach net $joined {
        if {$net in $nets} {
            lappend combed $net
        }
    }
    return [concat $single $combed]
}

proc ::meadow::RowY {frame y} {
    lassign $frame base flip
    return [expr {$flip ? $base - $y : $base + $y}]
}

# Row shapes to cell coordinates. A wire is {wire x y track} and runs on
# metal 1 from y to the bus at track.
proc ::meadow::RowShapes {frame shapes} {
    set result {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq "wire"} {
            lassign $shape kind x y track
            lappend result [list wire $x [RowY $frame $y] $track]
            continue
        }
        lassign $shape layer x1 y1 x2 y2
        set a [RowY $frame $y1]
        set b [RowY $frame $y2]
        lappend result [list $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]]
    }
    return $result
}

# TAP RING
# Tap diffusion around an inner box, contacted and strapped on local
# interconnect all round. With metal set, each side also carries metal 1
# (layers sideleft and sideright mark them for the port label and for the
# join between rows).
proc ::meadow::FingerRing {layer x1 y1 x2 y2 width metal} {
    set tap [dict get $layer tap]
    set contact [dict get $layer tapcontact]
    set half [expr {($width - 0.17) / 2.0}]
    set a [expr {$x1 - $width}]
    set b [expr {$x2 + $width}]
    set c [expr {$y1 - $width}]
    set d [expr {$y2 + $width}]
    set shapes {}

    lappend shapes [list $tap $a $c $b $y1] [list $tap $a $y2 $b $d]
    lappend shapes [list $tap $a $y1 $x1 $y2] [list $tap $x2 $y1 $b $y2]

    lappend shapes [list $contact $x1 [expr {$c + $half}] $x2 [expr {$y1 - $half}]]
    lappend shapes [list $contact $x1 [expr {$y2 + $half}] $x2 [expr {$d - $half}]]
    lappend shapes [list $contact [expr {$a + $half}] [expr {$y1 + 0.12}] [expr {$x1 - $half}] [expr {$y2 - 0.12}]]
    lappend shapes [list $contact [expr {$x2 + $half}] [expr {$y1 + 0.12}] [expr {$b - $half}] [expr {$y2 - 0.12}]]

    set left [expr {$a + $half}]
    set right [expr {$b - $half}]
    set lower [expr {$c + $half}]
    set upper [expr {$d - $half}]
    lappend shapes [list locali $left $lower $right [expr {$lower + 0.17}]]
    lappend shapes [list locali $left [expr {$upper - 0.17}] $right $upper]
    lappend shapes [list locali $left $lower [expr {$left + 0.17}] $upper]
    lappend shapes [list locali [expr {$right - 0.17}] $lower $right $upper]

    if {$metal} {
        foreach x [list $left [expr {$right - 0.17}]] side {sideleft sideright} {
            set box [list [expr {$x - 0.03}] [expr {$y1 + 0.06}] [expr {$x + 0.2}] [expr {$y2 - 0.06}]]
            lappend shapes [list mcon $x [expr {$y1 + 0.12}] [expr {$x + 0.17}] [expr {$y2 - 0.12}]]
            lappend shapes [list metal1 {*}$box] [list $side {*}$box]
        }
    }
    return $shapes
}

# Tap stripe across one row, joined to the ring at both ends
proc ::meadow::FingerStripe {layer x y1 y2 ring} {
    set width [dict get $layer stripe]
    set inset [expr {($width - 0.17) / 2.0}]
    set lower [expr {$y1 - ($ring + 0.17) / 2.0}]
    set upper [expr {$y2 + ($ring + 0.17) / 2.0}]
    return [list [list [dict get $layer tap] $x $y1 [expr {$x + $width}] $y2] \
        [list [dict get $layer tapcontact] [expr {$x + $inset}] [expr {$y1 + 0.12}] \
            [expr {$x + $width - $inset}] [expr {$y2 - 0.12}]] \
        [list locali [expr {$x + $inset}] $lower [expr {$x + $inset + 0.17}] $upper]]
}

# GATE CONTACT
# Magic writes NPC as the gate contact's cuts (0.17 um at a 0.34 um pitch,
# centred) grown by 0.1 um, and closes gaps up to 0.26 um. Neighbours that
# share a diffusion then leave l + 0.26 - 0.34 n between their NPC, which
# is 0.265 um, under npc.2's 0.27 um, whenever l = 0.34 n + 0.005 um. The
# contact is narrowed there by 0.01 um a side, which drops one cut and
# opens the gap to 0.605 um.
proc ::meadow::FingerContactInset {l} {
    set cuts [expr {int(floor(($l - 0.16 + 0.17) / 0.34 + 1e-9))}]
    set gap [expr {$l + 0.26 - 0.34 * $cuts}]
    if {$gap > 0.26 + 1e-9 && $gap < 0.27 - 1e-9} {
        return 0.09
    }
    return 0.08
}

# LATCH-UP TAPS
# Magic's full rules (LU.2, LU.3) want every diffusion within 14.915 um of
# a tap contact, and reach takes 0.415 um off that. While the ring's top
# and bottom sides reach the middle of the diffusion nothing is added.
# Past that width, walking the row from the left, a gap gets a tap stripe
# when the next finger would end out of reach of the last tap, and the
# list is made symmetric so that matched fingers keep their centroid.
# Returns the gap indices, counted as in breaks.
proc ::meadow::FingerTaps {device w l breaks} {
    variable fingerlayers
    variable fingerrules
    dict with fingerrules {}
    set tapgap [dict get $fingerlayers $device tapgap]
    set stripe [dict get $fingerlayers $device stripe]
    set half [expr {($ring - 0.17) / 2.0}]
    if {$w + $tapgap + $ringtop + 2 * $half <= 2 * $reach} {
        return {}
    }

    set taps {}
    set last [expr {-$tapgap - $half}]
    set gate $end
    set index 0
    foreach kind $breaks {
        set right [expr {$gate + $l + $end}]
        switch $kind {
            0 {set next [expr {$right + $l}]}
            1 {set next [expr {$right + $breakgap + $end + $l}]}
            default {
                set gate [expr {$right + 2 * ($tapgap + $ring + $wellmargin) + $wellgap + $end}]
                set last [expr {$gate - $end - $tapgap - $half}]
                incr index
                continue
            }
        }
        if {$next + $end - $last > $reach} {
            lappend taps $index
            set last [expr {$right + $tapgap + ($stripe + 0.17) / 2.0}]
            set gate [expr {$right + 2 * $tapgap + $stripe + $end}]
        } else {
            set gate [expr {$next - $l}]
        }
        incr index
    }

    set count [llength $breaks]
    foreach index $taps {
        lappend taps [expr {$count - 1 - $index}]
    }
    return [lsort -integer -unique $taps]
}

# FINGER ROWS
# Draws one or two rows of fingers of one device into the current cell.
# Every row has the same number of fingers, and the second is mirrored
# about the gate buses. Each well group gets its own tap ring, whose net
# groups gives, and every port is labelled on its bus or ring. wells is
# shared (one n-well round every group) or group (an n-well per group).
# Returns the cell's width and height in um.
proc ::meadow::FingerRows {device w l rows groups wells ports} {
    variable fingerlayers
    variable fingerrules
    set layer [dict get $fingerlayers $device]
    dict with fingerrules {}
    set well [dict get $layer well]
    set tapgap [dict get $layer tapgap]
    set margin [expr {$well eq "" ? 0 : $wellmargin}]
    set count [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $count} {
            error "meadow: rows of unequal length"
        }
    }

    # PLACEMENT
    # A gap listed in taps gets a tap stripe of the ring's own kind, which
    # ends the diffusion on both sides like a break.
    set breaks [RowBreaks $rows]
    set taps [FingerTaps $device $w $l $breaks]
    set wellbreak [expr {2 * ($tapgap + $ring + $wellmargin) + $wellgap}]
    set gates {}
    set islands {}
    set stripes {}
    set x 0
    set start 0
    for {set i 0} {$i < $count} {incr i} {
        if {$i == $start} {
            set left $x
            lappend gates [expr {$x + $end}]
        } else {
            lappend gates [expr {[lindex $gates end] + $l + $end}]
        }
        set kind [expr {$i < $count - 1 ? [lindex $breaks $i] : 3}]
        if {$kind < 2 && $i in $taps} {
            set kind 4
        }
        if {$kind > 0} {
            set right [expr {[lindex $gates end] + $l + $end}]
            lappend islands [list $start $i $left $right]
            switch $kind {
                2 {set x [expr {$right + $wellbreak}]}
                4 {
                    lappend stripes [expr {$right + $tapgap}]
                    set x [expr {$right + 2 * $tapgap + [dict get $layer stripe]}]
                }
                default {set x [expr {$right + $breakgap}]}
            }
            set start [expr {$i + 1}]
        }
    }
    set centre [FingerSnap [expr {$l / 2.0}]]

    # DIFFUSIONS AND RINGS
    # A diffusion is {x net active group}. It is active when it touches a
    # finger that is not a dummy.
    set diffusions {}
    set rings {}
    foreach row $rows {
        set rowdiffusions {}
        foreach island $islands {
            lassign $island first last left right
            set fingers [lrange $row $first $last]
            set orientations [FingerOrient $fingers]
            set finger [lindex $fingers 0]
            lappend rowdiffusions [list [expr {$left + $inset + 0.085}] \
                [FingerNet $finger [lindex $orientations 0] left] [expr {![lindex $finger 4]}] \
                [lindex $finger 3]]
            for {set i $first} {$i <= $last} {incr i} {
                set finger [lindex $row $i]
                set active [expr {![lindex $finger 4] || ($i < $last && ![lindex $row [expr {$i + 1}] 4])}]
                lappend rowdiffusions [list [expr {[lindex $gates $i] + $l + $inset + 0.085}] \
                    [FingerNet $finger [lindex $orientations [expr {$i - $first}]] right] \
                    $active [lindex $finger 3]]
            }
        }
        lappend diffusions $rowdiffusions

        set rowrings {}
        set first 0
        for {set i 1} {$i <= $count} {incr i} {
            if {$i < $count && [lindex $row $i 3] eq [lindex $row $first 3]} continue
            set left ""
            foreach island $islands {
                lassign $island a b islandleft islandright
                if {$a >= $first && $b < $i} {
                    if {$left eq ""} {
                        set left $islandleft
                    }
                    set right $islandright
                }
            }
            set group [lindex $row $first 3]
            lappend rowrings [list $group [dict get $groups $group] \
                [expr {$left - $tapgap}] [expr {$right + $tapgap}]]
            set first $i
        }
        lappend rings $rowrings
    }

    # BUS TRACKS
    # Sources and drains run on buses below the first row and above the
    # second. Gates run between the rows: the first gate net on one shared
    # track, any other on a track at each side, so that vertical wires of
    # the two rows never overlap. A net with more than one track is joined
    # by a metal 2 comb at the left, the shorter spans inside, so that no
    # bus crosses another net's comb. More than two rows are stacked as
    # such pairs, with a lone row on top when the count is odd.
    set zones [dict create]
    set rownumber 0
    foreach row $rows {
        set pair [expr {$rownumber / 2}]
        dict lappend zones sd$rownumber
        dict lappend zones pair$pair
        foreach finger $row {
            lassign $finger gate source drain group dummy
            if {$dummy} continue
            dict lappend zones sd$rownumber $source $drain
            dict lappend zones pair$pair $gate
        }
        incr rownumber
    }
    dict for {zone nets} $zones {
        dict set zones $zone [FingerPortOrder [lsort -unique $nets] $ports]
    }
    set pairs [expr {([llength $rows] + 1) / 2}]
    set middles {}
    set sidenets {}
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set gatenets [dict get $zones pair$pair]
        if {2 * $pair + 1 < [llength $rows]} {
            lappend middles [lindex $gatenets 0]
            foreach net [lrange $gatenets 1 end] {
                if {$net ni $sidenets} {
                    lappend sidenets $net
                }
            }
        } else {
            lappend middles ""
        }
    }
    set bused [concat {*}[dict values $zones]]

    set joined $sidenets
    foreach net [FingerPortOrder [lsort -unique $bused] $ports] {
        if {$net in $joined} continue
        if {[llength [lsearch -all -exact $bused $net]] > 1} {
            lappend joined $net
        }
    }

    set bottom [expr {-($tapgap + $ring + $margin)}]
    set top [expr {$w + $ringtop + $ring + $margin}]
    set tracks {}
    set frames {}
    set shift 0
    for {set pair 0} {$pair < $pairs} {incr pair} {
        set lower [expr {2 * $pair}]
        set upper [expr {$lower + 1}]
        set below [FingerZoneOrder [dict get $zones sd$lower] $joined]

        # next pair clear of the last one's buses and well
        if {$pair > 0} {
            set shift [expr {$ceiling + $clearance - $bottom}]
            if {[llength $below] > 0} {
                set shift [expr {$shift + 0.35 + ([llength $below] - 1) * $pitch}]
            }
            if {$wells eq "group"} {
                set shift [expr {max($shift, $welltop + $wellgap - $bottom)}]
            }
        }

        set y [expr {$shift + $bottom - $clearance}]
        foreach net $below {
            lappend tracks [list $net sd$lower $y]
            set y [expr {$y - $pitch}]
        }
        set gatenets [dict get $zones pair$pair]
        set y [expr {$shift + $top + $clearance}]
        if {$upper >= [llength $rows]} {
            foreach net [FingerZoneOrder $gatenets $joined] {
                lappend tracks [list $net gate$lower $y]
                set y [expr {$y + $pitch}]
            }
            lappend frames [list $shift 0]
            set ceiling [expr {max($y - $pitch + 0.15, $shift + $top)}]
            set welltop [expr {$shift + $top}]
            continue
        }
        set middle [lindex $middles $pair]
        set outward [FingerZoneOrder [lrange $gatenets 1 end] $joined]
        foreach net [lreverse $outward] {
            lappend tracks [list $net gate$lower $y]
            set y [expr {$y + $pitch}]
        }
        lappend tracks [list $middle mid$pair $y]
        foreach net $outward {
            set y [expr {$y + $pitch}]
            lappend tracks [list $net gate$upper $y]
        }
        set gap [expr {$y + $clearance - $shift - $top}]
        if {$wells eq "group" && $gap < $wellgap} {
            set gap $wellgap
        }
        set base [expr {2 * $top + $gap}]
        lappend frames [list $shift 0] [list [expr {$shift + $base}] 1]
        set welltop [expr {$shift + $base - $bottom}]
        set ceiling $welltop
        set y [expr {$welltop + $clearance}]
        foreach net [FingerZoneOrder [dict get $zones sd$upper] $joined] {
            lappend tracks [list $net sd$upper $y]
            set ceiling [expr {$y + 0.15}]
            set y [expr {$y + $pitch}]
        }
    }

    # ROWS
    set pcinset [FingerContactInset $l]
    set shapes {}
    set rownumber 0
    foreach row $rows frame $frames rowdiffusions $diffusions rowrings $rings {
        set local {}
        foreach island $islands {
            lassign $island first last left right
            lappend local [list [dict get $layer diff] $left 0 $right $w]
        }

        # gates
        set pair [expr {$rownumber / 2}]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $row $i] net source drain group dummy
            set x1 [lindex $gates $i]
            set x2 [expr {$x1 + $l}]
            lappend local [list poly $x1 -$polyend $x2 [expr {$w + $polytop}]]
            lappend local [list pc [expr {$x1 + $pcinset}] [expr {$w + $pcbottom}] \
                [expr {$x2 - $pcinset}] [expr {$w + $pctop}]]
            lappend local [list locali $x1 [expr {$w + $pcbottom}] $x2 [expr {$w + $pctop}]]
            if {$dummy} {
                lappend local [list locali $x1 [expr {$w + $pcbottom}] $x2 \
                    [expr {$w + $ringtop + $ring - 0.06}]]
                continue
            }
            lappend local [list mcon [expr {$x1 + 0.08}] [expr {$w + $pcbottom}] \
                [expr {$x2 - 0.08}] [expr {$w + $pctop}]]
            lappend local [list metal1 [expr {$x1 + 0.02}] [expr {$w + $pcbottom - 0.03}] \
                [expr {$x2 - 0.02}] [expr {$w + $pctop + 0.03}]]
            lappend local [list wire [expr {$x1 + $centre}] [expr {$w + $pcbottom - 0.03}] \
                [FingerTrack $tracks $net gate$rownumber [lindex $middles $pair] mid$pair]]
        }

        # sources and drains
        foreach diffusion $rowdiffusions {
            lassign $diffusion x net active group
            set x1 [expr {$x - 0.085}]
            set x2 [expr {$x + 0.085}]
            lappend local [list [dict get $layer contact] $x1 $inset $x2 [expr {$w - $inset}]]
            lappend local [list locali $x1 [expr {$inset - 0.08}] $x2 [expr {$w - $inset + 0.08}]]
            if {$net eq [dict get $groups $group]} {
                lappend local [list locali $x1 [expr {-$tapgap - $ring + 0.06}] $x2 $inset]
            }
            if {!$active} continue
            lappend local [list mcon $x1 $inset $x2 [expr {$w - $inset}]]
            lappend local [list metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $w]
            lappend local [list wire $x $w [FingerTrack $tracks $net sd$rownumber "" ""]]
        }

        foreach x $stripes {
            lappend local {*}[FingerStripe $layer $x -$tapgap [expr {$w + $ringtop}] $ring]
        }
        foreach item $rowrings {
            lassign $item group net inner outer
            lappend local {*}[FingerRing $layer $inner -$tapgap $outer [expr {$w + $ringtop}] \
                $ring [expr {$net ni $bused}]]
            if {$well ne "" && $wells eq "group"} {
                lappend local [list $well [expr {$inner - $ring - $wellmargin}] \
                    [expr {-$tapgap - $ring - $wellmargin}] [expr {$outer + $ring + $wellmargin}] \
                    [expr {$w + $ringtop + $ring + $wellmargin}]]
            }
        }

        lappend shapes {*}[RowShapes $frame $local]
        incr rownumber
    }

    # WELL AND RING JOINS
    if {$well ne "" && $wells eq "shared"} {
        set box {}
        foreach shape $shapes {
            if {[lindex $shape 0] eq [dict get $layer tap]} {
                lappend box [lrange $shape 1 end]
            }
        }
        lassign [FingerExtent $box] a b c d
        lappend shapes [list $well [expr {$a - $wellmargin}] [expr {$b - $wellmargin}] \
            [expr {$c + $wellmargin}] [expr {$d + $wellmargin}]]
    }
    set sides [dict create]
    foreach shape $shapes {
        if {[lindex $shape 0] in {sideleft sideright}} {
            dict lappend sides [lindex $shape 0] [lrange $shape 1 end]
        }
    }
    dict for {side boxes} $sides {
        if {[llength $boxes] < 2} continue
        lassign [FingerExtent $boxes] a b c d
        lappend shapes [list metal1 $a $b $c $d]
    }

    # WIRES AND BUSES
    # The first comb keeps 0.3 um from the buses that start at the row's
    # edge, which is what lets the column buffer pair and its p-tap ring
    # fit 20 um. Past two rows the buses of different nets interleave, so the combs
    # move up to metal 3, where the buses pass under them, at the metal 3
    # pitch.
    set extent [FingerShapeExtent $shapes]
    lassign $extent xmin ymin xmax ymax
    set raised [expr {[llength $rows] > 2}]
    set combs [dict create]
    set index 0
    foreach net $joined {
        if {$raised} {
            dict set combs $net [expr {$xmin - 0.165 - $index * 0.63}]
        } else {
            dict set combs $net [expr {$xmin - 0.45 - $index * $pitch}]
        }
        incr index
    }
    set drawn {}
    foreach shape $shapes {
        if {[lindex $shape 0] ne "wire"} {
            lappend drawn $shape
            continue
        }
        lassign $shape kind x y track
        lappend drawn [list metal1 [expr {$x - 0.13}] [expr {min($y, $track - 0.16)}] \
            [expr {$x + 0.13}] [expr {max($y, $track + 0.16)}]]
        lappend drawn [list via1 [expr {$x - 0.13}] [expr {$track - 0.13}] \
            [expr {$x + 0.13}] [expr {$track + 0.13}]]
    }
    set reach [expr {$raised ? 0.185 : 0.15}]
    foreach track $tracks {
        lassign $track net zone y
        set left [expr {[dict exists $combs $net] ? [dict get $combs $net] - $reach : $xmin}]
        lappend drawn [list metal2 $left [expr {$y - 0.15}] $xmax [expr {$y + 0.15}]]
        if {$raised && [dict exists $combs $net]} {
            set x [dict get $combs $net]
            lappend drawn [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] \
                [expr {$x + 0.14}] [expr {$y + 0.14}]]
        }
    }
    dict for {net x} $combs {
        set ys {}
        foreach track $tracks {
            if {[lindex $track 0] eq $net} {
                lappend ys [lindex $track 2]
            }
        }
        if {$raised} {
            set low [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
            set high [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
            lappend drawn [list metal3 [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high]
            continue
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        foreach other [lrange $joined [expr {[lsearch -exact $joined $net] + 1}] end] {
            foreach track $tracks {
                lassign $track name zone y
                if {$name eq $other && $y + 0.15 > $low - 0.14 && $y - 0.15 < $high + 0.14} {
                    error "meadow: bus $other at $y um crosses the comb of $net"
                }
            }
        }
        lappend drawn [list metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high]
    }

    # PORTS
    set labels {}
    set index 0
    foreach port $ports {
        incr index
        set box ""
        foreach track $tracks {
            lassign $track net zone y
            if {$net eq $port} {
                set box [list metal2 [expr {$xmax - 0.3}] [expr {$y - 0.15}] $xmax [expr {$y + 0.15}]]
                break
            }
        }
        if {$box eq ""} {
            foreach item [concat {*}$rings] {
                if {[lindex $item 1] eq $port && [dict exists $sides sideleft]} {
                    lassign [lindex [dict get $sides sideleft] 0] x1 y1 x2 y2
                    set box [list metal1 $x1 $y1 $x2 [expr {min($y2, $y1 + 0.5)}]]
                    break
                }
            }
        }
        if {$box eq ""} {
            error "meadow: port $port has no bus and no ring"
        }
        lappend labels [list $port {*}$box $index]
    }

    # PAINT
    # The lower left corner of the cell is placed at the origin.
    lassign [FingerShapeExtent $drawn] xmin ymin xmax ymax
    FingerPaint $drawn $xmin $ymin
    foreach item $labels {
        lassign $item name layername x1 y1 x2 y2 index
        pin $name $layername [expr {$x1 - $xmin}] [expr {$y1 - $ymin}] \
            [expr {$x2 - $xmin}] [expr {$y2 - $ymin}] $index
    }
    return [list [expr {$xmax - $xmin}] [expr {$ymax - $ymin}]]
}

proc ::meadow::FingerTrack {tracks net zone middle midzone} {
    if {$net eq $middle} {
        set zone $midzone
    }
    foreach track $tracks {
        if {[lindex $track 0] eq $net && [lindex $track 1] eq $zone} {
            return [lindex $track 2]
        }
    }
    error "meadow: no $zone track for net $net"
}

proc ::meadow::FingerExtent {boxes} {
    lassign [lindex $boxes 0] xmin ymin
    set xmax $xmin
    set ymax $ymin
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set xmin [expr {min($xmin, $x1, $x2)}]
        set ymin [expr {min($ymin, $y1, $y2)}]
        set xmax [expr {max($xmax, $x1, $x2)}]
        set ymax [expr {max($ymax, $y1, $y2)}]
    }
    return [list $xmin $ymin $xmax $ymax]
}

proc ::meadow::FingerShapeExtent {shapes} {
    set boxes {}
    foreach shape $shapes {
        if {[lindex $shape 0] in {wire sideleft sideright}} continue
        lappend boxes [lrange $shape 1 end]
    }
    return [FingerExtent $boxes]
}

# Coordinates are rounded to the 0.005 um grid after the shift, because
# sums of decimal lengths in floating point carry small errors.
proc ::meadow::FingerPaint {shapes dx dy} {
    variable paintorder
    foreach name $paintorder {
        foreach shape $shapes {
            lassign $shape layername x1 y1 x2 y2
            if {$layername ne $name} continue
            set box {}
            foreach value [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]] {
                lappend box [expr {round($value / 0.005) * 0.005}]
            }
            rect $name {*}$box
        }
    }
}
