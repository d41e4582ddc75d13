namespace eval ::meadow {
    # MIM RULES (nm)
    variable caparray_rules {
        capm_width      1000
        capm_space      840
        contact_enclose 80
        contact_width   320
        metal4_enclose  5
        metal4_space    300
        metal3_space    400
        plate_enclose   140
        plate_space     1200
        via3_space      140
        via3_overlap    30
        grid            5
    }

    # DRAWING CHOICES (nm)
    variable caparray_sizes {
        track_max  800
        bus_width  500
        pin        500
        tab        500
        tooth      400
    }
}

proc ::meadow::caparray {args} {return [Generate caparray $args]}

proc ::meadow::caparray_defaults {} {
    return {
        device sky130_fd_pr__cap_mim_m3_1
        w 5.44
        l 5.44
        rows 2
        cols 2
        pattern {AB BA}
        nets {A CA B CB}
        bottom BOT
        spacing 0.84
        dummy unit
        dummy_net BOT
        strip 1.0
        balance 0
    }
}

proc ::meadow::caparray_convert {parameters} {
    return $parameters
}

# CHECK
proc ::meadow::caparray_check {parameters} {
    variable caparray_rules

    Choice caparray device [dict get $parameters device] {sky130_fd_pr__cap_mim_m3_1}
    Choice caparray dummy [dict get $parameters dummy] {unit strip ends}

    set least [dict get $caparray_rules capm_width]
    foreach key {w l strip} {
        if {[CaparrayLength $key [dict get $parameters $key]] < $least} {
            Fail caparray "$key [dict get $parameters $key] um is below the capm minimum width\
                of [CaparrayMicrons $least] um (capm.1)"
        }
    }
    set least [dict get $caparray_rules capm_space]
    if {[CaparrayLength spacing [dict get $parameters spacing]] < $least} {
        Fail caparray "spacing [dict get $parameters spacing] um is below the capm spacing\
            of [CaparrayMicrons $least] um (capm.2a)"
    }
    set rows [Whole caparray rows [dict get $parameters rows] 1]
    set cols [Whole caparray cols [dict get $parameters cols] 1]
    dict set parameters rows $rows
    dict set parameters cols $cols

    set balance [dict get $parameters balance]
    if {![string is boolean -strict $balance]} {
        Fail caparray "balance \"$balance\" is not a boolean"
    }

    # NETS
    set bottom [CaparrayNet bottom [dict get $parameters bottom]]
    set dummy_net [CaparrayNet dummy_net [dict get $parameters dummy_net]]
    set nets [dict get $parameters nets]
    if {![string is list $nets] || [llength $nets] == 0 || [llength $nets] % 2 != 0} {
        Fail caparray "nets must be pairs of group letter and net name, got \"$nets\""
    }
    set given [dict create]
    foreach {letter net} $nets {
        if {![regexp {^[A-Za-z]$} $letter]} {
            Fail caparray "group \"$letter\" in nets is not a single letter"
        }
        CaparrayNet "net of group $letter" $net
        if {[dict exists $given $letter]} {
            Fail caparray "group $letter is given twice in nets"
        }
        if {$net in [dict values $given]} {
            Fail caparray "net $net is given to two groups"
        }
        if {$net eq $bottom} {
            Fail caparray "group $letter net $net is the bottom plate net, which would short the group"
        }
        if {$net eq $dummy_net} {
            Fail caparray "group $letter net $net is also the dummy net"
        }
        dict set given $letter $net
    }

    # PATTERN
    set pattern [dict get $parameters pattern]
    if {![string is list $pattern]} {
        Fail caparray "pattern \"$pattern\" is not a list of rows"
    }
    if {[llength $pattern] != $rows} {
        Fail caparray "pattern has [llength $pattern] rows but rows is $rows"
    }
    set counts [dict map {letter net} $given {string cat 0}]
    set index 0
    foreach row $pattern {
        if {![regexp {^[A-Za-z]+$} $row]} {
            Fail caparray "pattern row $index \"$row\" holds a character that is not a group letter"
        }
        if {[string length $row] != $cols} {
            Fail caparray "pattern row $index \"$row\" has [string length $row] positions but cols is $cols"
        }
        foreach letter [split $row ""] {
            if {![dict exists $counts $letter]} {
                Fail caparray "pattern letter $letter has no net in nets"
            }
            dict incr counts $letter
        }
        incr index
    }
    dict for {letter count} $counts {
        if {$count == 0} {
            Fail caparray "group $letter has no unit in the pattern"
        }
    }
    if {$balance && [llength [lsort -unique [dict values $counts]]] > 1} {
        set held [join [dict values [dict map {letter count} $counts {string cat "$letter $count"}]] {, }]
        Fail caparray "balance asks for equal groups but the pattern holds $held"
    }

    # RING
    CaparrayPlan $parameters
    return $parameters
}

proc ::meadow::CaparrayLength {key value} {
    variable caparray_rules
    Number caparray $key $value
    set grid [dict get $caparray_rules grid]
    set nanometres [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nanometres) > 1e-6 || $nanometres % $grid != 0} {
        Fail caparray "$key $value um is not on the [CaparrayMicrons $grid] um grid"
    }
    return $nanometres
}

proc ::meadow::CaparrayNet {key value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        Fail caparray "$key \"$value\" is not a usable net name"
    }
    return $value
}

proc ::meadow::CaparrayMicrons {nanometres} {
    return [expr {$nanometres / 1000.0}]
}

# PLAN
# Every shape of the cell in nm, worked out from the parameters alone so
# that the check, the drawing and the netlist agree. The grid carries the
# ring as rows 0 and rows+1 and as columns 0 and cols+1. Pattern row 0 is
# the top row.
proc ::meadow::CaparrayPlan {parameters} {
    variable caparray_rules
    variable caparray_sizes
    set rules $caparray_rules
    set sizes $caparray_sizes

    set w [CaparrayLength w [dict get $parameters w]]
    set l [CaparrayLength l [dict get $parameters l]]
    set strip [CaparrayLength strip [dict get $parameters strip]]
    set spacing [CaparrayLength spacing [dict get $parameters spacing]]
    set rows [dict get $parameters rows]
    set cols [dict get $parameters cols]
    set pattern [dict get $parameters pattern]
    set nets [dict get $parameters nets]
    set groups [dict keys $nets]
    set joined [expr {[dict get $parameters dummy_net] eq [dict get $parameters bottom]}]
    set last [expr {$cols + 1}]

    switch [dict get $parameters dummy] {
        unit {set side $w; set end $l}
        strip {set side $strip; set end $strip}
        ends {set side $strip; set end $l}
    }

    set grid [dict get $rules grid]
    set contact [dict get $rules contact_enclose]
    set enclose [dict get $rules metal4_enclose]
    set inset [expr {$contact - $enclose}]
    set least [expr {[dict get $rules contact_width] + 2 * $enclose}]
    set gap [dict get $rules metal4_space]
    set widest [dict get $sizes track_max]

    # COLUMNS AND ROWS
    set xs {}
    set x 0
    for {set c 0} {$c <= $last} {incr c} {
        set width [expr {$c == 0 || $c == $last ? $side : $w}]
        lappend xs [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $spacing}]
    }
    set ys {}
    set y 0
    for {set r 0} {$r <= $rows + 1} {incr r} {
        set height [expr {$r == 0 || $r == $rows + 1 ? $end : $l}]
        lappend ys [list $y [expr {$y + $height}]]
        set y [expr {$y + $height + $spacing}]
    }
    set right [lindex $xs end 1]
    set top [lindex $ys end 1]

    # UNITS
    set units {}
    for {set r 0} {$r <= $rows + 1} {incr r} {
        for {set c 0} {$c <= $last} {incr c} {
            if {$r == 0 || $r == $rows + 1 || $c == 0 || $c == $last} {
                set group ring
            } else {
                set group [string index [lindex $pattern [expr {$rows - $r}]] [expr {$c - 1}]]
            }
            lappend units [list $group {*}[lindex $xs $c 0] [lindex $ys $r 0] \
                [lindex $xs $c 1] [lindex $ys $r 1]]
        }
    }

    # TRACK SLOTS
    # An inner column carries one track for each group that it holds and
    # one stub for its top ring unit. Columns right of the centre take
    # the slots in mirrored order, so a mirrored pattern draws as a mirror
    # image.
    set slots [dict create]
    set most 0
    for {set c 1} {$c <= $cols} {incr c} {
        set held [lsort -unique [split [join [lmap row $pattern {string index $row [expr {$c - 1}]}] ""] ""]]
        set order {}
        foreach group $groups {
            if {$group in $held} {
                lappend order $group
            }
        }
        lappend order ring
        dict set slots $c $order
        set most [expr {max($most, [llength $order])}]
    }
    set track [expr {min($widest, ($w - 2 * $inset - ($most - 1) * $gap) / $most / $grid * $grid)}]
    if {$track < $least} {
        set need [expr {$most * $least + ($most - 1) * $gap + 2 * $inset}]
        Fail caparray "ring cannot be drawn: a unit column holds $most top-plate tracks, which need\
            w of at least [CaparrayMicrons $need] um, not [CaparrayMicrons $w] um"
    }
    set side_track [expr {min($widest, ($side - 2 * $inset) / $grid * $grid)}]
    set end_track [expr {min($widest, ($end - 2 * $inset) / $grid * $grid)}]
    set pitch [expr {($w - 2 * $inset - $track) / ($most - 1) / $grid * $grid}]
    set offsets {}
    for {set i 0} {$i < $most} {incr i} {
        lappend offsets [expr {$inset + $i * $pitch}]
    }
    set positions [dict create]
    for {set c 1} {$c <= $cols} {incr c} {
        lassign [lindex $xs $c] x1 x2
        set mirrored [expr {2 * ($c - 1) >= $cols}]
        foreach group [dict get $slots $c] offset $offsets {
            if {$group eq ""} break
            set left [expr {$mirrored ? $x2 - $offset - $track : $x1 + $offset}]
            dict set positions $c $group [list $left [expr {$left + $track}]]
        }
    }
    foreach c [list 0 $last] {
        lassign [lindex $xs $c] x1 x2
        set left [expr {$x1 + ($side - $side_track) / 2 / $grid * $grid}]
        dict set positions $c ring [list $left [expr {$left + $side_track}]]
    }

    # PLATE
    # The long sides of the plate step out by one tooth on every other
    # row. On a straight side past about four rows, Magic 8.3.629 drc(full)
    # reads its capm.11 trigger list out of range and crashes at random
    # (seen in gdb), while a side one row long stays in range.
    set surround [dict get $rules plate_enclose]
    set bus [dict get $sizes bus_width]
    set plate_x1 [expr {-$surround}]
    set plate_x2 [expr {$right + $surround}]
    set plate_y1 [expr {-$surround - [dict get $sizes tab]}]
    if {$joined} {
        set plate_y2 [expr {$top + $surround + [dict get $rules via3_space] + $bus}]
    } else {
        set plate_y2 [expr {$top + $surround}]
    }
    set plate [list $plate_x1 $plate_y1 $plate_x2 $plate_y2]
    set tooth [dict get $sizes tooth]
    set half [expr {$spacing / 2 / $grid * $grid}]
    set teeth {}
    for {set r 0} {$r <= $rows + 1} {incr r 2} {
        set low [expr {$r == 0 ? $plate_y1 : [lindex $ys $r 0] - $spacing + $half}]
        set high [expr {$r == $rows + 1 ? $plate_y2 : [lindex $ys $r 1] + $half}]
        lappend teeth [list [expr {$plate_x1 - $tooth}] $low $plate_x1 $high] \
            [list $plate_x2 $low [expr {$plate_x2 + $tooth}] $high]
    }

    # BUSES
    # Each group bus runs from its tracks to the nearer plate edge, where
    # its pin sits, and takes the lowest level that it can share. Mirrored
    # groups then share a level and no track crosses the other's bus. A
    # dummy net that is the bottom net lands on the plate margin.
    set space [dict get $rules metal3_space]
    set spans [dict create]
    if {!$joined} {
        dict set spans ring [list $plate_x1 $plate_x2 left]
    }
    foreach group $groups {
        set low $plate_x2
        set high $plate_x1
        dict for {c held} $positions {
            if {[dict exists $held $group]} {
                lassign [dict get $held $group] x1 x2
                set low [expr {min($low, $x1)}]
                set high [expr {max($high, $x2)}]
            }
        }
        if {$low + $high <= $plate_x1 + $plate_x2} {
            dict set spans $group [list $plate_x1 $high left]
        } else {
            dict set spans $group [list $low $plate_x2 right]
        }
    }
    set base [expr {max($plate_y2 + $space, $top + $surround + [dict get $rules plate_space])}]
    set levels {}
    set buses [dict create]
    if {$joined} {
        dict set buses ring [list $plate_x1 [expr {$plate_y2 - $bus}] $plate_x2 $plate_y2 left]
    }
    dict for {group span} $spans {
        lassign $span x1 x2 edge
        set level 0
        foreach taken $levels {
            set overlaps [lmap other $taken {
                expr {$x1 < [lindex $other 1] + $space && [lindex $other 0] < $x2 + $space}
            }]
            if {1 ni $overlaps} break
            incr level
        }
        if {$level == [llength $levels]} {
            lappend levels {}
        }
        lset levels $level [linsert [lindex $levels $level] end [list $x1 $x2]]
        set y [expr {$base + $level * ($bus + $space)}]
        dict set buses $group [list $x1 $y $x2 [expr {$y + $bus}] $edge]
    }
    set ring_top [lindex [dict get $buses ring] 3]

    # SHAPES
    set shapes [list [list metal3 {*}$plate]]
    foreach piece $teeth {
        lappend shapes [list metal3 {*}$piece]
    }
    foreach unit $units {
        lappend shapes [list mimcap {*}[lrange $unit 1 end]]
    }

    # Side tracks contact every unit of the side columns.
    foreach c [list 0 $last] {
        lassign [dict get $positions $c ring] left right
        foreach span $ys {
            lassign $span y1 y2
            lappend shapes [list mimcc [expr {$left + $enclose}] [expr {$y1 + $contact}] \
                [expr {$right - $enclose}] [expr {$y2 - $contact}]]
        }
        lappend shapes [list metal4 $left [expr {[lindex $ys 0 0] + $inset}] $right $ring_top]
    }

    # The bottom run joins the side tracks through the bottom ring.
    lassign [lindex $ys 0] y1 y2
    set low [expr {$y1 + ($end - $end_track) / 2 / $grid * $grid}]
    set high [expr {$low + $end_track}]
    for {set c 1} {$c <= $cols} {incr c} {
        lassign [lindex $xs $c] x1 x2
        lappend shapes [list mimcc [expr {$x1 + $contact}] [expr {$low + $enclose}] \
            [expr {$x2 - $contact}] [expr {$high - $enclose}]]
    }
    lappend shapes [list metal4 [lindex [dict get $positions 0 ring] 0] $low \
        [lindex [dict get $positions $last ring] 1] $high]

    # Stubs take each top ring unit out past the group tracks.
    lassign [lindex $ys end] y1 y2
    for {set c 1} {$c <= $cols} {incr c} {
        lassign [dict get $positions $c ring] left right
        lappend shapes [list mimcc [expr {$left + $enclose}] [expr {$y1 + $contact}] \
            [expr {$right - $enclose}] [expr {$y2 - $contact}]]
        lappend shapes [list metal4 $left [expr {$y1 + $inset}] $right $ring_top]
    }

    # Group tracks run from their lowest unit to their bus.
    set lowest [dict create]
    foreach unit $units {
        lassign $unit group x1 y1 x2 y2
        if {$group eq "ring"} continue
        set c [lsearch -exact -index 0 $xs $x1]
        lassign [dict get $positions $c $group] left right
        lappend shapes [list mimcc [expr {$left + $enclose}] [expr {$y1 + $contact}] \
            [expr {$right - $enclose}] [expr {$y2 - $contact}]]
        if {![dict exists $lowest $c $group] || $y1 < [dict get $lowest $c $group]} {
            dict set lowest $c $group $y1
        }
    }
    dict for {c held} $lowest {
        dict for {group y} $held {
            lassign [dict get $positions $c $group] left right
            lappend shapes [list metal4 $left [expr {$y + $inset}] $right \
                [lindex [dict get $buses $group] 3]]
        }
    }

    set overlap [dict get $rules via3_overlap]
    dict for {group span} $buses {
        lassign $span x1 y1 x2 y2
        if {$group ne "ring" || !$joined} {
            lappend shapes [list metal3 $x1 $y1 $x2 $y2]
        }
        dict for {c held} $positions {
            if {[dict exists $held $group]} {
                lassign [dict get $held $group] left right
                lappend shapes [list via3 [expr {$left + $enclose}] [expr {$y1 + $overlap}] \
                    [expr {$right - $enclose}] [expr {$y2 - $overlap}]]
            }
        }
    }

    # PORTS
    set size [dict get $sizes pin]
    set pins {}
    foreach {group net} $nets {
        lappend pins [CaparrayBusPin $net [dict get $buses $group] $size]
    }
    lappend pins [list [dict get $parameters bottom] $plate_x1 $plate_y1 $plate_x2 \
        [expr {$plate_y1 + [dict get $sizes tab]}]]
    if {!$joined} {
        lappend pins [CaparrayBusPin [dict get $parameters dummy_net] [dict get $buses ring] $size]
    }

    return [dict create units $units shapes $shapes pins $pins track $track]
}

proc ::meadow::CaparrayBusPin {net bus size} {
    lassign $bus x1 y1 x2 y2 edge
    if {$edge eq "left"} {
        return [list $net $x1 $y1 [expr {$x1 + $size}] $y2]
    }
    return [list $net [expr {$x2 - $size}] $y1 $x2 $y2]
}

# DRAW
proc ::meadow::caparray_draw {parameters} {
    set plan [CaparrayPlan $parameters]
    foreach shape [dict get $plan shapes] {
        rect [lindex $shape 0] {*}[lmap value [lrange $shape 1 end] {CaparrayMicrons $value}]
    }
    set index 0
    foreach item [dict get $plan pins] {
        pin [lindex $item 0] metal3 {*}[lmap value [lrange $item 1 end] {CaparrayMicrons $value}] [incr index]
    }
}

# NETLIST
proc ::meadow::caparray_netlist {name parameters} {
    set plan [CaparrayPlan $parameters]
    set nets [dict get $parameters nets]
    set bottom [dict get $parameters bottom]
    set dummy_net [dict get $parameters dummy_net]
    set ports [lmap item [dict get $plan pins] {lindex $item 0}]

    set lines [list "* meadow::caparray $name" ".subckt $name [join $ports]"]
    set serial [dict create]
    foreach unit [dict get $plan units] {
        lassign $unit group x1 y1 x2 y2
        if {$group eq "ring"} {
            set net $dummy_net
            set prefix dummy
        } else {
            set net [dict get $nets $group]
            set prefix $group
        }
        dict incr serial $prefix
        lappend lines [format "X%s%d %s %s sky130_fd_pr__cap_mim_m3_1 W=%s L=%s m=1" \
            $prefix [expr {[dict get $serial $prefix] - 1}] $net $bottom \
            [CaparrayMicrons [expr {$x2 - $x1}]] [CaparrayMicrons [expr {$y2 - $y1}]]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}
