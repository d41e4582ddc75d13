# magic
# Magic leaves its own options in argv, which tcltest would read as its own.
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require meadow

set magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set scratch /tmp/meadow-caparray-[pid]
file delete -force $scratch
file mkdir $scratch
cd $scratch
drc off
units internal

# CASES
set cases [dict create]
proc case {name parameters} {
    global cases
    dict set cases $name $parameters
}
source $root/tests/cases/caparray.tcl

foreach {name parameters} $cases {
    meadow::caparray {*}$parameters name $name
}

# HELPERS
proc microns {value} {
    return [expr {round($value * 1000.0 / [meadow::PerMicron]) / 1000.0}]
}

# Rectangles of each layer as the saved .mag file holds them, in internal units.
proc layers {cell} {
    load $cell -silent
    save $cell
    set handle [open $cell.mag]
    set layer ""
    set result [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $result
}

# Each capm rectangle, rebuilt from the mimcap and contact tiles that touch.
proc capacitors {cell} {
    set saved [layers $cell]
    set boxes {}
    foreach layer {mimcap mimcapcontact} {
        if {[dict exists $saved $layer]} {
            lappend boxes {*}[dict get $saved $layer]
        }
    }
    set count -1
    while {$count != [llength $boxes]} {
        set count [llength $boxes]
        set joined {}
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            set rest {}
            foreach other $joined {
                lassign $other a1 b1 a2 b2
                if {$a1 <= $x2 && $x1 <= $a2 && $b1 <= $y2 && $y1 <= $b2} {
                    set x1 [expr {min($a1, $x1)}]
                    set y1 [expr {min($b1, $y1)}]
                    set x2 [expr {max($a2, $x2)}]
                    set y2 [expr {max($b2, $y2)}]
                } else {
                    lappend rest $other
                }
            }
            set joined [linsert $rest end [list $x1 $y1 $x2 $y2]]
        }
        set boxes $joined
    }
    return [lsort -real -index 0 [lsort -real -index 1 \
        [lmap box $boxes {lmap value $box {microns $value}}]]]
}

proc sizes {boxes} {
    set result [dict create]
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        dict incr result [format "%.3f x %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    return [lsort -stride 2 $result]
}

proc steps {values} {
    set values [lsort -real -unique $values]
    set result {}
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        lappend result [format %.3f [expr {$b - $a}]]
    }
    return $result
}

proc width {cell} {
    load $cell -silent
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [microns [expr {$x2 - $x1}]]
}

# Runs a script in a fresh Magic, so that extraction and the full DRC style
# never share a session.
proc separately {name script} {
    global root magicrc scratch
    set file $scratch/$name.tcl
    set handle [open $file w]
    puts $handle "lappend auto_path [list $root]\npackage require meadow\ndrc off\ncd [list $scratch]"
    puts $handle $script
    puts $handle "quit -noprompt"
    close $handle
    return [exec magic -dnull -noconsole -rcfile $magicrc $file < /dev/null 2>@1]
}

proc draw_all {} {
    global cases
    set lines {}
    foreach {name parameters} $cases {
        lappend lines [list meadow::caparray {*}$parameters name $name]
    }
    return [join $lines \n]
}

# Device count, summed W*L and the W x L sizes for every top-plate net of a
# netlist, as {top bottom} {count area {size count ...}}.
proc devices {file} {
    set handle [open $file]
    set found [dict create]
    foreach line [split [read $handle] \n] {
        if {![regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$} $line -> top bottom rest]} continue
        if {![regexp -nocase {\ml=([0-9.]+)} $rest -> l] || ![regexp -nocase {\mw=([0-9.]+)} $rest -> w]} {
            error "no w or l in \"$line\""
        }
        dict lappend found "$top $bottom" [list $w $l]
    }
    close $handle
    return [summary $found]
}

proc summary {found} {
    set result [dict create]
    foreach key [lsort [dict keys $found]] {
        set area 0.0
        set sizes [dict create]
        foreach size [dict get $found $key] {
            lassign $size w l
            set area [expr {$area + $w * $l}]
            dict incr sizes [format "%.3fx%.3f" $w $l]
        }
        dict set result $key [list [llength [dict get $found $key]] [format %.4f $area] \
            [lsort -stride 2 $sizes]]
    }
    return $result
}

# The same figures worked out from the parameters in the test itself.
proc expected {parameters} {
    set p [dict merge [meadow::caparray_defaults] $parameters]
    dict with p {}
    set found [dict create]
    foreach {letter net} $nets {
        set count [llength [regexp -all -inline $letter [join $pattern ""]]]
        dict set found "$net $bottom" [lrepeat $count [list $w $l]]
    }
    switch $dummy {
        unit {
            set ring [lrepeat [expr {2 * $rows + 2 * $cols + 4}] [list $w $l]]
        }
        strip {
            set ring [concat [lrepeat [expr {2 * $rows}] [list $strip $l]] \
                [lrepeat [expr {2 * $cols}] [list $w $strip]] [lrepeat 4 [list $strip $strip]]]
        }
        ends {
            set ring [concat [lrepeat [expr {2 * $cols}] [list $w $l]] \
                [lrepeat [expr {2 * $rows + 4}] [list $strip $l]]]
        }
    }
    dict set found "$dummy_net $bottom" $ring
    return [summary $found]
}

# CASE LIST
test caparray-cases-count {at least five cases, each named for the type and unique} -body {
    set names [dict keys $cases]
    list [expr {[llength $names] >= 5}] [llength [lsearch -all -not -glob $names caparray_*]] \
        [expr {[llength [lsort -unique $names]] == [llength $names]}]
} -result {1 0 1}

# DRAWN GEOMETRY
test caparray-column-width {the column array with its ring fits the 20 um column} -body {
    set measured [width caparray_column]
    puts "caparray_column width $measured um"
    expr {$measured <= 20.0}
} -result 1

test caparray-column-units {column array: 32 hold units, 4 end units, 36 strip pieces} -body {
    sizes [capacitors caparray_column]
} -result {{1.000 x 5.440} 36 {5.440 x 5.440} 36}

test caparray-column-pitch {column array pitch read back in x and y} -body {
    set boxes [capacitors caparray_column]
    list [steps [lmap box $boxes {lindex $box 0}]] [lsort -unique [steps [lmap box $boxes {lindex $box 1}]]]
} -result {{1.840 6.280 6.280} 6.280}

test caparray-single-units {unequal w and l are not swapped} -body {
    set boxes [capacitors caparray_single]
    list [sizes $boxes] [steps [lmap box $boxes {lindex $box 0}]] \
        [lsort -unique [steps [lmap box $boxes {lindex $box 1}]]]
} -result {{{4.000 x 3.000} 20} {5.000 5.000 5.000 5.000} 4.000}

test caparray-strip-units {strip ring: strip pieces on all four sides and square corners} -body {
    sizes [capacitors caparray_interleave]
} -result {{1.000 x 1.000} 4 {1.000 x 3.000} 4 {3.000 x 1.000} 8 {3.000 x 3.000} 8}

test caparray-rows-2-cols-3 {2 rows by 3 columns} -body {
    meadow::caparray w 2.0 l 2.0 rows 2 cols 3 pattern {AAA AAA} nets {A P} name rows2cols3
    set boxes [capacitors rows2cols3]
    list [llength $boxes] [llength [lsort -unique [lmap box $boxes {lindex $box 0}]]] \
        [llength [lsort -unique [lmap box $boxes {lindex $box 1}]]]
} -result {20 5 4}

test caparray-rows-3-cols-2 {3 rows by 2 columns} -body {
    meadow::caparray w 2.0 l 2.0 rows 3 cols 2 pattern {AA AA AA} nets {A P} name rows3cols2
    set boxes [capacitors rows3cols2]
    list [llength $boxes] [llength [lsort -unique [lmap box $boxes {lindex $box 0}]]] \
        [llength [lsort -unique [lmap box $boxes {lindex $box 1}]]]
} -result {20 4 5}

test caparray-column-mirror {the CS half is the mirror image of the CR half} -body {
    set saved [layers caparray_column]
    set boxes [capacitors caparray_column]
    set low [expr {round([lindex [lsort -real [lmap box $boxes {lindex $box 0}]] 0] * [meadow::PerMicron])}]
    set high [expr {round([lindex [lsort -real [lmap box $boxes {lindex $box 2}]] end] * [meadow::PerMicron])}]
    set differ {}
    foreach layer {metal3 mimcap mimcapcontact metal4 via3} {
        set drawn [lsort [dict get $saved $layer]]
        set mirrored [lsort [lmap box $drawn {
            lassign $box x1 y1 x2 y2
            list [expr {$low + $high - $x2}] $y1 [expr {$low + $high - $x1}] $y2
        }]]
        if {$drawn ne $mirrored} {lappend differ $layer}
    }
    set differ
} -result {}

test caparray-track-order-1 {the widest column sets the track width, more groups on the right} -body {
    meadow::caparray w 3.0 l 2.0 rows 2 cols 2 pattern {AB AA} nets {A P B N} name order1
    meadow::CaparrayPlan [dict merge [meadow::caparray_defaults] \
        {w 3.0 l 2.0 rows 2 cols 2 pattern {AB AA} nets {A P B N}}]
} -match glob -result {* track 750}

test caparray-track-order-2 {the widest column sets the track width, more groups on the left} -body {
    meadow::caparray w 3.0 l 2.0 rows 2 cols 2 pattern {BA AA} nets {A P B N} name order2
    meadow::CaparrayPlan [dict merge [meadow::caparray_defaults] \
        {w 3.0 l 2.0 rows 2 cols 2 pattern {BA AA} nets {A P B N}}]
} -match glob -result {* track 750}

# LIMITS
test caparray-w-ring-limit {w at the least that fits a track and a stub is drawn} -body {
    meadow::caparray w 1.11 l 1.0 rows 1 cols 1 pattern A nets {A P} dummy strip name at_ring_limit
} -result at_ring_limit

test caparray-w-ring-below {w one grid step under the track limit is refused} -body {
    meadow::caparray w 1.105 l 1.0 rows 1 cols 1 pattern A nets {A P} dummy strip
} -returnCodes error -result {meadow::caparray: ring cannot be drawn: a unit column holds 2 top-plate tracks, which need w of at least 1.11 um, not 1.105 um}

test caparray-three-tracks-left {three tracks in the left column need more w} -body {
    meadow::caparray w 1.73 l 1.0 rows 2 cols 2 pattern {AB BB} nets {A P B N}
} -returnCodes error -result {meadow::caparray: ring cannot be drawn: a unit column holds 3 top-plate tracks, which need w of at least 1.74 um, not 1.73 um}

test caparray-three-tracks-right {three tracks in the right column need more w} -body {
    meadow::caparray w 1.73 l 1.0 rows 2 cols 2 pattern {BA BB} nets {A P B N}
} -returnCodes error -result {meadow::caparray: ring cannot be drawn: a unit column holds 3 top-plate tracks, which need w of at least 1.74 um, not 1.73 um}

test caparray-three-tracks-at {three tracks fit at exactly 1.74 um, in either column} -body {
    list [meadow::caparray w 1.74 l 1.0 rows 2 cols 2 pattern {AB BB} nets {A P B N} name three_left] \
        [meadow::caparray w 1.74 l 1.0 rows 2 cols 2 pattern {BA BB} nets {A P B N} name three_right]
} -result {three_left three_right}

test caparray-l-minimum {l at the capm minimum is drawn} -body {
    meadow::caparray w 2.0 l 1.0 rows 1 cols 1 pattern A nets {A P} name l_minimum
} -result l_minimum

test caparray-l-below {l one grid step under the capm minimum is refused} -body {
    meadow::caparray w 2.0 l 0.995 rows 1 cols 1 pattern A nets {A P}
} -returnCodes error -result {meadow::caparray: l 0.995 um is below the capm minimum width of 1.0 um (capm.1)}

test caparray-w-below {w under the capm minimum is refused by the capm rule first} -body {
    meadow::caparray w 0.995 l 2.0 rows 1 cols 1 pattern A nets {A P}
} -returnCodes error -result {meadow::caparray: w 0.995 um is below the capm minimum width of 1.0 um (capm.1)}

test caparray-strip-minimum {a strip at the capm minimum is drawn} -body {
    meadow::caparray w 2.0 l 2.0 rows 1 cols 1 pattern A nets {A P} dummy strip strip 1.0 name strip_minimum
} -result strip_minimum

test caparray-strip-below {a strip one grid step under the capm minimum is refused} -body {
    meadow::caparray w 2.0 l 2.0 rows 1 cols 1 pattern A nets {A P} dummy strip strip 0.995
} -returnCodes error -result {meadow::caparray: strip 0.995 um is below the capm minimum width of 1.0 um (capm.1)}

test caparray-spacing-rule {spacing at the capm rule is drawn} -body {
    meadow::caparray w 2.0 l 2.0 rows 1 cols 2 pattern AA nets {A P} spacing 0.84 name spacing_rule
    lsort -unique [steps [lmap box [capacitors spacing_rule] {lindex $box 0}]]
} -result 2.840

test caparray-spacing-below {spacing one grid step under the capm rule is refused} -body {
    meadow::caparray w 2.0 l 2.0 rows 1 cols 2 pattern AA nets {A P} spacing 0.835
} -returnCodes error -result {meadow::caparray: spacing 0.835 um is below the capm spacing of 0.84 um (capm.2a)}

test caparray-balance-equal {balance passes equal groups} -body {
    meadow::caparray w 2.0 l 2.0 rows 2 cols 2 pattern {AB BA} nets {A P B N} balance 1 name balanced
} -result balanced

test caparray-balance-more-a {balance refuses a pattern with one more A} -body {
    meadow::caparray w 2.0 l 2.0 rows 2 cols 2 pattern {AB AA} nets {A P B N} balance 1
} -returnCodes error -result {meadow::caparray: balance asks for equal groups but the pattern holds A 3, B 1}

test caparray-balance-more-b {balance refuses a pattern with one more B} -body {
    meadow::caparray w 2.0 l 2.0 rows 2 cols 2 pattern {AB BB} nets {A P B N} balance yes
} -returnCodes error -result {meadow::caparray: balance asks for equal groups but the pattern holds A 1, B 3}

# BAD INPUT
test caparray-bad-device {a device of another kit is refused} -body {
    meadow::caparray device nokit
} -returnCodes error -result {meadow::caparray: device "nokit" is not one of sky130_fd_pr__cap_mim_m3_1}

test caparray-bad-nets {nets that are not letter and net pairs are refused} -body {
    meadow::caparray nets nokit
} -returnCodes error -result {meadow::caparray: nets must be pairs of group letter and net name, got "nokit"}

test caparray-bad-net-name {a net name with a bracket is refused} -body {
    meadow::caparray nets {A P[0] B N}
} -returnCodes error -result {meadow::caparray: net of group A "P[0]" is not a usable net name}

test caparray-bad-group {a group key of two letters is refused} -body {
    meadow::caparray nets {AB P}
} -returnCodes error -result {meadow::caparray: group "AB" in nets is not a single letter}

test caparray-shared-net {two groups on one net are refused} -body {
    meadow::caparray nets {A P B P}
} -returnCodes error -result {meadow::caparray: net P is given to two groups}

test caparray-bottom-net {a group on the bottom net is refused} -body {
    meadow::caparray nets {A BOT B N}
} -returnCodes error -result {meadow::caparray: group A net BOT is the bottom plate net, which would short the group}

test caparray-dummy-net {a group on the dummy net is refused} -body {
    meadow::caparray nets {A P B N} dummy_net N
} -returnCodes error -result {meadow::caparray: group B net N is also the dummy net}

test caparray-pattern-garbage {a pattern row with digits is refused} -body {
    meadow::caparray pattern {A1 BA}
} -returnCodes error -result {meadow::caparray: pattern row 0 "A1" holds a character that is not a group letter}

test caparray-pattern-not-list {a pattern that is not a list is refused} -body {
    meadow::caparray pattern "\{AB BA"
} -returnCodes error -result "meadow::caparray: pattern \"\{AB BA\" is not a list of rows"

test caparray-pattern-rows {a pattern of the wrong row count is refused} -body {
    meadow::caparray rows 3 cols 2 pattern {AB BA}
} -returnCodes error -result {meadow::caparray: pattern has 2 rows but rows is 3}

test caparray-pattern-cols {a pattern row of the wrong length is refused} -body {
    meadow::caparray rows 2 cols 3 pattern {AB BA}
} -returnCodes error -result {meadow::caparray: pattern row 0 "AB" has 2 positions but cols is 3}

test caparray-pattern-letter {a letter with no net is refused} -body {
    meadow::caparray pattern {AB BC}
} -returnCodes error -result {meadow::caparray: pattern letter C has no net in nets}

test caparray-unused-group {a group with no unit is refused} -body {
    meadow::caparray pattern {AA AA}
} -returnCodes error -result {meadow::caparray: group B has no unit in the pattern}

test caparray-not-number {a w that is not a number is refused} -body {
    meadow::caparray w five
} -returnCodes error -result {meadow::caparray: w "five" is not a number}

test caparray-empty-value {an empty spacing is refused} -body {
    meadow::caparray spacing {}
} -returnCodes error -result {meadow::caparray: spacing "" is not a number}

test caparray-missing-value {a key with no value is refused} -body {
    meadow::caparray w 2.0 l
} -returnCodes error -result {meadow::caparray: parameters must be key value pairs, got "w 2.0 l"}

test caparray-unknown-key {an unknown key is refused} -body {
    meadow::caparray pitch 6.0
} -returnCodes error -match glob -result {meadow::caparray: unknown parameter "pitch", expected one of *}

test caparray-off-grid {a w off the 5 nm grid is refused} -body {
    meadow::caparray w 5.443
} -returnCodes error -result {meadow::caparray: w 5.443 um is not on the 0.005 um grid}

test caparray-rows-zero {zero rows are refused} -body {
    meadow::caparray rows 0 pattern {}
} -returnCodes error -result {meadow::caparray: rows 0 is below the minimum of 1}

test caparray-rows-fraction {a fractional column count is refused} -body {
    meadow::caparray cols 2.5
} -returnCodes error -result {meadow::caparray: cols "2.5" is not a whole number}

test caparray-dummy-form {an unknown dummy form is refused} -body {
    meadow::caparray dummy ring
} -returnCodes error -result {meadow::caparray: dummy "ring" is not one of unit, strip, ends}

test caparray-balance-garbage {a balance that is not a boolean is refused} -body {
    meadow::caparray balance maybe
} -returnCodes error -result {meadow::caparray: balance "maybe" is not a boolean}

test caparray-refused-leaves-nothing {a refused set leaves no cell behind} -body {
    set before [llength [cellname list allcells]]
    catch {meadow::caparray w 1.105 l 1.0 rows 1 cols 1 pattern A nets {A P} dummy strip name refused}
    list [cellname list exists refused] [expr {[llength [cellname list allcells]] - $before}]
} -result {0 0}

# GENCELL
test caparray-gencell {magic::gencell places the array} -body {
    cellname create holder
    load holder -silent
    box values 0 0 0 0
    catch {magic::gencell meadow::caparray holder_cap w 2.0 l 2.0 rows 1 cols 2 pattern AB nets {A P B N}}
    select cell holder_cap
    set found [select bbox]
    select clear
    expr {[llength $found] == 4 && [lindex $found 2] > [lindex $found 0]}
} -result 1

# NETLIST
test caparray-netlist-column {column netlist ports, device count and no multiplier on the cell} -body {
    set text [meadow::Netlist caparray caparray_column [dict get $cases caparray_column]]
    set lines [split $text \n]
    list [lindex $lines 1] [llength [lsearch -all $lines X*]] \
        [llength [lsearch -all $lines {XR* CR VSS *W=5.44 L=5.44 m=1}]] [lindex $lines end]
} -result {{.subckt caparray_column CR CS VSS} 72 16 {.ends caparray_column}}

test caparray-netlist-counts {netlist counts, W*L and sizes per top net match a hand count, every case} -body {
    set differ {}
    foreach {name parameters} $cases {
        set file $scratch/$name.netlist.spice
        set handle [open $file w]
        puts $handle [meadow::Netlist caparray $name $parameters]
        close $handle
        if {[devices $file] ne [expected $parameters]} {
            lappend differ $name [devices $file] [expected $parameters]
        }
    }
    set differ
} -result {}

# EXTRACTION
test caparray-extracted {extracted counts, W*L and sizes per top net match a hand count, every case} -body {
    set script [draw_all]
    append script \n {
        file mkdir extract
        cd extract
        foreach name [cellname list allcells] {
            if {![string match caparray_* $name]} continue
            load $name -silent
            extract all
            ext2spice lvs
            ext2spice -o $name.spice
        }
    }
    separately extract $script
    set differ {}
    foreach {name parameters} $cases {
        set file $scratch/extract/$name.spice
        if {![file exists $file]} {
            lappend differ $name missing
        } elseif {[devices $file] ne [expected $parameters]} {
            lappend differ $name [devices $file] [expected $parameters]
        }
    }
    set differ
} -result {}

test caparray-extracted-column {column array: 16 units on CR, 16 on CS, 40 dummies on VSS} -body {
    devices $scratch/extract/caparray_column.spice
} -result {{CR VSS} {16 473.4976 {5.440x5.440 16}} {CS VSS} {16 473.4976 {5.440x5.440 16}} {VSS VSS} {40 314.2144 {1.000x5.440 36 5.440x5.440 4}}}

# FULL DRC
test caparray-drc-full {Magic drc(full) finds no error in any case} -body {
    set script [draw_all]
    append script \n {
        drc euclidean on
        drc style drc(full)
        foreach name [cellname list allcells] {
            if {![string match caparray_* $name]} continue
            load $name -silent
            select top cell
            box grow center 10um
            drc check
            drc catchup
            puts "COUNT $name [drc list count total]"
        }
    }
    set output [separately drc $script]
    set result {}
    foreach {line name count} [regexp -all -inline -line {^COUNT (\S+) (.*)$} $output] {
        lappend result $name $count
    }
    list [lsort [dict keys $result]] [lsort -unique [dict values $result]]
} -result [list [lsort [dict keys $cases]] 0]

cd /
file delete -force $scratch
cleanupTests
