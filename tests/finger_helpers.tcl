# Helpers shared by the suites of the finger-row primitives, sourced inside Magic

proc drc_count {cell} {
    load $cell -silent
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    drc style drc(full)
    drc euclidean on
    box values [expr {$x1 - 200}]i [expr {$y1 - 200}]i [expr {$x2 + 200}]i [expr {$y2 + 200}]i
    drc check
    drc catchup
    return [drc listall count total]
}

proc width_um {cell} {
    load $cell -silent
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set unit [expr {[cif scale out]}]
    return [list [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]]
}

# Device count and the distinct W/L in um, rounded to the grid
proc sizes {devices} {
    set found [lsort -unique [lmap device $devices {
        format %.3f/%.3f [dict get $device w] [dict get $device l]
    }]]
    return [list [llength $devices] {*}$found]
}

# Least gap in um between NPC shapes side by side in one row, as Magic
# writes the layer to GDS. Shapes that Magic merged leave no gap.
proc npc_gap {cell} {
    load $cell -silent
    feedback clear
    select top cell
    cif see NPC
    set rows [dict create]
    for {set i 1} {$i <= [feedback count]} {incr i} {
        feedback find $i
        set box [box values]
        dict lappend rows [lindex $box 1] $box
    }
    feedback clear
    if {[dict size $rows] == 0} {
        error "$cell has no NPC"
    }
    set least ""
    dict for {y boxes} $rows {
        set boxes [lsort -integer -index 0 $boxes]
        foreach left [lrange $boxes 0 end-1] right [lrange $boxes 1 end] {
            set gap [expr {[lindex $right 0] - [lindex $left 2]}]
            if {$least eq "" || $gap < $least} {
                set least $gap
            }
        }
    }
    if {$least eq ""} {
        return none
    }
    return [format %.3f [expr {$least * [cif scale out]}]]
}
