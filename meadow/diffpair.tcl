proc ::meadow::diffpair {args} {
    return [Generate diffpair $args]
}

proc ::meadow::diffpair_defaults {} {
    return {device nfet_g5v0d10v5 w 2 l 1 fingers 2 rows 1 dummies 1 source shared well shared}
}

proc ::meadow::diffpair_convert {parameters} {
    return $parameters
}

proc ::meadow::diffpair_check {parameters} {
    set parameters [FingerSize diffpair $parameters]
    set fingers [Whole diffpair fingers [dict get $parameters fingers] 2]
    if {$fingers % 2} {
        Fail diffpair "fingers $fingers is odd, and ABBA needs an even count per device"
    }
    set rows [Whole diffpair rows [dict get $parameters rows] 1]
    if {$rows > 2} {
        Fail diffpair "rows $rows is not 1 or 2"
    }
    set dummies [FingerDummies diffpair [dict get $parameters dummies]]
    set source [Choice diffpair source [dict get $parameters source] {shared split}]
    set well [Choice diffpair well [dict get $parameters well] {shared source}]
    if {$well eq "source" && [dict get $parameters device] ne "pfet_g5v0d10v5"} {
        Fail diffpair "well source needs pfet_g5v0d10v5, an nfet sits in the common substrate"
    }
    if {$well eq "source" && $source eq "shared"} {
        Fail diffpair "well source ties each well to its own source, so source must be split"
    }
    dict set parameters fingers $fingers
    dict set parameters rows $rows
    dict set parameters dummies $dummies
    return $parameters
}

# FINGER PATTERN
# One row repeats ABBA over 2 x fingers places. With two rows each row
# takes the first fingers places of that pattern and the second row swaps
# A and B (ABBA over BAAB, or AB over BA for two fingers).
proc ::meadow::DiffpairRows {parameters} {
    dict with parameters {}
    set pattern {}
    set places [expr {$rows == 1 ? 2 * $fingers : $fingers}]
    for {set i 0} {$i < $places} {incr i} {
        lappend pattern [lindex {A B B A} [expr {$i % 4}]]
    }
    set patterns [list $pattern]
    if {$rows == 2} {
        lappend patterns [string map {A B B A} $pattern]
    }

    set result {}
    foreach pattern $patterns {
        set row {}
        foreach name $pattern {
            set net [expr {$source eq "shared" ? "S" : "S$name"}]
            set group [expr {$well eq "source" ? $name : "all"}]
            lappend row [list G$name $net D$name $group 0]
        }
        # dummies take the net of the ring they sit in
        set ends {}
        foreach group [list [lindex $row 0 3] [lindex $row end 3]] {
            set net [expr {$well eq "source" ? "S$group" : "B"}]
            lappend ends [list $net $net $net $group 1]
        }
        for {set i 0} {$i < $dummies} {incr i} {
            set row [linsert $row 0 [lindex $ends 0]]
            lappend row [lindex $ends 1]
        }
        lappend result $row
    }
    return $result
}

proc ::meadow::diffpair_draw {parameters} {
    set groups {all B A SA B SB}
    set wells [expr {[dict get $parameters well] eq "source" ? "group" : "shared"}]
    return [FingerRows [dict get $parameters device] [dict get $parameters w] [dict get $parameters l] \
        [DiffpairRows $parameters] $groups $wells [DiffpairPorts $parameters]]
}

# NETLIST
# Ports, in this order:
#   DA GA DB GB    drains and gates of devices A and B
#   S              common source (source shared)
#   SA SB          sources of A and B (source split)
#   B              substrate tap of an nfet, or the n-well tap of a pfet with
#                  one shared well, absent when each well is tied to its source
# Every finger is one device line, dummies too, with gate, source, drain
# and bulk on the net of the ring around it.
proc ::meadow::DiffpairPorts {parameters} {
    set ports {DA GA DB GB}
    if {[dict get $parameters source] eq "shared"} {
        lappend ports S
    } else {
        lappend ports SA SB
    }
    if {[dict get $parameters well] eq "shared"} {
        lappend ports B
    }
    return $ports
}

proc ::meadow::diffpair_netlist {name parameters} {
    set model [FingerModel [dict get $parameters device]]
    set size "L=[dict get $parameters l] W=[dict get $parameters w] nf=1 m=1"
    set lines [list ".subckt $name [DiffpairPorts $parameters]"]
    set serial [dict create]
    foreach row [DiffpairRows $parameters] {
        foreach finger $row {
            lassign $finger gate source drain group dummy
            if {$dummy} {
                set prefix XD
                set bulk $gate
            } else {
                set prefix X[string index $gate end]
                set bulk [expr {[dict get $parameters well] eq "source" ? $source : "B"}]
            }
            dict incr serial $prefix
            lappend lines "$prefix[dict get $serial $prefix] $drain $gate $source $bulk $model $size"
        }
    }
    lappend lines ".ends"
    return [join $lines \n]
}
