namespace eval ::meadow {
    # Tap ring layers by kind and voltage: diffusion, contact
    variable ring_layers {
        ptap,5.0 {mvpsd mvpsc}
        ptap,1.8 {psd psc}
        nwell,5.0 {mvnsd mvnsc}
        nwell,1.8 {nsd nsc}
    }

    # Smallest inner box side in nm. A p-tap hole must keep the generated
    # PSDM hole at 0.38 um (psdm.1), and an n-well hole must meet the well
    # spacing (nwell.8 at 5 V, nwell.2a at 1.8 V).
    variable ring_least_inner {ptap,5.0 630 ptap,1.8 630 nwell,5.0 2000 nwell,1.8 1270}

    # Narrowest tap in nm: one licon cut, except that a 5 V p-tap needs
    # 0.23 um for the HVI that Magic grows 0.185 um around it to reach
    # 0.6 um (hvi.1). Narrower 5 V p-tap rings failed the kit's KLayout deck.
    variable ring_least_width {ptap,5.0 230 ptap,1.8 170 nwell,5.0 170 nwell,1.8 170}
}

# LENGTHS
# Every length is kept in whole nanometres on the 5 nm manufacturing grid,
# so comparisons with the rules are exact.
proc ::meadow::Nanometres {type key value} {
    Number $type $key $value
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [string trim $value]]} {
        Fail $type "$key \"$value\" is not a decimal number of microns"
    }
    set scaled [expr {[scan $value %f] * 1000.0}]
    set nm [expr {round($scaled)}]
    if {abs($scaled - $nm) > 1e-6 || $nm % 5 != 0} {
        Fail $type "$key $value um is not on the 0.005 um grid"
    }
    return $nm
}

proc ::meadow::NanometreBox {type key value} {
    if {[catch {llength $value} count] || $count != 4} {
        Fail $type "$key \"$value\" is not a box of four numbers x1 y1 x2 y2"
    }
    set box {}
    foreach number $value {
        lappend box [Nanometres $type $key $number]
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        Fail $type "$key \"$value\" is empty or inverted"
    }
    return $box
}

proc ::meadow::MicronText {nm} {
    set sign [expr {$nm < 0 ? "-" : ""}]
    set nm [expr {abs($nm)}]
    set text [format %d.%03d [expr {$nm / 1000}] [expr {$nm % 1000}]]
    return $sign[string trimright [string trimright $text 0] .]
}

proc ::meadow::MicronBox {box} {
    return [lmap nm $box {MicronText $nm}]
}

# Largest coordinate in nm that keeps a cell inside meadow's tile limit
proc ::meadow::ReachNanometres {} {
    variable coordinate_limit
    return [expr {$coordinate_limit * [TileGrid] / 1000}]
}

proc ::meadow::NetName {type value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_\[\]]*$} $value]} {
        Fail $type "net \"$value\" is not a usable net name (a letter, then letters, digits, _ or brackets)"
    }
    return $value
}

# GENERATOR
proc ::meadow::guardring {args} {return [Generate guardring $args]}

proc ::meadow::guardring_defaults {} {
    return {kind ptap voltage 5.0 inner {0 0 5 5} width 0.5 net VSS}
}

proc ::meadow::guardring_convert {parameters} {return $parameters}

proc ::meadow::guardring_check {parameters} {
    variable ring_least_inner
    variable ring_least_width

    set kind [Choice guardring kind [dict get $parameters kind] {ptap nwell}]
    set voltage [Number guardring voltage [dict get $parameters voltage]]
    if {$voltage == 5.0} {
        set voltage 5.0
    } elseif {$voltage == 1.8} {
        set voltage 1.8
    } else {
        Fail guardring "voltage $voltage is not one of 1.8, 5.0"
    }
    set net [NetName guardring [dict get $parameters net]]

    set width [Nanometres guardring width [dict get $parameters width]]
    set least [dict get $ring_least_width $kind,$voltage]
    if {$width < $least} {
        Fail guardring "width [MicronText $width] um is below the $voltage V $kind minimum of\
            [MicronText $least] um"
    }

    set inner [NanometreBox guardring inner [dict get $parameters inner]]
    lassign $inner x1 y1 x2 y2
    set least [dict get $ring_least_inner $kind,$voltage]
    foreach axis {x y} size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
        if {$size < $least} {
            Fail guardring "inner box is [MicronText $size] um in $axis, below the\
                [MicronText $least] um that a $voltage V $kind ring needs"
        }

        # Magic closes an HVI hole under 0.69 um and keeps one of 0.7 um,
        # but one of 0.695 um passes through as it is and breaks hvi.2a.
        set hole [expr {$size - 2 * 185}]
        if {$kind eq "ptap" && $voltage == 5.0 && $hole > 690 && $hole < 700} {
            Fail guardring "inner box is [MicronText $size] um in $axis, which leaves a\
                [MicronText $hole] um HVI hole (hvi.2a), so widen or narrow it by 0.005 um"
        }
    }

    set checked [dict create kind $kind voltage $voltage inner [MicronBox $inner] \
        width [MicronText $width] net $net]
    set reach [ReachNanometres]
    foreach nm [GuardringOuterNanometres $checked] {
        if {abs($nm) > $reach} {
            Fail guardring "outer edge at [MicronText $nm] um is beyond the\
                [MicronText $reach] um coordinate limit"
        }
    }
    return $checked
}

# CROSS-SECTION
# Offsets in nm from the inner box outward for every band of the ring, and
# the total reach. Metal 1 needs 0.23 um to enclose a cut by 0.03 um, so on
# a narrower tap it is wider than the tap and the tap moves out to keep the
# metal's inner edge on the inner box.
proc ::meadow::GuardringSection {parameters} {
    set width [Nanometres guardring width [dict get $parameters width]]
    set cut [expr {($width - 170) / 10 * 5}]
    set section [dict create]
    if {[dict get $parameters kind] eq "nwell"} {
        set least [expr {[dict get $parameters voltage] == 5.0 ? 330 : 180}]
        set enclosure [expr {max($least, (840 - $width + 9) / 10 * 5)}]   ;# nwell.1 is 0.84 um
        set tap $enclosure
        dict set section nwell [list 0 [expr {$tap + $width + $enclosure}]]
    } else {
        set tap [expr {$width < 230 ? 30 - $cut : 0}]
    }
    dict set section tap [list $tap [expr {$tap + $width}]]
    dict set section locali [list $tap [expr {$tap + $width}]]
    if {$width < 230} {
        dict set section metal1 [list [expr {$tap + $cut - 30}] [expr {$tap + $cut + 200}]]
    } else {
        dict set section metal1 [list $tap [expr {$tap + $width}]]
    }
    dict set section cut [list [expr {$tap + $cut}] [expr {$tap + $cut + 170}]]

    set reach 0
    foreach band {nwell tap metal1} {
        if {[dict exists $section $band]} {
            set reach [expr {max($reach, [lindex [dict get $section $band] 1])}]
        }
    }
    dict set section reach $reach
    return $section
}

proc ::meadow::GuardringOuterNanometres {parameters} {
    lassign [NanometreBox guardring inner [dict get $parameters inner]] x1 y1 x2 y2
    set reach [dict get [GuardringSection $parameters] reach]
    return [list [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]]
}

# QUERIES
proc ::meadow::guardring_inner {parameters} {
    return [dict get [Settle guardring $parameters] inner]
}

proc ::meadow::guardring_outer {parameters} {
    return [MicronBox [GuardringOuterNanometres [Settle guardring $parameters]]]
}

# DRAWING
# Four sides of a band between two offsets from the inner box, the lower
# and upper sides running the full length so the corners are closed
proc ::meadow::GuardringBand {layer inner span} {
    lassign $inner x1 y1 x2 y2
    lassign $span near far
    set sides [list \
        [expr {$x1 - $far}] [expr {$y1 - $far}] [expr {$x2 + $far}] [expr {$y1 - $near}] \
        [expr {$x1 - $far}] [expr {$y2 + $near}] [expr {$x2 + $far}] [expr {$y2 + $far}] \
        [expr {$x1 - $far}] [expr {$y1 - $near}] [expr {$x1 - $near}] [expr {$y2 + $near}] \
        [expr {$x2 + $near}] [expr {$y1 - $near}] [expr {$x2 + $far}] [expr {$y2 + $near}]]
    foreach {left bottom right top} $sides {
        rect $layer [MicronText $left] [MicronText $bottom] [MicronText $right] [MicronText $top]
    }
}

# Lower ends of 0.17 um cuts spread evenly between two limits, keeping the
# mcon spacing (0.19 um) to the cuts of the next side
proc ::meadow::GuardringSites {low high} {
    set room [expr {$high - $low - 2 * 190 - 170}]
    set count [expr {$room / 360 + 1}]
    set start [expr {$low + 190 + ($room - ($count - 1) * 360) / 10 * 5}]
    set sites {}
    for {set index 0} {$index < $count} {incr index} {
        lappend sites [expr {$start + $index * 360}]
    }
    return $sites
}

proc ::meadow::guardring_draw {parameters} {
    variable ring_layers

    set inner [NanometreBox guardring inner [dict get $parameters inner]]
    lassign $inner x1 y1 x2 y2
    set section [GuardringSection $parameters]
    lassign [dict get $ring_layers [dict get $parameters kind],[dict get $parameters voltage]] \
        diffusion contact

    # BANDS
    if {[dict exists $section nwell]} {
        GuardringBand nwell $inner [dict get $section nwell]
    }
    GuardringBand $diffusion $inner [dict get $section tap]
    GuardringBand locali $inner [dict get $section locali]
    GuardringBand metal1 $inner [dict get $section metal1]

    # CONTACTS
    # Licon and mcon are stacked at the same sites on the straight part of
    # each side. The corners get none, where the local interconnect could
    # not enclose a cut by 0.08 um on two adjacent edges (li.5).
    lassign [dict get $section tap] hole
    lassign [dict get $section cut] near far
    set cuts {}
    foreach site [GuardringSites [expr {$x1 - $hole}] [expr {$x2 + $hole}]] {
        lappend cuts $site [expr {$y1 - $far}] $site [expr {$y2 + $near}]
    }
    foreach site [GuardringSites [expr {$y1 - $hole}] [expr {$y2 + $hole}]] {
        lappend cuts [expr {$x1 - $far}] $site [expr {$x2 + $near}] $site
    }
    foreach {left bottom} $cuts {
        set corners [list [MicronText $left] [MicronText $bottom] \
            [MicronText [expr {$left + 170}]] [MicronText [expr {$bottom + 170}]]]
        rect $contact {*}$corners
        rect mcon {*}$corners
    }

    # PORT
    lassign [dict get $section metal1] near far
    pin [dict get $parameters net] metal1 [MicronText [expr {$x1 - $far}]] \
        [MicronText [expr {$y1 - $far}]] [MicronText [expr {$x1 - $near}]] \
        [MicronText [expr {$y1 - $near}]] 1
}

# NETLIST
# The ring holds no device, so its schematic is the port alone.
proc ::meadow::guardring_netlist {name parameters} {
    return "* guardring $name\n.subckt $name [dict get $parameters net]\n.ends"
}
