namespace eval ::meadow {
    # Magic fails near its 2^30 tile limit and GDS coordinates are 32 bit,
    # so every coordinate of a tiled cell is kept below 2^28 internal units.
    variable coordinate_limit [expr {1 << 28}]
}

proc ::meadow::tile {args} {
    variable coordinate_limit

    # OPTIONS
    set known {-cell -rows -cols -pitch -ypitch -name}
    set options [dict create]
    for {set i 0} {$i < [llength $args]} {incr i 2} {
        set key [lindex $args $i]
        if {$key ni $known} {
            TileError "unknown option \"$key\", expected one of [join $known {, }]"
        }
        if {$i + 1 >= [llength $args]} {
            TileError "option $key needs a value"
        }
        dict set options $key [lindex $args [expr {$i + 1}]]
    }
    foreach key {-cell -rows -cols -pitch} {
        if {![dict exists $options $key]} {
            TileError "missing required option $key"
        }
    }
    if {![dict exists $options -ypitch]} {
        dict set options -ypitch [dict get $options -pitch]
    }

    set cell [TileName -cell [dict get $options -cell]]
    set rows [TileCount -rows [dict get $options -rows]]
    set cols [TileCount -cols [dict get $options -cols]]
    if {[dict exists $options -name]} {
        set name [TileName -name [dict get $options -name]]
    } else {
        set name ${cell}_${rows}x${cols}
    }
    if {$name eq $cell} {
        TileError "-name must differ from -cell ($cell)"
    }

    # GRID
    set unit [TileGrid]
    set xpitch [TileInternal -pitch [dict get $options -pitch] $unit]
    set ypitch [TileInternal -ypitch [dict get $options -ypitch] $unit]

    # CELLS
    if {[cellname list exists $cell] eq "0" && [TileMagFile $cell] eq ""} {
        TileError "cell \"$cell\" is not loaded and no $cell.mag is on Magic's search path"
    }
    if {[cellname list exists $name] ne "0"} {
        TileError "cell \"$name\" already exists, delete it or give another -name"
    }

    set units [units]
    units internal
    set previous [cellname list self]
    set saved [box values]

    # BOUNDING BOX
    load $cell -silent
    select clear
    select top cell
    lassign [select bbox] left bottom right top
    select clear
    box values ${left}i ${bottom}i ${right}i ${top}i
    select area
    set content [what -list]
    select clear
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    set xextent [expr {($cols - 1) * $xpitch + $width}]
    set yextent [expr {($rows - 1) * $ypitch + $height}]

    set problem ""
    if {[join $content ""] eq ""} {
        set problem "cell \"$cell\" is empty"
    } elseif {$xpitch < $width} {
        set problem "-pitch [TileMicrons $xpitch $unit] um is less than the width\
            [TileMicrons $width $unit] um of cell \"$cell\", so instances would overlap"
    } elseif {$ypitch < $height} {
        set problem "-ypitch [TileMicrons $ypitch $unit] um is less than the height\
            [TileMicrons $height $unit] um of cell \"$cell\", so instances would overlap"
    } elseif {$xextent > $coordinate_limit || $yextent > $coordinate_limit} {
        set problem "array of [TileMicrons $xextent $unit] x [TileMicrons $yextent $unit] um\
            exceeds [TileMicrons $coordinate_limit $unit] um"
    } else {
        # Magic reads microns in single precision, so the scale is checked on
        # a short length and the pitch itself never goes through that parser.
        box values 0i 0i [TileMicrons 1 $unit]um [TileMicrons 1000 $unit]um
        if {[box values] ne {0 0 1 1000}} {
            set problem "Magic reads [TileMicrons 1000 $unit] um as [lindex [box values] 3]\
                internal units, not 1000"
        }
    }
    if {$problem ne ""} {
        load $previous -silent
        box values {*}[lmap value $saved {string cat $value i}]
        units {*}$units
        TileError $problem
    }

    # PLACEMENT
    cellname create $name
    load $name -silent
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set x [expr {$col * $xpitch}]
            set y [expr {$row * $ypitch}]
            box values ${x}i ${y}i ${x}i ${y}i
            getcell $cell
            set placed [box values]
            set use ${cell}_r${row}c${col}
            identify $use
            if {$placed ne [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
                    || [instance list self] ne $use} {
                select clear
                load $previous -silent
                cellname delete $name
                units {*}$units
                TileError "placing $use in \"$name\" gave \"[instance list self]\" at $placed"
            }
        }
    }

    select clear
    box values 0i 0i ${xextent}i ${yextent}i
    units {*}$units
    return $name
}

proc ::meadow::TileError {message} {
    return -level 2 -code error -errorcode {MEADOW TILE} "meadow::tile: $message"
}

proc ::meadow::TileName {option value} {
    if {$value eq "" || [regexp {[\s/]} $value]} {
        TileError "$option \"$value\" is not a usable cell name"
    }
    return $value
}

proc ::meadow::TileCount {option value} {
    if {![regexp {^[0-9]+$} $value]} {
        TileError "$option must be a whole number of at least 1, got \"$value\""
    }
    set count [string trimleft $value 0]
    if {$count eq ""} {
        TileError "$option must be a whole number of at least 1, got \"$value\""
    }
    return $count
}

# Picometres per internal unit, from the CIF output scale that Magic also
# uses to read micron values.
proc ::meadow::TileGrid {} {
    set scale [cif scale out]
    if {![string is double -strict $scale] || $scale <= 0} {
        TileError "cannot read the internal grid (cif scale out gave \"$scale\")"
    }
    set unit [expr {round($scale * 1e6)}]
    if {$unit < 1 || abs($scale * 1e6 - $unit) > 1e-6 * $unit} {
        TileError "internal grid of $scale um is not a whole number of picometres"
    }
    return $unit
}

proc ::meadow::TileInternal {option value unit} {
    variable coordinate_limit
    if {![string is double -strict $value]} {
        TileError "$option \"$value\" is not a number"
    }
    if {[string index [string trim $value] 0] eq "-"} {
        TileError "$option must be greater than zero, got $value"
    }
    if {![regexp {^\+?([0-9]*)(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$} $value \
            -> whole fraction exponent]} {
        TileError "$option \"$value\" is not a decimal number of microns"
    }

    # Exact decimal arithmetic on the digits, because expr would read a
    # leading zero as octal.
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        TileError "$option must be greater than zero, got $value"
    }
    set shift [expr {6 - [string length $fraction]}]
    if {$exponent ne ""} {
        incr shift [scan $exponent %d]
    }
    set limit [expr {$coordinate_limit * $unit}]
    if {[string length $digits] + $shift > [string length $limit] + 1} {
        TileError "$option $value um exceeds [TileMicrons $coordinate_limit $unit] um"
    }
    if {$shift >= 0} {
        set picometres [expr {$digits * 10 ** $shift}]
    } elseif {$digits % (10 ** -$shift) != 0} {
        TileError "$option $value um is not on the internal grid of [TileMicrons 1 $unit] um"
    } else {
        set picometres [expr {$digits / 10 ** -$shift}]
    }
    if {$picometres > $limit} {
        TileError "$option $value um exceeds [TileMicrons $coordinate_limit $unit] um"
    }
    if {$picometres % $unit != 0} {
        TileError "$option $value um is not on the internal grid of [TileMicrons 1 $unit] um"
    }
    return [expr {$picometres / $unit}]
}

proc ::meadow::TileMicrons {internal unit} {
    set picometres [expr {$internal * $unit}]
    set text [format %d.%06d [expr {$picometres / 1000000}] [expr {$picometres % 1000000}]]
    return [string trimright [string trimright $text 0] .]
}

# Magic looks for a cell that is not loaded as NAME.mag along its search path.
proc ::meadow::TileMagFile {cell} {
    foreach folder [path search] {
        set file [file join $folder $cell.mag]
        if {[file readable $file]} {
            return $file
        }
    }
    return ""
}
