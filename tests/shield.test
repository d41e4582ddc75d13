# magic
# Magic leaves its own options in argv, which tcltest would read as its own.
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require meadow
drc off

set scratch /tmp/meadow-shield-[pid]
file delete -force $scratch
file mkdir $scratch
cd $scratch

# LAYOUT READBACK
# Rectangles of one layer of a saved cell in nm, as the .mag file lists
# them. sky130A has 10 nm to the lambda, and magscale gives file units per
# lambda.
proc layer_rects {cell layer} {
    load $cell -silent
    save $cell
    set handle [open $cell.mag]
    set lines [split [read $handle] \n]
    close $handle
    set scale 10.0
    set current ""
    set found {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {10.0 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> current]} {
            continue
        } elseif {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            lappend found [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $scale)}}]
        }
    }
    return $found
}

proc port_labels {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set labels {}
    foreach {match layer name index} [regexp -all -inline -line {^rlabel (\S+) .* (\S+)\nport (\d+)} $text] {
        lappend labels [list $layer $name $index]
    }
    return $labels
}

proc nm {box} {
    return [lmap value $box {expr {round($value * 1000.0)}}]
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

# PLATES
set plates {
    m5_windows {layer metal5 box {0 0 30 20} openings {{1.6 1.6 3.2 3.2} {4.8 1.6 10 8} {1.6 4.8 3.2 18.4} {11.6 9.6 28.4 18.4}} net VSS}
    m5_tall {layer metal5 box {-5 -20 5 20} openings {{-3.4 -18.4 3.4 -10} {-3.4 -8.4 -1.6 18.4}} net VSS}
    m5_plain {layer metal5 box {0 0 12 7} net VSS}
    m4_windows {layer metal4 box {0 0 20 15} openings {{3.005 3.005 3.405 3.505} {6.41 3.005 10 8} {3.005 11.005 16.995 11.995}} net GND}
    m4_plain {layer metal4 box {0 0 3 9} net GND}
}
foreach {name parameters} $plates {
    meadow::shield {*}$parameters name plate_$name
}

foreach {name parameters} $plates {
    set layer [dict get $parameters layer]
    set box [nm [dict get $parameters box]]
    set openings [meadow::shield_openings $parameters]

    test shield-covered-$name "metal of $name is the box less its openings, to the square nm" -body {
        set metal [layer_rects plate_$name $layer]
        set expected [area [list $box]]
        foreach opening $openings {
            set expected [expr {$expected - [area [list [nm $opening]]]}]
        }
        list [expr {[area $metal] == $expected}] [expr {[covered $metal $box] == [area $metal]}]
    } -result {1 1}

    test shield-openings-clear-$name "every opening of $name is free of metal and inside the box" -body {
        set metal [layer_rects plate_$name $layer]
        set problems {}
        foreach opening $openings {
            set hole [nm $opening]
            if {[covered $metal $hole] != 0 || [covered [list $box] $hole] != [area [list $hole]]} {
                lappend problems $opening
            }
        }
        list [llength $openings] $problems
    } -result [list [expr {[dict exists $parameters openings] ? [llength [dict get $parameters openings]] : 0}] {}]

    test shield-port-$name "$name carries its net as port 1 on $layer" -body {
        port_labels plate_$name
    } -result [list [list $layer [dict get $parameters net] 1]]

    test shield-drc-$name "$name passes Magic's full DRC" -body {
        drc_count plate_$name
    } -result {0 {}}
}

test shield-openings-query {shield_openings gives the openings as drawn} -body {
    meadow::shield_openings {layer metal5 box {0 0 10 10} openings {{1.60 1.6 03.2 3.20} {5 5 8.4 8.4}}}
} -result {{1.6 1.6 3.2 3.2} {5 5 8.4 8.4}}

test shield-openings-none {a plate without openings has none} -body {
    meadow::shield_openings {box {0 0 10 10}}
} -result {}

test shield-property {the cell keeps its openings in its parameters property} -body {
    load plate_m5_tall -silent
    dict get [property parameters] openings
} -result {{-3.4 -18.4 3.4 -10} {-3.4 -8.4 -1.6 18.4}}

# Metal 4 bars must be wide metal. A 3 um bar, one grid step short of it,
# painted directly fails Magic's full rules (met4.5a).
test shield-metal4-narrow-bar-drc {a 3 um metal 4 bar beside a 0.4 um opening fails Magic's full DRC} -body {
    cellname create plate_narrow_bar
    load plate_narrow_bar -silent
    units microns
    box values 0 0 10um 10um
    paint metal4
    box values 3um 3um 3.4um 3.5um
    erase metal4
    units internal
    drc_count plate_narrow_bar
} -match glob -result {2 {{Spacing of metal4 features attached to and within 0.40um of large metal4 *(met4.5a)}}}

# METAL 5 LIMITS
proc m5 {args} {
    return [meadow::shield_openings [list layer metal5 box {0 0 20 20} {*}$args]]
}

test shield-m5-side-at-minimum {a 1.6 um square opening is accepted} -body {
    m5 openings {{5 5 6.6 6.6}}
} -result {{5 5 6.6 6.6}}

test shield-m5-side-narrow-x {an opening 1.595 um in x is refused} -body {
    m5 openings {{5 5 6.595 8}}
} -returnCodes error -result {meadow::shield: opening 1 is 1.595 um in x, below the metal5 minimum of 1.6 um}

test shield-m5-side-narrow-y {an opening 1.595 um in y is refused} -body {
    m5 openings {{5 5 8 6.595}}
} -returnCodes error -result {meadow::shield: opening 1 is 1.595 um in y, below the metal5 minimum of 1.6 um}

foreach {edge opening} {left {1.6 5 4 8} bottom {5 1.6 8 4} right {16 5 18.4 8} top {5 16 8 18.4}} {
    test shield-m5-edge-at-minimum-$edge "an opening 1.6 um from the $edge edge is accepted" -body {
        m5 openings [list $opening]
    } -result [list $opening]
}

foreach {edge opening} {left {1.595 5 4 8} bottom {5 1.595 8 4} right {16 5 18.405 8} top {5 16 8 18.405}} {
    test shield-m5-edge-short-$edge "an opening 1.595 um from the $edge edge is refused" -body {
        m5 openings [list $opening]
    } -returnCodes error -result {meadow::shield: opening 1 leaves 1.595 um of metal to the box edge, below the metal5 minimum of 1.6 um}
}

foreach {edge opening} {left {0 5 4 8} bottom {5 0 8 4} right {16 5 20 8} top {5 16 8 20}} {
    test shield-m5-edge-touching-$edge "an opening on the $edge edge is refused" -body {
        m5 openings [list $opening]
    } -returnCodes error -result {meadow::shield: opening 1 leaves 0 um of metal to the box edge, below the metal5 minimum of 1.6 um}
}

test shield-m5-outside {an opening reaching past the box is refused} -body {
    m5 openings {{15 5 21 8}}
} -returnCodes error -result {meadow::shield: opening 1 "15 5 21 8" is not inside the box}

test shield-m5-bar-x-at-minimum {openings 1.6 um apart in x are accepted} -body {
    m5 openings {{2 2 5 5} {6.6 2 9 5}}
} -result {{2 2 5 5} {6.6 2 9 5}}

test shield-m5-bar-x-short {openings 1.595 um apart in x are refused} -body {
    m5 openings {{2 2 5 5} {6.595 2 9 5}}
} -returnCodes error -result {meadow::shield: openings 1 and 2 leave 1.595 um of metal between them, below the metal5 minimum of 1.6 um}

test shield-m5-bar-x-short-reversed {the same pair listed the other way round is refused} -body {
    m5 openings {{6.595 2 9 5} {2 2 5 5}}
} -returnCodes error -result {meadow::shield: openings 1 and 2 leave 1.595 um of metal between them, below the metal5 minimum of 1.6 um}

test shield-m5-bar-y-at-minimum {openings 1.6 um apart in y are accepted} -body {
    m5 openings {{2 2 5 5} {2 6.6 5 9}}
} -result {{2 2 5 5} {2 6.6 5 9}}

test shield-m5-bar-y-short {openings 1.595 um apart in y are refused} -body {
    m5 openings {{2 2 5 5} {2 6.595 5 9}}
} -returnCodes error -result {meadow::shield: openings 1 and 2 leave 1.595 um of metal between them, below the metal5 minimum of 1.6 um}

test shield-m5-diagonal-x-enough {a diagonal pair 1.6 um apart in x and 1 um in y is accepted} -body {
    m5 openings {{2 2 5 5} {6.6 6 9 9}}
} -result {{2 2 5 5} {6.6 6 9 9}}

test shield-m5-diagonal-y-enough {a diagonal pair 1 um apart in x and 1.6 um in y is accepted} -body {
    m5 openings {{2 2 5 5} {6 6.6 9 9}}
} -result {{2 2 5 5} {6 6.6 9 9}}

test shield-m5-diagonal-close {a diagonal pair 1.595 um apart in both x and y is refused} -body {
    m5 openings {{2 2 5 5} {6.595 6.595 9 9}}
} -returnCodes error -result {meadow::shield: openings 1 and 2 leave 1.595 um of metal between them, below the metal5 minimum of 1.6 um}

test shield-m5-overlap {overlapping openings are refused} -body {
    m5 openings {{2 2 6 6} {5 5 9 9}}
} -returnCodes error -result {meadow::shield: openings 1 and 2 overlap}

test shield-m5-overlap-contained {an opening inside another is refused} -body {
    m5 openings {{2 2 12 12} {5 5 8 8}}
} -returnCodes error -result {meadow::shield: openings 1 and 2 overlap}

test shield-m5-touching {openings that share an edge are refused} -body {
    m5 openings {{2 2 5 5} {5 2 8 5}}
} -returnCodes error -result {meadow::shield: openings 1 and 2 leave 0 um of metal between them, below the metal5 minimum of 1.6 um}

test shield-m5-third-pair {the pair named is the one that is too close} -body {
    m5 openings {{2 2 4 4} {10 10 12 12} {2 13 4 15} {12.5 8 15 10}}
} -returnCodes error -result {meadow::shield: openings 2 and 4 leave 0.5 um of metal between them, below the metal5 minimum of 1.6 um}

test shield-m5-box-width-at-minimum {a plate 1.6 um wide and 2.5 um long is accepted} -body {
    dict get [meadow::Settle shield {layer metal5 box {0 0 1.6 2.5}}] box
} -result {0 0 1.6 2.5}

test shield-m5-box-narrow-x {a plate 1.595 um wide is refused} -body {
    meadow::Settle shield {layer metal5 box {0 0 1.595 5}}
} -returnCodes error -result {meadow::shield: box is 1.595 um in x, below the metal5 minimum width of 1.6 um}

test shield-m5-box-narrow-y {a plate 1.595 um high is refused} -body {
    meadow::Settle shield {layer metal5 box {0 0 5 1.595}}
} -returnCodes error -result {meadow::shield: box is 1.595 um in y, below the metal5 minimum width of 1.6 um}

test shield-m5-area-short {a plate of 1.6 by 2.495 um, 3.992 um2, is refused} -body {
    meadow::Settle shield {layer metal5 box {0 0 1.6 2.495}}
} -returnCodes error -result {meadow::shield: plate has 3.992 um2 of metal, below the metal5 minimum area of 4 um2}

# METAL 4 LIMITS
proc m4 {args} {
    return [meadow::shield_openings [list layer metal4 box {0 0 20 20} {*}$args]]
}

test shield-m4-hole-at-minimum {a 0.4 by 0.5 um opening, 0.2 um2, is accepted} -body {
    m4 openings {{5 5 5.4 5.5}}
} -result {{5 5 5.4 5.5}}

test shield-m4-hole-short {a 0.4 by 0.495 um opening is refused for its area} -body {
    m4 openings {{5 5 5.4 5.495}}
} -returnCodes error -result {meadow::shield: opening 1 has 0.198 um2, below the metal4 minimum hole area of 0.2 um2}

test shield-m4-hole-short-turned {a 0.495 by 0.4 um opening is refused for its area} -body {
    m4 openings {{5 5 5.495 5.4}}
} -returnCodes error -result {meadow::shield: opening 1 has 0.198 um2, below the metal4 minimum hole area of 0.2 um2}

test shield-m4-side-narrow {an opening 0.395 um in x is refused} -body {
    m4 openings {{5 5 5.395 8}}
} -returnCodes error -result {meadow::shield: opening 1 is 0.395 um in x, below the metal4 minimum of 0.4 um}

test shield-m4-bar-at-minimum {openings 3.005 um apart and 3.005 um from the edge are accepted} -body {
    m4 openings {{3.005 3.005 4 4} {7.005 3.005 8 4}}
} -result {{3.005 3.005 4 4} {7.005 3.005 8 4}}

test shield-m4-bar-short {openings 3 um apart are refused} -body {
    m4 openings {{3.005 3.005 4 4} {7 3.005 8 4}}
} -returnCodes error -result {meadow::shield: openings 1 and 2 leave 3 um of metal between them, below the metal4 minimum of 3.005 um}

test shield-m4-edge-short {an opening 3 um from the edge is refused} -body {
    m4 openings {{3 5 4 6}}
} -returnCodes error -result {meadow::shield: opening 1 leaves 3 um of metal to the box edge, below the metal4 minimum of 3.005 um}

test shield-m4-box-at-minimum {a plate 0.3 by 0.8 um is accepted} -body {
    dict get [meadow::Settle shield {layer metal4 box {0 0 0.3 0.8}}] box
} -result {0 0 0.3 0.8}

test shield-m4-box-narrow {a plate 0.295 um wide is refused} -body {
    meadow::Settle shield {layer metal4 box {0 0 0.295 2}}
} -returnCodes error -result {meadow::shield: box is 0.295 um in x, below the metal4 minimum width of 0.3 um}

test shield-m4-area-short {a plate of 0.3 by 0.795 um is refused} -body {
    meadow::Settle shield {layer metal4 box {0 0 0.3 0.795}}
} -returnCodes error -result {meadow::shield: plate has 0.2385 um2 of metal, below the metal4 minimum area of 0.24 um2}

test shield-m4-drc-minimum {the smallest metal 4 plate passes Magic's full DRC} -body {
    meadow::shield layer metal4 box {0 0 0.3 0.8} name plate_m4_least
    drc_count plate_m4_least
} -result {0 {}}

# REACH
# 2^28 internal units of 5 nm are 1342177.28 um.
test shield-reach-at-limit {a box edge exactly at the coordinate limit is accepted} -body {
    dict get [meadow::Settle shield {box {-1342177.28 0 1342177.28 10}}] box
} -result {-1342177.28 0 1342177.28 10}

test shield-reach-past-limit {a box edge one grid step past the limit is refused} -body {
    meadow::Settle shield {box {0 0 1342177.285 10}}
} -returnCodes error -result {meadow::shield: box edge at 1342177.285 um is beyond the 1342177.28 um coordinate limit}

# BAD INPUTS
test shield-layer-unknown {a layer from no kit is refused} -body {
    meadow::shield layer nokit
} -returnCodes error -result {meadow::shield: layer "nokit" is not one of metal4, metal5}

test shield-layer-metal3 {metal 3, which holds the MIM plates, is refused} -body {
    meadow::shield layer metal3
} -returnCodes error -result {meadow::shield: layer "metal3" is not one of metal4, metal5}

test shield-box-word {a box holding a word is refused} -body {
    meadow::shield box {0 0 wide 5}
} -returnCodes error -result {meadow::shield: box "wide" is not a number}

test shield-box-short {a box of three numbers is refused} -body {
    meadow::shield box {0 0 5}
} -returnCodes error -result {meadow::shield: box "0 0 5" is not a box of four numbers x1 y1 x2 y2}

test shield-box-off-grid {a box between grid points is refused} -body {
    meadow::shield box {0 0 20.001 20}
} -returnCodes error -result {meadow::shield: box 20.001 um is not on the 0.005 um grid}

test shield-box-inverted {an inverted box is refused} -body {
    meadow::shield box {20 0 0 20}
} -returnCodes error -result {meadow::shield: box "20 0 0 20" is empty or inverted}

test shield-opening-short {an opening of three numbers is refused} -body {
    meadow::shield openings {{5 5 8}}
} -returnCodes error -result {meadow::shield: opening 1 "5 5 8" is not a box of four numbers x1 y1 x2 y2}

test shield-opening-word {an opening holding a word is refused} -body {
    meadow::shield openings {{5 5 8 8} {10 10 x 14}}
} -returnCodes error -result {meadow::shield: opening 2 "x" is not a number}

test shield-opening-inverted {an inverted opening is refused} -body {
    meadow::shield openings {{8 5 5 8}}
} -returnCodes error -result {meadow::shield: opening 1 "8 5 5 8" is empty or inverted}

test shield-openings-garbled {openings that are not a list are refused} -body {
    meadow::shield openings "\{5 5 8 8"
} -returnCodes error -result "meadow::shield: openings \"\{5 5 8 8\" is not a list of boxes"

test shield-net-empty {an empty net name is refused} -body {
    meadow::shield net {}
} -returnCodes error -result {meadow::shield: net "" is not a usable net name (a letter, then letters, digits, _ or brackets)}

test shield-net-space {a net name with a space is refused} -body {
    meadow::shield net {V SS}
} -returnCodes error -result {meadow::shield: net "V SS" is not a usable net name (a letter, then letters, digits, _ or brackets)}

test shield-unknown-key {an unknown parameter is refused} -body {
    meadow::shield slots {}
} -returnCodes error -result {meadow::shield: unknown parameter "slots", expected one of layer, box, openings, net}

# NETLIST AND EXTRACTION
test shield-netlist {the schematic is the port alone} -body {
    meadow::Netlist shield plate_a {net VSS}
} -result "* shield plate_a\n.subckt plate_a VSS\n.ends"

# A plate holds no device, which signoff's analog LVS does not take, so a
# flat Magic extraction stands in: one port, no device.
test shield-extract {a plate with openings extracts to its port and no device} -body {
    load plate_m5_windows -silent
    file mkdir extract
    cd extract
    extract do local
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o plate_m5_windows.spice
    cd ..
    set handle [open extract/plate_m5_windows.spice]
    set text [read $handle]
    close $handle
    set ports [regexp -inline -line {^\.subckt \S+ (.*)$} $text]
    list [string trim [lindex $ports 1]] [regexp -all -line {^[XMDQ]} $text]
} -result {VSS 0}

cd /tmp
file delete -force $scratch
cleanupTests
quit -noprompt
