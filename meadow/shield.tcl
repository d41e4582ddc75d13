namespace eval ::meadow {
    # Plate rules in nm (areas in nm2): plate width, opening side, metal
    # left between openings and to the plate edge, plate area, hole area
    variable shield_rules {
        metal4 {width 300 opening 400 metal 3005 area 240000 hole 200000}
        metal5 {width 1600 opening 1600 metal 1600 area 4000000 hole 140000}
    }
}

# Metal 4 keeps more than 3 um of metal around every opening. Magic's full
# rules check met4.5a on metal within 0.4 um of metal that is 3 um wide or
# more, and narrower bars between openings or along the edge of a large
# plate were flagged there, so on metal 4 every bar must be wide metal too.

proc ::meadow::shield {args} {return [Generate shield $args]}

proc ::meadow::shield_defaults {} {
    return {layer metal5 box {0 0 20 20} openings {} net VSS}
}

proc ::meadow::shield_convert {parameters} {return $parameters}

proc ::meadow::shield_check {parameters} {
    variable shield_rules

    set layer [Choice shield layer [dict get $parameters layer] [dict keys $shield_rules]]
    set rules [dict get $shield_rules $layer]
    set net [NetName shield [dict get $parameters net]]

    # PLATE
    set box [NanometreBox shield box [dict get $parameters box]]
    lassign $box x1 y1 x2 y2
    set width [dict get $rules width]
    foreach axis {x y} size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
        if {$size < $width} {
            Fail shield "box is [MicronText $size] um in $axis, below the $layer minimum width of\
                [MicronText $width] um"
        }
    }
    set reach [ReachNanometres]
    foreach nm $box {
        if {abs($nm) > $reach} {
            Fail shield "box edge at [MicronText $nm] um is beyond the [MicronText $reach] um\
                coordinate limit"
        }
    }

    # OPENINGS
    set openings [dict get $parameters openings]
    if {[catch {llength $openings}]} {
        Fail shield "openings \"$openings\" is not a list of boxes"
    }
    set side [dict get $rules opening]
    set metal [dict get $rules metal]
    set hole [dict get $rules hole]
    set holes {}
    set number 0
    foreach opening $openings {
        incr number
        set hole_box [NanometreBox shield "opening $number" $opening]
        lassign $hole_box left bottom right top
        foreach axis {x y} size [list [expr {$right - $left}] [expr {$top - $bottom}]] {
            if {$size < $side} {
                Fail shield "opening $number is [MicronText $size] um in $axis, below the $layer\
                    minimum of [MicronText $side] um"
            }
        }
        set area [expr {($right - $left) * ($top - $bottom)}]
        if {$area < $hole} {
            Fail shield "opening $number has [AreaText $area] um2, below the $layer minimum hole\
                area of [AreaText $hole] um2"
        }
        if {$left < $x1 || $bottom < $y1 || $right > $x2 || $top > $y2} {
            Fail shield "opening $number \"$opening\" is not inside the box"
        }
        set edge [expr {min($left - $x1, $bottom - $y1, $x2 - $right, $y2 - $top)}]
        if {$edge < $metal} {
            Fail shield "opening $number leaves [MicronText $edge] um of metal to the box edge,\
                below the $layer minimum of [MicronText $metal] um"
        }
        set other 0
        foreach earlier $holes {
            incr other
            lassign $earlier left2 bottom2 right2 top2
            set gap_x [expr {max($left - $right2, $left2 - $right)}]
            set gap_y [expr {max($bottom - $top2, $bottom2 - $top)}]
            if {$gap_x < 0 && $gap_y < 0} {
                Fail shield "openings $other and $number overlap"
            }
            set gap [expr {max($gap_x, $gap_y)}]
            if {$gap < $metal} {
                Fail shield "openings $other and $number leave [MicronText $gap] um of metal\
                    between them, below the $layer minimum of [MicronText $metal] um"
            }
        }
        lappend holes $hole_box
    }

    # AREA
    set covered [expr {($x2 - $x1) * ($y2 - $y1)}]
    foreach hole_box $holes {
        lassign $hole_box left bottom right top
        set covered [expr {$covered - ($right - $left) * ($top - $bottom)}]
    }
    if {$covered < [dict get $rules area]} {
        Fail shield "plate has [AreaText $covered] um2 of metal, below the $layer minimum area of\
            [AreaText [dict get $rules area]] um2"
    }

    return [dict create layer $layer box [MicronBox $box] \
        openings [lmap hole_box $holes {MicronBox $hole_box}] net $net]
}

# Square microns from square nanometres, exactly
proc ::meadow::AreaText {area} {
    set text [format %d.%06d [expr {$area / 1000000}] [expr {$area % 1000000}]]
    return [string trimright [string trimright $text 0] .]
}

# QUERIES
proc ::meadow::shield_openings {parameters} {
    return [dict get [Settle shield $parameters] openings]
}

# DRAWING
proc ::meadow::shield_draw {parameters} {
    variable shield_rules

    set layer [dict get $parameters layer]
    rect $layer {*}[dict get $parameters box]
    foreach opening [dict get $parameters openings] {
        unrect $layer {*}$opening
    }

    # Openings keep the minimum metal to the edge, so the corner square
    # under the port label is always metal.
    lassign [NanometreBox shield box [dict get $parameters box]] x1 y1
    set width [dict get $shield_rules $layer width]
    pin [dict get $parameters net] $layer [MicronText $x1] [MicronText $y1] \
        [MicronText [expr {$x1 + $width}]] [MicronText [expr {$y1 + $width}]] 1
}

# NETLIST
proc ::meadow::shield_netlist {name parameters} {
    return "* shield $name\n.subckt $name [dict get $parameters net]\n.ends"
}
