# magic
# Magic leaves its own options in argv, which tcltest would read as its own.
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require meadow
drc off

set scratch /tmp/meadow-guardring-[pid]
file delete -force $scratch
file mkdir $scratch
cd $scratch

# LAYOUT READBACK
# Rectangles of a saved cell in nm, by layer, as the .mag file lists them.
# sky130A has 10 nm to the lambda, and magscale gives file units per lambda.
proc layout {cell} {
    load $cell -silent
    save $cell
    set handle [open $cell.mag]
    set lines [split [read $handle] \n]
    close $handle
    set scale 10.0
    set layer ""
    set result [dict create labels {}]
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {10.0 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            if {$layer ni {labels properties end checkpaint}} {
                dict set result $layer {}
            }
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$layer in {properties end checkpaint labels}} continue
            dict lappend result $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $scale)}}]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> on x1 y1 x2 y2 name]} {
            dict lappend result labels [list $name $on [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $scale)}}] 0]
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            set labels [dict get $result labels]
            lset labels end 3 $index
            dict set result labels $labels
        }
    }
    return $result
}

proc rects {layout args} {
    set found {}
    foreach layer $args {
        if {[dict exists $layout $layer]} {
            lappend found {*}[dict get $layout $layer]
        }
    }
    # Stacked licon and mcon are listed once under each contact layer.
    return [lsort -unique $found]
}

proc area {rects} {
    set total 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        incr total [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}

proc covered {rects box} {
    lassign $box left bottom right top
    set total 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set width [expr {min($x2, $right) - max($x1, $left)}]
        set height [expr {min($y2, $top) - max($y1, $bottom)}]
        if {$width > 0 && $height > 0} {
            incr total [expr {$width * $height}]
        }
    }
    return $total
}

proc bbox {rects} {
    set left Inf
    set bottom Inf
    set right -Inf
    set top -Inf
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

proc nm {box} {
    return [lmap value $box {expr {round($value * 1000.0)}}]
}

proc grown {box distance} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $distance}] [expr {$y1 - $distance}] \
        [expr {$x2 + $distance}] [expr {$y2 + $distance}]]
}

# Nearest approach of a set of rectangles to a box that they surround
proc clearance {rects box} {
    lassign $box left bottom right top
    set least Inf
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set gap [expr {max($left - $x2, $x1 - $right, $bottom - $y2, $y1 - $top)}]
        set least [expr {min($least, $gap)}]
    }
    return $least
}

# The rectangles of one layer fill exactly the band between the inner box
# grown by their clearance and their bounding box: every rectangle lies in
# the band and the areas agree, so the band has no gap and no corner open.
proc band {rects inner} {
    set outer [bbox $rects]
    set gap [clearance $rects $inner]
    set hole [grown $inner $gap]
    set expected [expr {[area [list $outer]] - [area [list $hole]]}]
    set inside [covered $rects $hole]
    lassign $outer x1 y1 x2 y2
    lassign $hole h1 v1 h2 v2
    set corners [list \
        [covered $rects [list $x1 $y1 $h1 $v1]] [area [list [list $x1 $y1 $h1 $v1]]] \
        [covered $rects [list $h2 $y1 $x2 $v1]] [area [list [list $h2 $y1 $x2 $v1]]] \
        [covered $rects [list $x1 $v2 $h1 $y2]] [area [list [list $x1 $v2 $h1 $y2]]] \
        [covered $rects [list $h2 $v2 $x2 $y2]] [area [list [list $h2 $v2 $x2 $y2]]]]
    set open {}
    foreach {have want} $corners {
        if {$have != $want} {
            lappend open $have/$want
        }
    }
    return [list [expr {$gap >= 0}] [expr {[area $rects] == $expected}] [expr {$inside == 0}] $open]
}

# Contact cuts whose centre falls in each side strip between the corners
proc sides {cuts inner outer} {
    lassign $inner x1 y1 x2 y2
    lassign $outer left bottom right top
    set counts [dict create bottom 0 top 0 left 0 right 0]
    foreach cut $cuts {
        lassign $cut a b c d
        set x [expr {($a + $c) / 2}]
        set y [expr {($b + $d) / 2}]
        if {$x > $x1 && $x < $x2 && $y < $y1 && $y > $bottom} {
            dict incr counts bottom
        } elseif {$x > $x1 && $x < $x2 && $y > $y2 && $y < $top} {
            dict incr counts top
        } elseif {$y > $y1 && $y < $y2 && $x < $x1 && $x > $left} {
            dict incr counts left
        } elseif {$y > $y1 && $y < $y2 && $x > $x2 && $x < $right} {
            dict incr counts right
        }
    }
    return $counts
}

proc drc_count {cell} {
    load $cell -silent
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set count [drc listall count total]
    set why [drc listall why]
    drc off
    return [list $count [dict keys $why]]
}

# Layer names in the .mag file for each ring
set names {
    ptap,5.0 {mvpsubdiff mvpsubdiffcont}
    ptap,1.8 {psubdiff psubdiffcont}
    nwell,5.0 {mvnsubdiff mvnsubdiffcont}
    nwell,1.8 {nsubdiff nsubdiffcont}
}

proc ring_layers {kind voltage} {
    lassign [dict get $::names $kind,$voltage] diffusion contact
    return [list $diffusion $contact]
}

# RINGS
# A wide and a narrow tap of each kind, on boxes that are longer in x than
# in y and the other way round
set rings {
    ptap_wide {kind ptap voltage 5.0 width 0.5 inner {0 0 4 2} net VSS}
    ptap_narrow {kind ptap voltage 5.0 width 0.23 inner {-1 -3 0.5 1} net VSS}
    ptap_thin {kind ptap voltage 1.8 width 0.17 inner {0 0 2 5} net GND}
    nwell_wide {kind nwell voltage 5.0 width 0.6 inner {0 0 6 3} net VDD}
    nwell_narrow {kind nwell voltage 5.0 width 0.17 inner {0 0 2 4} net VDD}
    nwell_thin {kind nwell voltage 1.8 width 0.29 inner {0 0 3 1.27} net VPWR}
}
foreach {name parameters} $rings {
    meadow::guardring {*}$parameters name ring_$name
    dict set layouts $name [layout ring_$name]
}

foreach {name parameters} $rings {
    set layout [dict get $layouts $name]
    set inner [nm [dict get $parameters inner]]
    lassign [ring_layers [dict get $parameters kind] [dict get $parameters voltage]] diffusion contact
    set bands [dict create \
        tap [rects $layout $diffusion $contact] \
        locali [rects $layout locali $contact viali] \
        metal1 [rects $layout metal1 viali]]
    if {[dict get $parameters kind] eq "nwell"} {
        dict set bands nwell [rects $layout nwell]
    }
    dict for {band found} $bands {
        test guardring-closed-$name-$band "$band of $name fills a closed band outside the inner box" -body {
            band $found $inner
        } -result {1 1 1 {}}
    }

    test guardring-inner-edge-$name "the innermost edge of $name lies on its inner box" -body {
        set least Inf
        dict for {band found} $bands {
            set least [expr {min($least, [clearance $found $inner])}]
        }
        list $least [meadow::guardring_inner $parameters] [dict get $parameters inner]
    } -result [list 0 [dict get $parameters inner] [dict get $parameters inner]]

    test guardring-outer-edge-$name "guardring_outer of $name is the bounding box of what is drawn" -body {
        set drawn {}
        dict for {band found} $bands {
            lappend drawn {*}$found
        }
        expr {[bbox $drawn] eq [nm [meadow::guardring_outer $parameters]]}
    } -result 1

    test guardring-cuts-$name "every side of $name has stacked licon and mcon cuts" -body {
        set cuts [rects $layout $contact]
        set vias [rects $layout viali]
        set outer [nm [meadow::guardring_outer $parameters]]
        set counts [sides $cuts $inner $outer]
        set empty [dict keys [dict filter $counts value 0]]
        list $empty [expr {$cuts eq $vias}] [expr {[llength $cuts] == [tcl::mathop::+ {*}[dict values $counts]]}]
    } -result {{} 1 1}

    test guardring-port-$name "$name carries its net as port 1 on metal 1" -body {
        set labels [dict get $layout labels]
        lassign [lindex $labels 0] label on box index
        set metal [rects $layout metal1 viali]
        list [llength $labels] $label $on $index [expr {[covered $metal $box] == [area [list $box]]}]
    } -result [list 1 [dict get $parameters net] metal1 1 1]
}

# Cut counts for ptap_wide, worked out from the rules: a 4 um side leaves 4 - 2 * 0.19 - 0.17 =
# 3.45 um of room, so 9 pitches of 0.36 um and 10 cuts, and a 2 um side 5.
test guardring-cut-count {cuts along each side of a 4 x 2 um p-tap ring} -body {
    set layout [dict get $layouts ptap_wide]
    sides [rects $layout mvpsubdiffcont] {0 0 4000 2000} {-500 -500 4500 2500}
} -result {bottom 10 top 10 left 5 right 5}

test guardring-cut-spacing {cuts on one side keep the 0.19 um mcon spacing} -body {
    set layout [dict get $layouts ptap_wide]
    set lefts {}
    foreach cut [rects $layout viali] {
        lassign $cut x1 y1 x2 y2
        if {$y1 < 0} {
            lappend lefts $x1
        }
    }
    set lefts [lsort -integer $lefts]
    set gaps {}
    foreach a [lrange $lefts 0 end-1] b [lrange $lefts 1 end] {
        lappend gaps [expr {$b - $a - 170}]
    }
    expr {[tcl::mathfunc::min {*}$gaps] >= 190}
} -result 1

# DRC
foreach {name parameters} $rings {
    test guardring-drc-$name "$name passes Magic's full DRC" -body {
        drc_count ring_$name
    } -result {0 {}}
}

test guardring-drc-wide-metal {a 3.5 um ring, whose metal 1 is wide metal, passes Magic's full DRC} -body {
    meadow::guardring kind ptap width 3.5 inner {0 0 10 6} name ring_wide_metal
    drc_count ring_wide_metal
} -result {0 {}}

# WIDTH
foreach {kind voltage least below} {ptap 5.0 0.23 0.225 ptap 1.8 0.17 0.165 \
        nwell 5.0 0.17 0.165 nwell 1.8 0.17 0.165} {
    test guardring-width-at-minimum-$kind-$voltage "a $least um $voltage V $kind tap is accepted" -body {
        dict get [meadow::Settle guardring [list kind $kind voltage $voltage width $least inner {0 0 3 3}]] width
    } -result $least

    test guardring-width-below-minimum-$kind-$voltage "a $below um $voltage V $kind tap is refused" -body {
        meadow::Settle guardring [list kind $kind voltage $voltage width $below inner {0 0 3 3}]
    } -returnCodes error -result "meadow::guardring: width $below um is below the $voltage V $kind minimum of $least um"
}

# REACH
# A p-tap under 0.23 um sits inside a 0.23 um metal 1 band, and an n-well
# keeps the larger of its tap enclosure and half of 0.84 um less the tap.
test guardring-reach-ptap-metal {a 0.17 um 1.8 V p-tap reaches 0.23 um, set by metal 1} -body {
    meadow::guardring_outer {kind ptap voltage 1.8 width 0.17 inner {0 0 1 1}}
} -result {-0.23 -0.23 1.23 1.23}

test guardring-reach-ptap-just-under {a 0.225 um 1.8 V p-tap still reaches 0.23 um} -body {
    meadow::guardring_outer {kind ptap voltage 1.8 width 0.225 inner {0 0 1 1}}
} -result {-0.23 -0.23 1.23 1.23}

test guardring-reach-ptap-at-metal {a 0.23 um p-tap reaches 0.23 um with metal 1 on the tap} -body {
    meadow::guardring_outer {kind ptap width 0.23 inner {0 0 1 1}}
} -result {-0.23 -0.23 1.23 1.23}

test guardring-reach-ptap-tap {a 0.5 um p-tap reaches 0.5 um, set by the tap} -body {
    meadow::guardring_outer {kind ptap width 0.5 inner {0 0 1 1}}
} -result {-0.5 -0.5 1.5 1.5}

test guardring-reach-nwell-well-width {a 0.17 um 5 V n-tap keeps 0.335 um of well each side for 0.84 um} -body {
    meadow::guardring_outer {kind nwell width 0.17 inner {0 0 2 2}}
} -result {-0.84 -0.84 2.84 2.84}

test guardring-reach-nwell-enclosure {a 0.5 um 5 V n-tap keeps the 0.33 um enclosure} -body {
    meadow::guardring_outer {kind nwell width 0.5 inner {0 0 2 2}}
} -result {-1.16 -1.16 3.16 3.16}

test guardring-reach-thin-well-width {a 0.29 um 1.8 V n-tap keeps 0.275 um of well each side} -body {
    meadow::guardring_outer {kind nwell voltage 1.8 width 0.29 inner {0 0 2 2}}
} -result {-0.84 -0.84 2.84 2.84}

test guardring-reach-thin-enclosure {a 0.5 um 1.8 V n-tap keeps the 0.18 um enclosure} -body {
    meadow::guardring_outer {kind nwell voltage 1.8 width 0.5 inner {0 0 2 2}}
} -result {-0.86 -0.86 2.86 2.86}

# INNER BOX
foreach {kind voltage least below} {ptap 5.0 0.63 0.625 ptap 1.8 0.63 0.625 \
        nwell 5.0 2 1.995 nwell 1.8 1.27 1.265} {
    test guardring-inner-at-minimum-$kind-$voltage "a $least um square hole is accepted for a $voltage V $kind" -body {
        meadow::guardring_inner [list kind $kind voltage $voltage inner [list 0 0 $least $least]]
    } -result [list 0 0 $least $least]

    test guardring-inner-narrow-x-$kind-$voltage "a hole $below um in x is refused for a $voltage V $kind" -body {
        meadow::guardring_inner [list kind $kind voltage $voltage inner [list 0 0 $below 10]]
    } -returnCodes error -result "meadow::guardring: inner box is $below um in x, below the $least um that a $voltage V $kind ring needs"

    test guardring-inner-narrow-y-$kind-$voltage "a hole $below um in y is refused for a $voltage V $kind" -body {
        meadow::guardring_inner [list kind $kind voltage $voltage inner [list 0 0 10 $below]]
    } -returnCodes error -result "meadow::guardring: inner box is $below um in y, below the $least um that a $voltage V $kind ring needs"
}

# HVI HOLE
# The 5 V p-tap's HVI hole is the inner side less 2 x 0.185 um.
foreach {size} {1.06 1.07} {
    test guardring-hvi-hole-clear-$size "a $size um 5 V p-tap hole is accepted" -body {
        meadow::guardring_inner [list inner [list 0 0 $size $size]]
    } -result [list 0 0 $size $size]
}

test guardring-hvi-hole-x {a 1.065 um 5 V p-tap hole in x is refused} -body {
    meadow::guardring_inner {inner {0 0 1.065 3}}
} -returnCodes error -result {meadow::guardring: inner box is 1.065 um in x, which leaves a 0.695 um HVI hole (hvi.2a), so widen or narrow it by 0.005 um}

test guardring-hvi-hole-y {a 1.065 um 5 V p-tap hole in y is refused} -body {
    meadow::guardring_inner {inner {0 0 3 1.065}}
} -returnCodes error -result {meadow::guardring: inner box is 1.065 um in y, which leaves a 0.695 um HVI hole (hvi.2a), so widen or narrow it by 0.005 um}

test guardring-hvi-hole-thin {a 1.065 um 1.8 V p-tap hole has no HVI and is accepted} -body {
    meadow::guardring_inner {kind ptap voltage 1.8 inner {0 0 1.065 1.065}}
} -result {0 0 1.065 1.065}

test guardring-hvi-hole-drc {a 1.06 um 5 V p-tap ring passes Magic's full DRC} -body {
    meadow::guardring inner {0 0 1.06 1.07} width 0.23 name ring_hvi_hole
    drc_count ring_hvi_hole
} -result {0 {}}

test guardring-inner-empty {an inner box of no width is refused} -body {
    meadow::guardring_inner {inner {1 0 1 5}}
} -returnCodes error -result {meadow::guardring: inner "1 0 1 5" is empty or inverted}

test guardring-inner-inverted {an inner box given right to left is refused} -body {
    meadow::guardring_inner {inner {5 0 0 5}}
} -returnCodes error -result {meadow::guardring: inner "5 0 0 5" is empty or inverted}

test guardring-inner-inverted-y {an inner box given top to bottom is refused} -body {
    meadow::guardring_inner {inner {0 5 5 0}}
} -returnCodes error -result {meadow::guardring: inner "0 5 5 0" is empty or inverted}

test guardring-inner-off-grid {a coordinate between grid points is refused} -body {
    meadow::guardring_inner {inner {0 0 5.0025 5}}
} -returnCodes error -result {meadow::guardring: inner 5.0025 um is not on the 0.005 um grid}

test guardring-width-off-grid {a width between grid points is refused} -body {
    meadow::guardring_inner {width 0.5025}
} -returnCodes error -result {meadow::guardring: width 0.5025 um is not on the 0.005 um grid}

test guardring-inner-normalised {numbers are written back in one form} -body {
    meadow::Settle guardring {-kind ptap -voltage 5 -inner {0.0 -0 05.50 5e0} -width .50}
} -result {kind ptap voltage 5.0 inner {0 0 5.5 5} width 0.5 net VSS}

# 2^28 internal units of 5 nm are 1342177.28 um.
test guardring-reach-at-limit {an outer edge exactly at the coordinate limit is accepted} -body {
    meadow::guardring_outer {width 0.5 inner {0 0 1342176.78 10}}
} -result {-0.5 -0.5 1342177.28 10.5}

test guardring-reach-past-limit {an outer edge one grid step past the limit is refused} -body {
    meadow::guardring_outer {width 0.5 inner {0 0 1342176.785 10}}
} -returnCodes error -result {meadow::guardring: outer edge at 1342177.285 um is beyond the 1342177.28 um coordinate limit}

test guardring-reach-past-limit-low {a lower edge past the negative limit is refused} -body {
    meadow::guardring_outer {width 0.5 inner {-1342176.785 0 10 10}}
} -returnCodes error -result {meadow::guardring: outer edge at -1342177.285 um is beyond the 1342177.28 um coordinate limit}

# BAD INPUTS
test guardring-kind-unknown {a kind from no kit is refused} -body {
    meadow::guardring kind nokit
} -returnCodes error -result {meadow::guardring: kind "nokit" is not one of ptap, nwell}

test guardring-voltage-unknown {a voltage with no tap variant is refused} -body {
    meadow::guardring voltage 3.3
} -returnCodes error -result {meadow::guardring: voltage 3.3 is not one of 1.8, 5.0}

test guardring-width-word {a width that is not a number is refused} -body {
    meadow::guardring width wide
} -returnCodes error -result {meadow::guardring: width "wide" is not a number}

test guardring-width-nan {NaN is refused as a width} -body {
    meadow::guardring width NaN
} -returnCodes error -result {meadow::guardring: width "NaN" is not a number}

test guardring-width-hex {a hexadecimal width is refused} -body {
    meadow::guardring width 0x1
} -returnCodes error -result {meadow::guardring: width "0x1" is not a decimal number of microns}

test guardring-inner-short {an inner box of three numbers is refused} -body {
    meadow::guardring inner {0 0 5}
} -returnCodes error -result {meadow::guardring: inner "0 0 5" is not a box of four numbers x1 y1 x2 y2}

test guardring-inner-garbled {an inner box that is not a list is refused} -body {
    meadow::guardring inner "0 0 \{5 5"
} -returnCodes error -result "meadow::guardring: inner \"0 0 \{5 5\" is not a box of four numbers x1 y1 x2 y2"

test guardring-inner-word {an inner box holding a word is refused} -body {
    meadow::guardring inner {0 0 five 5}
} -returnCodes error -result {meadow::guardring: inner "five" is not a number}

test guardring-net-empty {an empty net name is refused} -body {
    meadow::guardring net {}
} -returnCodes error -result {meadow::guardring: net "" is not a usable net name (a letter, then letters, digits, _ or brackets)}

test guardring-net-space {a net name with a space is refused} -body {
    meadow::guardring net {V SS}
} -returnCodes error -result {meadow::guardring: net "V SS" is not a usable net name (a letter, then letters, digits, _ or brackets)}

test guardring-unknown-key {an unknown parameter is refused} -body {
    meadow::guardring inner {0 0 5 5} height 2
} -returnCodes error -result {meadow::guardring: unknown parameter "height", expected one of kind, voltage, inner, width, net}

test guardring-query-unknown-key {the queries refuse an unknown parameter too} -body {
    meadow::guardring_inner {box {0 0 5 5}}
} -returnCodes error -result {meadow::guardring: unknown parameter "box", expected one of kind, voltage, inner, width, net}

test guardring-query-odd {the queries refuse a list that is not key value pairs} -body {
    meadow::guardring_outer {inner}
} -returnCodes error -result {meadow::guardring: parameters must be key value pairs, got "inner"}

test guardring-refused-leaves-no-cell {a refused call creates no cell} -body {
    catch {meadow::guardring width 0.1 name ring_refused}
    cellname list exists ring_refused
} -result 0

# NETLIST AND EXTRACTION
test guardring-netlist {the schematic is the port alone} -body {
    meadow::Netlist guardring ring_a {kind nwell net VDD inner {0 0 3 3}}
} -result "* guardring ring_a\n.subckt ring_a VDD\n.ends"

# A ring holds no device, which signoff's analog LVS does not take, so a
# flat Magic extraction stands in: one port, no device.
foreach {name parameters} $rings {
    test guardring-extract-$name "$name extracts to its port and no device" -body {
        load ring_$name -silent
        file mkdir extract_$name
        cd extract_$name
        extract do local
        extract all
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -o ring_$name.spice
        cd ..
        set handle [open extract_$name/ring_$name.spice]
        set text [read $handle]
        close $handle
        set ports [regexp -inline -line {^\.subckt \S+ (.*)$} $text]
        set devices [regexp -all -line {^[XMDQ]} $text]
        list [string trim [lindex $ports 1]] $devices
    } -result [list [dict get $parameters net] 0]
}

test guardring-gencell {magic::gencell places an instance of a new ring} -body {
    load ring_host -silent
    box values 0 0 0 0
    catch {magic::gencell meadow::guardring ring_instance kind nwell width 0.3 inner {0 0 3 3}}
    select clear
    select top cell
    set uses [instance list children]
    select clear
    load [instance list celldef ring_instance] -silent
    set parameters [property parameters]
    list $uses [dict get $parameters kind] [dict get $parameters width]
} -result {ring_instance nwell 0.3}

cd /tmp
file delete -force $scratch
cleanupTests
quit -noprompt
