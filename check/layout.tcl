drc off

# SETTINGS
# Cell names and layers of meadow_top. A settings file named on the command
# line replaces any of them, so that the tests can run on small cells.
set settings {
    columns 4
    ring column_ring
    pair_cells {column_sample column_clamp column_crowbar column_hold column_buffer}
    outside_cells {column_load column_standing column_select column_select_n column_inverter_p column_inverter_n}
    ring_tap {mvpsubdiff mvpsubdiffcont}
    ring_contact mvpsubdiffcont
    ring_via viali
    ring_net VSS
    well_ring column_well_ring
    well_cells {column_buffer}
    well_ring_tap {mvnsubdiff mvnsubdiffcont}
    well_ring_contact mvnsubdiffcont
    well_ring_net VDD
    array_ring pixel_array_nwell
    shield_layers {metal5 via4 rmetal5 mimcap2contact mrdlcontact}
    shield_net VSS
    openings {}
}

# Gates, source and drain diffusion, diodes, resistors and capacitors:
# every type that Magic extracts as part of a device
set device_layers {
    nmos scnmos npd npass pmos scpmos scpmoshvt ppu nnmos mvnmos mvpmos mvnnmos mvnmosesd mvpmosesd
    varactor mvvaractor pmoslvt pmosmvt pmoshvt nmoslvt varactorhvt nsonos sramnvar srampvar
    ndiff pdiff mvndiff mvpdiff ndiffc pdiffc mvndiffc mvpdiffc extdrain
    npolyres ppolyres xpolyres xpolycontact ndiffres pdiffres mvndiffres mvpdiffres rmp
    pdiode ndiode nndiode pdiodec ndiodec nndiodec mvpdiode mvndiode mvpdiodec mvndiodec
    pdiodelvt pdiodehvt ndiodelvt pdiodelvtc pdiodehvtc ndiodelvtc photodiode
    mimcap mimcapcontact mimcap2 mimcap2contact pbase nbase
}

# Sections that Magic writes with rectangles that are not paint
set ignored_sections {checkpaint error_p error_s error_ps}

set lambda_nm 10   ;# sky130A
set finding_count 0
set finding_limit 20

# OUTPUT
proc finding {rule text} {
    global finding_count
    incr finding_count
    puts "rule $rule: $text"
}

proc finish {verdict} {
    puts "layout check: $verdict"
    flush stdout
    exit [expr {$verdict eq "pass" ? 0 : 1}]
}

# An input the check cannot read stops it with one rule 1 finding.
proc refuse {message} {
    return -code error -errorcode {LAYOUT INPUT} $message
}

proc microns {nm} {
    set sign [expr {$nm < 0 ? "-" : ""}]
    set nm [expr {abs($nm)}]
    set text [format %d.%03d [expr {$nm / 1000}] [expr {$nm % 1000}]]
    return $sign[string trimright [string trimright $text 0] .]
}

proc square_microns {area} {
    set text [format %d.%06d [expr {$area / 1000000}] [expr {$area % 1000000}]]
    return [string trimright [string trimright $text 0] .]
}

proc box_text {box} {
    lassign $box x1 y1 x2 y2
    return "([microns $x1], [microns $y1]) to ([microns $x2], [microns $y2]) um"
}

proc size_text {box} {
    lassign $box x1 y1 x2 y2
    return "[microns [expr {$x2 - $x1}]] x [microns [expr {$y2 - $y1}]] um"
}

# Whole nanometres from a decimal number of microns, without floating point
proc nanometres {text} {
    if {![regexp {^(-?)([0-9]+)(?:\.([0-9]{1,3}))?$} $text -> sign whole fraction]} {
        refuse "\"$text\" is not a number of microns with at most three decimals"
    }
    set fraction [string range ${fraction}000 0 2]
    set nm [expr {[scan $whole %d] * 1000 + [scan $fraction %d]}]
    return [expr {$sign eq "-" ? -$nm : $nm}]
}

# LAYERS
# Every layer name goes through Magic's own tech, so aliases compare equal
# and a name the kit does not know stops the check.
set canonical [dict create]
proc layer_key {name where} {
    global canonical
    if {![dict exists $canonical $name]} {
        if {[catch {tech layers $name} key] || $key eq ""} {
            refuse "$where names the layer \"$name\", which the [tech name] tech does not know"
        }
        dict set canonical $name $key
    }
    return [dict get $canonical $name]
}

proc layer_keys {names where} {
    return [lmap name $names {layer_key $name $where}]
}

# TRANSFORMS
# Magic's transform {a b c d e f} takes x y to a*x + b*y + c, d*x + e*y + f.
set identity {1 0 0 0 1 0}

proc transform_rect {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc compose {outer inner} {
    lassign $outer A B C D E F
    lassign $inner a b c d e f
    return [list [expr {$A * $a + $B * $d}] [expr {$A * $b + $B * $e}] [expr {$A * $c + $B * $f + $C}] \
        [expr {$D * $a + $E * $d}] [expr {$D * $b + $E * $e}] [expr {$D * $c + $E * $f + $F}]]
}

# Side of the block as seen in the top cell
proc side_name {transform side} {
    lassign $transform a b c d e f
    lassign [dict get {left {-1 0} right {1 0} bottom {0 -1} top {0 1}} $side] x y
    set seen [list [expr {$a * $x + $b * $y}] [expr {$d * $x + $e * $y}]]
    return [dict get {{-1 0} left {1 0} right {0 -1} bottom {0 1} top} $seen]
}

# REGIONS
# A region is a list of slabs {y1 y2 {x1 x2 x1 x2 ...}}, disjoint and sorted
# in y, each holding sorted x intervals that neither overlap nor touch. All
# coordinates are whole nanometres, so every operation is exact.
proc intervals_combine {first second operation} {
    set events {}
    foreach {low high} $first {
        lappend events [list $low 0 1] [list $high 0 -1]
    }
    foreach {low high} $second {
        lappend events [list $low 1 1] [list $high 1 -1]
    }
    set events [lsort -integer -index 0 $events]
    set result {}
    set inside 0
    set depth(0) 0
    set depth(1) 0
    set count [llength $events]
    set index 0
    while {$index < $count} {
        set x [lindex $events $index 0]
        while {$index < $count && [lindex $events $index 0] == $x} {
            lassign [lindex $events $index] - which step
            incr depth($which) $step
            incr index
        }
        switch $operation {
            or {set now [expr {$depth(0) > 0 || $depth(1) > 0}]}
            and {set now [expr {$depth(0) > 0 && $depth(1) > 0}]}
            minus {set now [expr {$depth(0) > 0 && $depth(1) <= 0}]}
        }
        if {$now != $inside} {
            lappend result $x
            set inside $now
        }
    }
    return $result
}

proc append_slab {name y1 y2 intervals} {
    upvar 1 $name region
    if {$intervals eq ""} {
        return
    }
    if {[llength $region] > 0} {
        lassign [lindex $region end] lower upper last
        if {$upper == $y1 && $last eq $intervals} {
            lset region end 1 $y2
            return
        }
    }
    lappend region [list $y1 $y2 $intervals]
}

proc region_from_rects {rects} {
    set starts [dict create]
    set ends [dict create]
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} continue
        dict lappend starts $y1 [list $x1 $x2]
        dict lappend ends $y2 [list $x1 $x2]
        lappend ys $y1 $y2
    }
    set ys [lsort -integer -unique $ys]
    set active [dict create]
    set region {}
    set count [llength $ys]
    for {set index 0} {$index < $count - 1} {incr index} {
        set y [lindex $ys $index]
        if {[dict exists $ends $y]} {
            foreach span [dict get $ends $y] {
                dict incr active $span -1
                if {[dict get $active $span] == 0} {
                    dict unset active $span
                }
            }
        }
        if {[dict exists $starts $y]} {
            foreach span [dict get $starts $y] {
                dict incr active $span
            }
        }
        set intervals {}
        foreach span [lsort -integer -index 0 [dict keys $active]] {
            lassign $span low high
            if {[llength $intervals] > 0 && $low <= [lindex $intervals end]} {
                lset intervals end [expr {max($high, [lindex $intervals end])}]
            } else {
                lappend intervals $low $high
            }
        }
        append_slab region $y [lindex $ys $index+1] $intervals
    }
    return $region
}

proc region_combine {first second operation} {
    set ys {}
    foreach slab [concat $first $second] {
        lappend ys [lindex $slab 0] [lindex $slab 1]
    }
    set ys [lsort -integer -unique $ys]
    set region {}
    set one 0
    set two 0
    set ones [llength $first]
    set twos [llength $second]
    set count [llength $ys]
    for {set index 0} {$index < $count - 1} {incr index} {
        set y [lindex $ys $index]
        while {$one < $ones && [lindex $first $one 1] <= $y} {incr one}
        while {$two < $twos && [lindex $second $two 1] <= $y} {incr two}
        set a {}
        set b {}
        if {$one < $ones && [lindex $first $one 0] <= $y} {
            set a [lindex $first $one 2]
        }
        if {$two < $twos && [lindex $second $two 0] <= $y} {
            set b [lindex $second $two 2]
        }
        append_slab region $y [lindex $ys $index+1] [intervals_combine $a $b $operation]
    }
    return $region
}

proc region_rects {region} {
    set rects {}
    foreach slab $region {
        lassign $slab y1 y2 intervals
        foreach {x1 x2} $intervals {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

proc area_of {rects} {
    set area 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $area
}

proc bbox_of {rects} {
    if {[llength $rects] == 0} {
        return {}
    }
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Connected pieces of a region, each as its list of rectangles. Rectangles
# that meet only at a corner count as joined, so that a ring whose bands
# touch only at a corner is open there.
proc region_pieces {region} {
    set rects {}
    set rows {}
    foreach slab $region {
        lassign $slab y1 y2 intervals
        set row {}
        foreach {x1 x2} $intervals {
            lappend row [llength $rects]
            lappend rects [list $x1 $y1 $x2 $y2]
        }
        lappend rows $row
    }
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }
    for {set row 0} {$row < [llength $rows] - 1} {incr row} {
        set lower [lindex $rows $row]
        set upper [lindex $rows $row+1]
        if {[llength $lower] == 0 || [llength $upper] == 0} continue
        if {[lindex $rects [lindex $lower 0] 3] != [lindex $rects [lindex $upper 0] 1]} continue
        set i 0
        set j 0
        while {$i < [llength $lower] && $j < [llength $upper]} {
            lassign [lindex $rects [lindex $lower $i]] a1 - a2
            lassign [lindex $rects [lindex $upper $j]] b1 - b2
            if {$a1 <= $b2 && $b1 <= $a2} {
                set p [Root parent [lindex $lower $i]]
                set q [Root parent [lindex $upper $j]]
                set parent($p) $q
            }
            if {$a2 < $b2} {incr i} else {incr j}
        }
    }
    set pieces [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend pieces [Root parent $index] [lindex $rects $index]
    }
    return [dict values $pieces]
}

proc Root {name index} {
    upvar 1 $name parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# READING
# Each cell is read from the .mag text that Magic wrote, in nanometres.
set cells [dict create]

proc locate {name hint parent} {
    global search cells
    set candidates {}
    if {$hint ne "" && $parent ne ""} {
        lappend candidates [file join [file dirname [dict get $cells $parent file]] $hint $name.mag]
    }
    foreach folder $search {
        lappend candidates [file join $folder $name.mag]
    }
    foreach candidate $candidates {
        if {[file isfile $candidate]} {
            return $candidate
        }
    }
    if {$parent eq ""} {
        refuse "the cell $name is not in [join $search {, }]"
    }
    refuse "the cell $name, used in $parent, is not in [join $search {, }]"
}

proc read_cell {name hint parent stack} {
    global cells lambda_nm ignored_sections
    if {$name in $stack} {
        refuse "the cell $name contains itself"
    }
    if {[dict exists $cells $name]} {
        return
    }
    set file [locate $name $hint $parent]
    if {[catch {open $file} handle]} {
        refuse "cannot read $file: $handle"
    }
    set text [read $handle]
    close $handle

    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        refuse "$file is not a Magic layout"
    }
    set scale $lambda_nm
    set tech ""
    set section ""
    set rects [dict create]
    set uses {}
    set labels {}
    set use {}
    set ended 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$ended} {
            refuse "$file line $number follows << end >>"
        }
        set where "$file line $number"
        if {[regexp {^tech (\S+)$} $line -> tech]} {
            if {$tech ne [tech name]} {
                refuse "the cell $name in $file is drawn for $tech, but Magic runs [tech name]"
            }
        } elseif {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> numerator denominator]} {
            set numerator [scan $numerator %d]
            set denominator [scan $denominator %d]
            if {$denominator == 0 || ($lambda_nm * $numerator) % $denominator != 0} {
                refuse "$where: magscale $numerator $denominator is not a whole number of nanometres"
            }
            set scale [expr {$lambda_nm * $numerator / $denominator}]
        } elseif {[regexp {^timestamp -?[0-9]+$} $line]} {
            continue
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$use ne ""} {
                lappend uses $use
                set use {}
            }
            if {$section eq "end"} {
                set ended 1
            } elseif {$section ni [concat labels properties $ignored_sections]} {
                set section [layer_key $section $where]
            }
        } elseif {[regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> x1 y1 x2 y2]} {
            if {$section in $ignored_sections} continue
            if {$section in {"" labels properties} || $use ne ""} {
                refuse "$where: a rectangle outside a layer section"
            }
            dict lappend rects $section [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^use (\S+) +(\S+)(?: +(\S+))?$} $line -> child id childhint]} {
            if {$use ne ""} {
                lappend uses $use
            }
            set use [dict create cell $child id $id hint $childhint transform {}]
            set section ""
        } elseif {[regexp {^array } $line]} {
            refuse "$where: arrayed uses are not handled by this check"
        } elseif {[regexp {^transform (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} \
                $line -> a b c d e f]} {
            if {$use eq ""} {
                refuse "$where: a transform outside a use"
            }
            if {abs($a) + abs($b) != 1 || abs($d) + abs($e) != 1 || abs($a) != abs($e)} {
                refuse "$where: the transform is not a Manhattan one"
            }
            dict set use transform [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
        } elseif {[regexp {^box -?[0-9]+ -?[0-9]+ -?[0-9]+ -?[0-9]+$} $line]} {
            if {$use eq ""} {
                refuse "$where: a box outside a use"
            }
        } elseif {[regexp {^rlabel (\S+) (?:s )?(-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) -?[0-9]+ (.+)$} \
                $line -> layer x1 y1 x2 y2 label]
                || [regexp {^flabel (\S+) (?:s )?(-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) -?[0-9]+ \S+ [0-9]+ -?[0-9]+ -?[0-9]+ -?[0-9]+ (.+)$} \
                $line -> layer x1 y1 x2 y2 label]} {
            if {$section ne "labels"} {
                refuse "$where: a label outside the labels section"
            }
            set key [expr {$layer eq "space" ? "space" : [layer_key $layer $where]}]
            lappend labels [list $label $key [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^port [0-9]+ } $line] && $section eq "labels"} {
            continue
        } elseif {[regexp {^string \S+} $line] && $section eq "properties"} {
            continue
        } else {
            refuse "$where is not understood: \"$line\""
        }
    }
    if {!$ended} {
        refuse "$file ends without << end >>"
    }
    if {$tech eq ""} {
        refuse "$file names no tech"
    }
    foreach use $uses {
        if {[dict get $use transform] eq ""} {
            refuse "$file: the use [dict get $use id] has no transform"
        }
    }

    dict set cells $name [dict create file $file rects $rects uses $uses labels $labels]
    foreach use $uses {
        read_cell [dict get $use cell] [dict get $use hint] $name [concat $stack $name]
    }
}

# HIERARCHY
# Placements of every cell below the top, each as {path cell transform
# parent}, the path joining use names with slashes
proc placements {name transform path} {
    global cells
    set found {}
    foreach use [dict get $cells $name uses] {
        set child [dict get $use cell]
        set childpath [string trimleft $path/[dict get $use id] /]
        set childtransform [compose $transform [dict get $use transform]]
        lappend found [list $childpath $child $childtransform $path]
        lappend found {*}[placements $child $childtransform $childpath]
    }
    return $found
}

# Bounding box of all paint below a cell, in its own coordinates
set boxes [dict create]
proc cell_bbox {name} {
    global cells boxes
    if {[dict exists $boxes $name]} {
        return [dict get $boxes $name]
    }
    set rects {}
    dict for {layer list} [dict get $cells $name rects] {
        lappend rects {*}$list
    }
    foreach use [dict get $cells $name uses] {
        set box [cell_bbox [dict get $use cell]]
        if {$box ne ""} {
            lappend rects [transform_rect [dict get $use transform] $box]
        }
    }
    set box [bbox_of $rects]
    dict set boxes $name $box
    return $box
}

# Rectangles of some layers below a cell, in the coordinates given by
# transform, leaving out the subtrees of the cells in skip
proc flat_rects {name layers transform skip} {
    global cells
    set found {}
    dict for {layer list} [dict get $cells $name rects] {
        if {$layer in $layers} {
            foreach rect $list {
                lappend found [transform_rect $transform $rect]
            }
        }
    }
    foreach use [dict get $cells $name uses] {
        if {[dict get $use cell] in $skip} continue
        lappend found {*}[flat_rects [dict get $use cell] $layers \
            [compose $transform [dict get $use transform]] $skip]
    }
    return $found
}

# The same, as a dictionary of rectangle lists by layer
proc flat_layers {name layers transform skip} {
    global cells
    set found [dict create]
    dict for {layer list} [dict get $cells $name rects] {
        if {$layer in $layers} {
            foreach rect $list {
                dict lappend found $layer [transform_rect $transform $rect]
            }
        }
    }
    foreach use [dict get $cells $name uses] {
        if {[dict get $use cell] in $skip} continue
        dict for {layer list} [flat_layers [dict get $use cell] $layers \
                [compose $transform [dict get $use transform]] $skip] {
            dict lappend found $layer {*}$list
        }
    }
    return $found
}

proc has_label {name text layers} {
    global cells
    foreach label [dict get $cells $name labels] {
        if {[lindex $label 0] eq $text && ($layers eq "" || [lindex $label 1] in $layers)} {
            return 1
        }
    }
    foreach use [dict get $cells $name uses] {
        if {[has_label [dict get $use cell] $text $layers]} {
            return 1
        }
    }
    return 0
}

# GUARD RING OF ONE BLOCK
# Worked out once for each block cell and ring cell, in the block's
# coordinates. The ring is the tap of the ring cell. Its outer box bounds
# the tap, and the inner opening is the largest piece of the outer box that
# the tap leaves free.
proc ring_shape {block ringcell tap contact via net tapnames} {
    global cells
    set survey [dict create missing {} open {} uncontacted {} unlabelled 0]
    set ringuse [lsearch -inline -index 1 [lmap use [dict get $cells $block uses] {
        list [dict get $use id] [dict get $use cell] [dict get $use transform]
    }] $ringcell]
    lassign $ringuse - - ringtransform

    set taps [flat_rects $ringcell $tap $ringtransform {}]
    if {[llength $taps] == 0} {
        dict lappend survey missing "has no tap ([join $tapnames {, }])"
        return $survey
    }
    if {![has_label $ringcell $net {}]} {
        dict set survey unlabelled 1
    }

    # CLOSED
    set outer [bbox_of $taps]
    lassign $outer ox1 oy1 ox2 oy2
    set free [region_combine [region_from_rects [list $outer]] [region_from_rects $taps] minus]
    set interior {}
    set largest 0
    foreach piece [region_pieces $free] {
        set area [area_of $piece]
        if {$area > $largest} {
            set largest $area
            set interior $piece
        }
    }
    if {$interior eq ""} {
        dict lappend survey missing "has no inner opening"
        return $survey
    }
    foreach side {left right bottom top} {
        set spans {}
        foreach rect $interior {
            lassign $rect x1 y1 x2 y2
            switch $side {
                left {if {$x1 == $ox1} {lappend spans [list $ox1 $y1 $ox1 $y2]}}
                right {if {$x2 == $ox2} {lappend spans [list $ox2 $y1 $ox2 $y2]}}
                bottom {if {$y1 == $oy1} {lappend spans [list $x1 $oy1 $x2 $oy1]}}
                top {if {$y2 == $oy2} {lappend spans [list $x1 $oy2 $x2 $oy2]}}
            }
        }
        if {$spans ne ""} {
            dict lappend survey open [list $side [bbox_of $spans]]
        }
    }
    set inner [bbox_of $interior]
    dict set survey inner $inner
    dict set survey interior $interior
    lassign $inner ix1 iy1 ix2 iy2

    # CONTACTED
    # A side counts as contacted when a tap contact under an mcon lies on
    # its straight part. The corners belong to no side.
    set contacts [flat_rects $ringcell $contact $ringtransform {}]
    set vias [flat_rects $ringcell $via $ringtransform {}]
    set stacks [region_combine [region_from_rects $contacts] [region_from_rects $vias] and]
    set bands [dict create \
        left [list $ox1 $iy1 $ix1 $iy2] right [list $ix2 $iy1 $ox2 $iy2] \
        bottom [list $ix1 $oy1 $ix2 $iy1] top [list $ix1 $iy2 $ix2 $oy2]]
    dict for {side band} $bands {
        if {[lsearch -index 0 [dict get $survey open] $side] >= 0} continue
        set on [region_combine $stacks [region_from_rects [list $band]] and]
        if {[llength $on] == 0} {
            dict lappend survey uncontacted [list $side $band]
        }
    }
    return $survey
}

# The p-tap ring, with every device of the block inside it
proc ring_survey {block} {
    global cells settings device_layers
    set ringcell [dict get $settings ring]
    set survey [ring_shape $block $ringcell [dict get $settings ring_tap] [dict get $settings ring_contact] \
        [dict get $settings ring_via] [dict get $settings ring_net] [dict get $settings ring_tap_names]]
    dict set survey devices {}
    set missing {}
    foreach text [dict get $survey missing] {
        lappend missing [list 3 $text]
    }
    dict set survey missing $missing
    if {![dict exists $survey interior]} {
        return $survey
    }

    # DEVICES
    # The cells that sit outside the ring by design and the ring itself are
    # left out. Everything else in the block must lie in the opening.
    set opening [region_from_rects [dict get $survey interior]]
    set skip [concat [dict get $settings outside_cells] [list $ringcell]]
    set groups [list [list "" $block {1 0 0 0 1 0} 0]]
    foreach use [dict get $cells $block uses] {
        if {[dict get $use cell] in $skip} continue
        lappend groups [list [dict get $use id] [dict get $use cell] [dict get $use transform] 1]
    }
    set devicecount 0
    foreach group $groups {
        lassign $group id cell transform deep
        if {$deep} {
            set layers [flat_layers $cell $device_layers $transform $skip]
        } else {
            set layers [dict create]
            dict for {layer list} [dict get $cells $block rects] {
                if {$layer in $device_layers} {
                    dict set layers $layer $list
                }
            }
        }
        set outside {}
        set names {}
        dict for {layer list} $layers {
            incr devicecount [llength $list]
            set beyond [region_rects [region_combine [region_from_rects $list] $opening minus]]
            if {$beyond ne ""} {
                lappend names [dict get $settings layer_names $layer]
                lappend outside {*}$beyond
            }
        }
        if {$outside ne ""} {
            dict lappend survey devices [list [expr {$id eq "" ? "the block's own paint" : $id}] \
                [lsort -unique $names] [bbox_of $outside]]
        }
    }
    if {$devicecount == 0} {
        dict lappend survey missing {5 "encloses no device layer"}
    }
    return $survey
}

# The n-well ring, with the n-well of every well cell inside it
proc well_survey {block} {
    global cells settings
    set survey [ring_shape $block [dict get $settings well_ring] [dict get $settings well_ring_tap] \
        [dict get $settings well_ring_contact] [dict get $settings ring_via] \
        [dict get $settings well_ring_net] [dict get $settings well_ring_tap_names]]
    dict set survey wells {}
    dict set survey bare {}
    dict set survey held 0
    set nwell [layer_key nwell "the well check"]
    foreach use [dict get $cells $block uses] {
        if {[dict get $use cell] ni [dict get $settings well_cells]} continue
        dict incr survey held
        set wells [flat_rects [dict get $use cell] [list $nwell] [dict get $use transform] {}]
        if {[llength $wells] == 0} {
            dict lappend survey bare [dict get $use id]
            continue
        }
        if {![dict exists $survey interior]} continue
        set beyond [region_rects [region_combine [region_from_rects $wells] \
            [region_from_rects [dict get $survey interior]] minus]]
        if {$beyond ne ""} {
            dict lappend survey wells [list [dict get $use id] [bbox_of $beyond]]
        }
    }
    return $survey
}

# MAIN
# Open sides, uncontacted sides and a missing label of one ring, as seen
# by its survey, under the rules given for a gap and for a contact.
proc ring_sides {open_rule contact_rule ring transform survey contacts net} {
    global settings
    foreach open [dict get $survey open] {
        lassign $open side span
        lassign [transform_rect $transform $span] x1 y1 x2 y2
        finding $open_rule "$ring is open on its [side_name $transform $side] side\
            between ([microns $x1], [microns $y1]) and ([microns $x2], [microns $y2]) um"
    }
    foreach side [dict get $survey uncontacted] {
        lassign $side name band
        finding $contact_rule "$ring has no $contacts under [dict get $settings ring_via_names] on its\
            [side_name $transform $name] side, [box_text [transform_rect $transform $band]]"
    }
    if {[dict get $survey unlabelled]} {
        finding $contact_rule "$ring carries no label $net"
    }
}

proc main {arguments} {
    global settings device_layers search cells finding_count finding_limit identity

    # ARGUMENTS
    if {[llength $arguments] > 3} {
        refuse "usage: check/layout.tcl ?cell? ?search path? ?settings file?, given \"$arguments\""
    }
    lassign $arguments top path settings_file
    if {$top eq ""} {set top meadow_top}
    if {$path eq ""} {set path build/mag}
    set search [split $path :]
    puts "layout check: $top from [join $search {, }]"

    if {$settings_file ne ""} {
        if {[catch {open $settings_file} handle]} {
            refuse "cannot read the settings file $settings_file"
        }
        set text [read $handle]
        close $handle
        if {[catch {dict size $text}]} {
            refuse "the settings file $settings_file is not a list of keys and values"
        }
        dict for {key value} $text {
            if {![dict exists $settings $key]} {
                refuse "the settings file $settings_file sets the unknown key \"$key\""
            }
            dict set settings $key $value
        }
    }
    set columns [dict get $settings columns]
    if {![regexp {^[0-9]+$} $columns] || $columns < 1} {
        refuse "the number of column pairs \"$columns\" is not a whole number above zero"
    }
    set openings {}
    foreach opening [dict get $settings openings] {
        if {[catch {llength $opening} count] || $count != 5} {
            refuse "the pin opening \"$opening\" is not a pin name and four coordinates"
        }
        set box [lmap value [lrange $opening 1 4] {nanometres $value}]
        lassign $box x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            refuse "the pin opening \"$opening\" is empty"
        }
        lappend openings [list [lindex $opening 0] $box]
    }

    # Layer names go through Magic's tech, and the names as given are kept
    # for the findings.
    set names [dict create]
    foreach key {ring_tap ring_contact ring_via well_ring_tap well_ring_contact shield_layers} {
        set given [dict get $settings $key]
        set layers [layer_keys $given "the $key setting"]
        foreach name $given layer $layers {
            dict set names $layer $name
        }
        dict set settings ${key}_names $given
        dict set settings $key $layers
    }
    set layers [layer_keys $device_layers "the device list"]
    foreach name $device_layers layer $layers {
        dict set names $layer $name
    }
    set device_layers $layers
    dict set settings layer_names $names

    # RULE 1: INPUTS
    read_cell $top "" "" {}
    set topbox [cell_bbox $top]
    if {$topbox eq ""} {
        refuse "the cell $top holds no paint"
    }

    # Magic reads the top cell too, and its cell box must equal the one
    # worked out here from the files.
    path search [join $search " "]
    load $top -silent
    select top cell
    set magicbox [box values]
    select clear
    set picometres [expr {round([cif scale out] * 1e6)}]
    set magicbox [lmap value $magicbox {expr {$value * $picometres / 1000}}]
    if {$magicbox ne $topbox} {
        finding 1 "Magic gives $top the box [box_text $magicbox], the files give [box_text $topbox]"
    }

    # RULE 2: COLUMN PAIRS
    set ringcell [dict get $settings ring]
    set all [placements $top $identity ""]
    set blocks [dict create]
    foreach placement $all {
        lassign $placement path cell transform
        set rings [llength [lsearch -all -index 1 [lmap use [dict get $cells $cell uses] {
            list [dict get $use id] [dict get $use cell]
        }] $ringcell]]
        if {$rings > 0} {
            dict set blocks $path [list $cell $transform $rings]
        }
    }
    set holders [dict create]
    foreach placement $all {
        lassign $placement path cell transform parent
        if {$cell in [dict get $settings pair_cells] && ![dict exists $blocks $parent]} {
            dict lappend holders $parent $cell
        }
    }
    dict for {parent held} $holders {
        set name [expr {$parent eq "" ? $top : $parent}]
        set cell [expr {$parent eq "" ? $top : [lindex [lsearch -inline -index 0 $all $parent] 1]}]
        finding 2 "column pair $name (cell $cell) holds [join [lsort -unique $held] {, }] but no guard ring\
            cell $ringcell"
    }
    set found [expr {[dict size $blocks] + [dict size $holders]}]
    if {$found != $columns} {
        finding 2 "$top holds $found column pairs, the settings ask $columns"
    }

    set surveys [dict create]
    set wellsurveys [dict create]
    dict for {path block} $blocks {
        lassign $block cell transform rings
        if {$rings != 1} {
            finding 2 "column pair $path holds $rings guard ring cells $ringcell, expected one"
            continue
        }
        set held [lmap use [dict get $cells $cell uses] {dict get $use cell}]
        foreach pair [dict get $settings pair_cells] {
            if {$pair ni $held} {
                finding 2 "column pair $path lacks the cell $pair"
            }
        }
        if {![dict exists $surveys $cell]} {
            dict set surveys $cell [ring_survey $cell]
        }
        set survey [dict get $surveys $cell]

        foreach missing [dict get $survey missing] {
            lassign $missing rule text
            finding $rule "the guard ring of column pair $path $text"
        }

        # RULES 3 AND 4: CLOSED AND CONTACTED
        ring_sides 3 4 "the guard ring of column pair $path" $transform $survey \
            [dict get $settings ring_contact_names] [dict get $settings ring_net]

        # RULE 5: DEVICES INSIDE
        if {[dict exists $survey inner]} {
            set inner [box_text [transform_rect $transform [dict get $survey inner]]]
        }
        foreach device [dict get $survey devices] {
            lassign $device id layers box
            finding 5 "$id in column pair $path has [join $layers {, }] outside the inner edge of its\
                guard ring, $inner, over [box_text [transform_rect $transform $box]]"
        }

        # RULE 7: N-WELL RING
        set wellring [dict get $settings well_ring]
        set count [llength [lsearch -all -exact $held $wellring]]
        if {$count != 1} {
            finding 7 "column pair $path holds $count n-well ring cells $wellring, expected one"
            continue
        }
        if {![dict exists $wellsurveys $cell]} {
            dict set wellsurveys $cell [well_survey $cell]
        }
        set survey [dict get $wellsurveys $cell]
        foreach text [dict get $survey missing] {
            finding 7 "the n-well ring of column pair $path $text"
        }
        ring_sides 7 7 "the n-well ring of column pair $path" $transform $survey \
            [dict get $settings well_ring_contact_names] [dict get $settings well_ring_net]
        if {[dict exists $survey inner]} {
            set inner [box_text [transform_rect $transform [dict get $survey inner]]]
        }
        if {[dict get $survey held] == 0} {
            finding 7 "column pair $path holds no well cell ([join [dict get $settings well_cells] {, }])"
        }
        foreach id [dict get $survey bare] {
            finding 7 "$id in column pair $path has no nwell"
        }
        foreach well [dict get $survey wells] {
            lassign $well id box
            finding 7 "$id in column pair $path has nwell outside the inner edge of its n-well ring, $inner,\
                over [box_text [transform_rect $transform $box]]"
        }
    }

    # RULE 6: SHIELD
    set arrayring [dict get $settings array_ring]
    set arrays [lsearch -all -inline -index 1 $all $arrayring]
    if {[llength $arrays] != 1} {
        refuse "$top holds [llength $arrays] array guard rings $arrayring below it, expected one,\
            so the periphery that the shield must cover is not known"
    }
    lassign [lindex $arrays 0] - - arraytransform
    set arraybox [transform_rect $arraytransform [cell_bbox $arrayring]]
    set periphery [region_combine [region_from_rects [list $topbox]] [region_from_rects [list $arraybox]] minus]

    set layers [dict get $settings shield_layers]
    set metal [flat_rects $top $layers $identity {}]
    if {[llength $metal] == 0} {
        finding 6 "$top has no shield layer ([join [dict get $settings shield_layers_names] {, }])"
    }
    if {![has_label $top [dict get $settings shield_net] $layers]} {
        finding 6 "no label [dict get $settings shield_net] on a shield layer ties the shield"
    }
    set toplabels [dict get $cells $top labels]
    foreach opening $openings {
        lassign $opening name box
        lassign $box x1 y1 x2 y2
        set held 0
        foreach label $toplabels {
            lassign $label text - a b c d
            if {$text eq $name && $a >= $x1 && $b >= $y1 && $c <= $x2 && $d <= $y2} {
                set held 1
            }
        }
        if {!$held} {
            finding 6 "the shield's pin opening $name, [box_text $box], holds no label $name in $top"
        }
    }
    set bare [region_combine $periphery [region_from_rects $metal] minus]
    set bare [region_combine $bare [region_from_rects [lmap opening $openings {lindex $opening 1}]] minus]
    set pieces {}
    foreach piece [region_pieces $bare] {
        lassign [bbox_of $piece] x1 y1
        lappend pieces [list $y1 $x1 $piece]
    }
    set pieces [lsort -integer -index 1 $pieces]
    set pieces [lsort -integer -index 0 $pieces]
    set shown 0
    foreach entry $pieces {
        if {[incr shown] > $finding_limit} {
            finding 6 "the shield leaves [expr {[llength $pieces] - $finding_limit}] more pieces of the\
                periphery uncovered"
            break
        }
        set piece [lindex $entry 2]
        set box [bbox_of $piece]
        finding 6 "the shield leaves [square_microns [area_of $piece]] um2 of the periphery uncovered,\
            [size_text $box] at [box_text $box]"
    }

    puts "layout check: $found column pairs, [dict size $blocks] with a ring, periphery\
        [square_microns [area_of [region_rects $periphery]]] um2"
}

# RUN
set position [lsearch -glob $argv *[file tail [info script]]]
set arguments {}
if {$position >= 0} {
    set arguments [lrange $argv $position+1 end]
}
if {[catch {main $arguments} message options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "LAYOUT"} {
        finding 1 $message
    } else {
        puts "layout check: stopped by an error: $message"
    }
    finish fail
}
finish [expr {$finding_count == 0 ? "pass" : "fail"}]
