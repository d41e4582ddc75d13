proc ::meadow::mirror {args} {
    return [Generate mirror $args]
}

proc ::meadow::mirror_defaults {} {
    return {device nfet_g5v0d10v5 w 2 l 2 ratio {1 2} dummies 1 rows 1 reference internal}
}

proc ::meadow::mirror_convert {parameters} {
    return $parameters
}

proc ::meadow::mirror_check {parameters} {
    set parameters [FingerSize mirror $parameters]
    set ratio [dict get $parameters ratio]
    if {[catch {llength $ratio} length]} {
        Fail mirror "ratio \"$ratio\" is not a list"
    }
    if {$length == 0} {
        Fail mirror "ratio is empty, it needs the reference count and at least one output"
    }
    if {$length == 1} {
        Fail mirror "ratio \"$ratio\" has no output branch"
    }
    set counts {}
    foreach entry $ratio {
        lappend counts [Whole mirror "ratio entry" $entry 1]
    }
    dict set parameters ratio $counts
    dict set parameters dummies [FingerDummies mirror [dict get $parameters dummies]]

    # ROWS
    set reference [Choice mirror reference [dict get $parameters reference] {internal external}]
    set rows [Whole mirror rows [dict get $parameters rows] 1]
    set fingers [tcl::mathop::+ {*}$counts]
    if {$reference eq "external"} {
        set fingers [expr {$fingers - [lindex $counts 0]}]
    }
    if {$rows > $fingers} {
        Fail mirror "rows $rows is more than the $fingers drawn fingers"
    }
    if {$fingers % $rows} {
        Fail mirror "$fingers drawn fingers do not split into $rows equal rows"
    }
    dict set parameters rows $rows
    return $parameters
}

# FINGER ORDER
# The row is a palindrome as far as the counts allow. Each branch puts half
# its fingers (rounded down) on each side, interleaved in proportion to the
# counts, and the fingers left over from odd counts sit in the middle with
# the reference's nearest the centre. A branch with an even count, and the
# odd branch when there is only one, is centred exactly. With k odd
# branches each of those lies within k/2 places of the centre.
proc ::meadow::MirrorOrder {ratio} {
    set names [MirrorNames $ratio]
    set halves {}
    set odd {}
    foreach count $ratio name $names {
        lappend halves [expr {$count / 2}]
        if {$count % 2} {
            lappend odd $name
        }
    }

    set total [tcl::mathop::+ {*}$halves]
    set placed [lrepeat [llength $halves] 0]
    set half {}
    for {set step 1} {$step <= $total} {incr step} {
        set best -1
        set most ""
        set index 0
        foreach count $halves done $placed {
            set lag [expr {double($count) * $step / $total - $done}]
            if {$done < $count && ($most eq "" || $lag > $most + 1e-9)} {
                set most $lag
                set best $index
            }
            incr index
        }
        lset placed $best [expr {[lindex $placed $best] + 1}]
        lappend half [lindex $names $best]
    }

    set middle {}
    if {[lindex $odd 0] eq "REF"} {
        set others [lrange $odd 1 end]
        set cut [expr {[llength $others] / 2}]
        set middle [concat [lrange $others 0 [expr {$cut - 1}]] REF [lrange $others $cut end]]
    } else {
        set middle $odd
    }
    return [concat $half $middle [lreverse $half]]
}

proc ::meadow::MirrorNames {ratio} {
    set names REF
    for {set i 1} {$i < [llength $ratio]} {incr i} {
        lappend names OUT$i
    }
    return $names
}

# The palindrome is cut into equal rows in order, so the row k from the
# bottom is the reverse of the row k from the top and every branch keeps
# its centroid. An external reference is left out of the order, and REF
# is then only the gate.
proc ::meadow::MirrorRows {parameters} {
    set order [MirrorOrder [dict get $parameters ratio]]
    if {[dict get $parameters reference] eq "external"} {
        set order [lsearch -all -inline -exact -not $order REF]
    }
    set length [expr {[llength $order] / [dict get $parameters rows]}]
    set result {}
    for {set start 0} {$start < [llength $order]} {incr start $length} {
        set row {}
        foreach name [lrange $order $start [expr {$start + $length - 1}]] {
            lappend row [list REF S $name all 0]
        }
        for {set i 0} {$i < [dict get $parameters dummies]} {incr i} {
            set row [linsert $row 0 {B B B all 1}]
            lappend row {B B B all 1}
        }
        lappend result $row
    }
    return $result
}

proc ::meadow::mirror_draw {parameters} {
    return [FingerRows [dict get $parameters device] [dict get $parameters w] [dict get $parameters l] \
        [MirrorRows $parameters] {all B} shared [MirrorPorts $parameters]]
}

# NETLIST
# Ports, in this order:
#   REF            reference drain and the common gate, or the gate alone
#                  with an external reference
#   OUT1 .. OUTn   output drains, one for each ratio entry after the first
#   S              common source
#   B              substrate tap (nfet) or n-well tap (pfet)
# Every finger is one device line. Dummies have all four terminals on B.
proc ::meadow::MirrorPorts {parameters} {
    return [concat [MirrorNames [dict get $parameters ratio]] S B]
}

proc ::meadow::mirror_netlist {name parameters} {
    set model [FingerModel [dict get $parameters device]]
    set size "L=[dict get $parameters l] W=[dict get $parameters w] nf=1 m=1"
    set lines [list ".subckt $name [MirrorPorts $parameters]"]
    set serial [dict create]
    foreach finger [concat {*}[MirrorRows $parameters]] {
        lassign $finger gate source drain group dummy
        set prefix [expr {$dummy ? "XD" : "X$drain"}]
        dict incr serial $prefix
        lappend lines "${prefix}_[dict get $serial $prefix] $drain $gate $source B $model $size"
    }
    lappend lines ".ends"
    return [join $lines \n]
}
