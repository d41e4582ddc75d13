namespace eval ::meadow {
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable serial 0
}

# ERRORS
# Raised from the caller's frame, so the message names the primitive and
# the stack stops at the proc that was called with the bad value.
proc ::meadow::Fail {type message} {
    return -level 2 -code error -errorcode [list MEADOW $type] "meadow::$type: $message"
}

# PARAMETER CHECKS
proc ::meadow::Number {type key value {least ""}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] \
            || [string match -nocase *inf* $value]} {
        Fail $type "$key \"$value\" is not a number"
    }
    if {$least ne "" && $value < $least} {
        Fail $type "$key $value is below the minimum of $least"
    }
    return $value
}

proc ::meadow::Whole {type key value {least 0}} {
    if {![regexp {^[0-9]+$} $value]} {
        Fail $type "$key \"$value\" is not a whole number"
    }
    set value [scan $value %d]
    if {$value < $least} {
        Fail $type "$key $value is below the minimum of $least"
    }
    return $value
}

proc ::meadow::Device {type value} {
    variable devices
    if {$value ni $devices} {
        Fail $type "device \"$value\" is not one of [join $devices {, }]"
    }
    return $value
}

proc ::meadow::Choice {type key value choices} {
    if {$value ni $choices} {
        Fail $type "$key \"$value\" is not one of [join $choices {, }]"
    }
    return $value
}

# GRID
# Internal units per micron, read from Magic's output scale.
proc ::meadow::PerMicron {} {
    return [expr {1000000 / [TileGrid]}]
}

proc ::meadow::Internal {microns} {
    set value [expr {$microns * [PerMicron]}]
    set rounded [expr {round($value)}]
    if {abs($value - $rounded) > 1e-6} {
        error "meadow: $microns um is not on the internal grid"
    }
    return $rounded
}

# PAINTING
# Coordinates in microns, written to Magic in internal units so that no
# value goes through Magic's single-precision micron reader.
proc ::meadow::Box {x1 y1 x2 y2} {
    set box {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend box [Internal $value]i
    }
    magic::box values {*}$box
}

proc ::meadow::rect {layer x1 y1 x2 y2} {
    Box $x1 $y1 $x2 $y2
    magic::paint $layer
}

proc ::meadow::unrect {layer x1 y1 x2 y2} {
    Box $x1 $y1 $x2 $y2
    magic::erase $layer
}

# Square contact or via cut of a given side centred on a point
proc ::meadow::cut {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::meadow::pin {name layer x1 y1 x2 y2 index} {
    Box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make $index
}

# GENERATOR
# Draws one primitive from its procs TYPE_defaults, TYPE_check and
# TYPE_draw (the convention of magic::gencell) into a new cell and returns
# the cell's name. Arguments are key value pairs, keys with or without a
# leading dash, plus an optional name.
proc ::meadow::Generate {type arguments} {
    variable serial

    if {[llength $arguments] % 2 != 0} {
        Fail $type "parameters must be key value pairs, got \"$arguments\""
    }
    set parameters [${type}_defaults]
    set name ""
    foreach {key value} $arguments {
        set key [string trimleft $key -]
        if {$key eq "name"} {
            set name $value
        } elseif {![dict exists $parameters $key]} {
            Fail $type "unknown parameter \"$key\", expected one of [join [dict keys $parameters] {, }]"
        } else {
            dict set parameters $key $value
        }
    }
    set parameters [${type}_check $parameters]

    if {$name eq ""} {
        set name ${type}_[incr serial]
        while {[cellname list exists $name] ne "0"} {
            set name ${type}_[incr serial]
        }
    } elseif {[regexp {[\s/]} $name]} {
        Fail $type "name \"$name\" is not a usable cell name"
    } elseif {[cellname list exists $name] ne "0"} {
        Fail $type "cell \"$name\" already exists"
    }

    # DRAW
    set units [units]
    set previous [cellname list self]
    cellname create $name
    load $name -silent
    units internal
    set status [catch {${type}_draw $parameters} message options]
    if {!$status} {
        property library meadow
        property gencell $type
        property parameters $parameters
    }
    units {*}$units
    if {$previous ne "" && $previous ne "(UNNAMED)" && [cellname list exists $previous] ne "0"} {
        load $previous -silent
    }
    if {$status} {
        cellname delete $name
        return -options $options $message
    }
    return $name
}

# NETLIST
# The LVS schematic of a primitive, written by TYPE_netlist from the same
# parameters without reading the layout.
proc ::meadow::Netlist {type name arguments} {
    return [${type}_netlist $name [Settle $type $arguments]]
}

# Full parameter set from a partial one, as the query procs take it
proc ::meadow::Settle {type parameters} {
    if {[catch {llength $parameters} count] || $count % 2 != 0} {
        Fail $type "parameters must be key value pairs, got \"$parameters\""
    }
    set settled [${type}_defaults]
    foreach {key value} $parameters {
        set key [string trimleft $key -]
        if {$key eq "name"} continue
        if {![dict exists $settled $key]} {
            Fail $type "unknown parameter \"$key\", expected one of [join [dict keys $settled] {, }]"
        }
        dict set settled $key $value
    }
    return [${type}_check $settled]
}
