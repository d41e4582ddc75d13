# Helpers shared by the cell scripts. Coordinates are in um and go to Magic
# in internal units. A script sets parent to the cell it draws, and keeps
# the surveys of the cells it places in surveys.

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    meadow::rect $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

proc port_label {name layer box index} {
    rect $layer {*}$box
    meadow::pin $name $layer {*}[lmap value $box {snap $value}] $index
}

# Centre of a box, x or y
proc mid {box axis} {
    lassign $box x1 y1 x2 y2
    if {$axis eq "x"} {
        return [expr {($x1 + $x2) / 2.0}]
    }
    return [expr {($y1 + $y2) / 2.0}]
}

# Cell box and port boxes of a built cell, in its own um
proc survey {cell ports} {
    load $cell -silent
    select top cell
    set result [dict create box [lmap value [box values] {expr {$value * 0.005}}]]
    foreach port $ports {
        findlabel $port
        dict set result $port [lmap value [box values] {expr {$value * 0.005}}]
    }
    select clear
    return $result
}

# Places a surveyed cell with its lower left corner at x y, mirrored left to
# right (h) or top to bottom (v) when asked, and returns its box and ports
# in the parent's coordinates, with origin {x y xdirection ydirection}.
proc place {cell x y {mirror ""}} {
    global surveys parent
    set info [dict get $surveys $cell]
    lassign [dict get $info box] x1 y1 x2 y2
    load $parent -silent
    set xdirection [expr {$mirror eq "h" ? -1 : 1}]
    set ydirection [expr {$mirror eq "v" ? -1 : 1}]
    set originx [snap [expr {$xdirection > 0 ? $x - $x1 : $x + $x2}]]
    set originy [snap [expr {$ydirection > 0 ? $y - $y1 : $y + $y2}]]
    getcell $cell {*}$mirror child 0 0 parent [meadow::Internal $originx] [meadow::Internal $originy]
    set placed [dict create]
    dict for {name box} $info {
        lassign $box a b c d
        set xs [list [expr {$originx + $xdirection * $a}] [expr {$originx + $xdirection * $c}]]
        set ys [list [expr {$originy + $ydirection * $b}] [expr {$originy + $ydirection * $d}]]
        dict set placed $name [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    dict set placed origin [list $originx $originy $xdirection $ydirection]
    return $placed
}

# A point of a placed cell in the parent's coordinates
proc point_x {placed x} {
    lassign [dict get $placed origin] originx originy xdirection
    return [expr {$originx + $xdirection * $x}]
}

proc point_y {placed y} {
    lassign [dict get $placed origin] originx originy xdirection ydirection
    return [expr {$originy + $ydirection * $y}]
}
