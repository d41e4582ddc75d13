package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root sizing sizing.tcl]
source [file join $root sizing decks.tcl]
set cases [file join $root tests cases sizing]
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sizing_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A refusal is a SIZING error whose message matches the pattern.
proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message options]} {
        return "accepted"
    }
    if {[dict get $options -errorcode] ne "SIZING"} {
        return "crashed: $message"
    }
    regexp -- $pattern $message
}

# Writes a table as ngspice's wrdata does with wr_singlescale and wr_vecnames.
proc table_file {file names rows} {
    set handle [open $file w]
    puts $handle " [join [lmap name [linsert $names 0 v-sweep] {format %-15s $name}] { }]"
    foreach row $rows {
        puts $handle " [join [lmap value $row {format %.8e $value}] {  }] "
    }
    close $handle
    return $file
}

# Weak-inversion current of 1 pA at x0, falling one decade each 0.1 V.
proc decade_rows {first last x0 args} {
    set rows {}
    for {set index 0} {$first + $index * 0.005 <= $last + 1e-9} {incr index} {
        set x [expr {$first + $index * 0.005}]
        lappend rows [list $x {*}$args [expr {1e-12 * 10 ** (-($x - $x0) / 0.1)}]]
    }
    return $rows
}

proc corner_copy {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::cases tt] $folder
    return $folder
}

proc read_text {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

set tt_followers {low_0 low 0.8e-6 low_1 low 5e-6 low_2 low 8e-6 high_3 high 0.8e-6 high_4 high 5e-6 high_5 high 8e-6}
set tt_settings {reset_end 6.3628e-10 barrier_current 1e-12 thermal 0.025865 margin 0.2
    select_widths {2 4 6 8 10 12 16 20 24 32 40} reference "" lowest_fd_tt 2.4 clamp_gate 2.6}

proc tt_result {folder {text ""}} {
    if {$text eq ""} {
        set text [read_text [file join $folder corner.txt]]
    }
    sizing::corner_result $folder $text $::tt_followers $::tt_settings
}

# KT/C
test ktc-300 {kT/C of 1 pF at 300 K is 64 uV, 91 uV differential} -body {
    set single [sizing::ktc 1e-12 300]
    list [near $single 64e-6 0.01] [near [expr {sqrt(2) * $single}] 91e-6 0.01]
} -result {1 1}

test ktc-358 {kT/C of 1 pF at 358 K is 70 uV, 99 uV differential} -body {
    set single [sizing::ktc 1e-12 358]
    list [near $single 70e-6 0.01] [near [expr {sqrt(2) * $single}] 99e-6 0.01]
} -result {1 1}

test ktc-capacitance-zero {a zero capacitance fails} -body {
    refused {sizing::ktc 0 300} {capacitance must be positive}
} -result 1

test ktc-not-number {a capacitance that is not a number fails} -body {
    refused {sizing::ktc 1p 300} {not a finite number}
} -result 1

# SETTLING
set slew [expr {3e-12 * 1.1 / 8e-6}]
set edge [expr {(2e-6 - $slew) / log(1.1 / 1e-3) / 3e-12}]

test settle-plan {8 uA slews 1.1 V on 3 pF in about 0.4 us, with ln(1100) time constants} -body {
    set figures [sizing::settling 1.1 3e-12 8e-6 20e3 1e-3 2e-6]
    list [near [dict get $figures slew] 0.4125e-6 1e-9] [near [dict get $figures count] 7.003 1e-4] \
        [near [dict get $figures tau] 60e-9 1e-9]
} -result {1 1 1}

test settle-just-over {a total just over 2 us fails} -body {
    set figures [sizing::settling 1.1 3e-12 8e-6 [expr {$edge * 1.0001}] 1e-3 2e-6]
    list [expr {[dict get $figures total] > 2e-6}] [dict get $figures pass]
} -result {1 0}

test settle-just-under {a total just under 2 us passes} -body {
    set figures [sizing::settling 1.1 3e-12 8e-6 [expr {$edge * 0.9999}] 1e-3 2e-6]
    list [expr {[dict get $figures total] < 2e-6}] [dict get $figures pass]
} -result {1 1}

test settle-tenth {a load cut to 0.8 uA needs about 4 us to slew and fails} -body {
    set figures [sizing::settling 1.1 3e-12 0.8e-6 1e3 1e-3 2e-6]
    list [near [dict get $figures slew] 4.125e-6 1e-9] [dict get $figures pass]
} -result {1 0}

test settle-error-above-step {an error as large as the step fails} -body {
    refused {sizing::settling 1.1 3e-12 8e-6 20e3 1.1 2e-6} {not below the step}
} -result 1

test settle-not-number {a bias current that is not a number fails} -body {
    refused {sizing::settling 1.1 3e-12 8uA 20e3 1e-3 2e-6} {bias current is not a finite number}
} -result 1

# LIMITS
test margin-just-under {a barrier margin of 0.199 V fails} -body {
    sizing::at_least 0.199 0.2
} -result 0

test margin-at-limit {a barrier margin of 0.2 V passes} -body {
    sizing::at_least 0.2 0.2
} -result 1

test margin-residue {2.4 - 2.2 meets 0.2 despite its rounding residue} -body {
    sizing::at_least [expr {2.4 - 2.2}] 0.2
} -result 1

test window-edges {the bias window holds its edges and refuses just past them} -body {
    list [sizing::within 5e-6 5e-6 10e-6] [sizing::within 10e-6 5e-6 10e-6] \
        [sizing::within 4.999e-6 5e-6 10e-6] [sizing::within 10.001e-6 5e-6 10e-6]
} -result {1 1 0 0}

test limit-not-number {a figure that is not a number fails} -body {
    refused {sizing::at_least nan 0.2} {not a finite number}
} -result 1

# COLUMN OFFSET
# k 1, gm/I 20 and 16 V^-1 for the follower in the two phases, 2 V^-1 for
# the standing source and the bus load, 0.5 and 5 uA: standing
# 2 |2 / 16 x 0.5 / 5.5 - 1 / 20| = 0.0772727, bus 2 x 2 / 16 x 5 / 5.5 = 0.2272727.
test sensitivity-hand {the standing and bus sensitivities match the hand figures} -body {
    set values [sizing::current_sensitivities 1 20 16 2 2 0.5e-6 5e-6]
    list [near [dict get $values standing] 0.0772727 1e-5] [near [dict get $values bus] 0.2272727 1e-5]
} -result {1 1}

test sensitivity-phases {a follower with equal gm/I in both phases and no coupling keeps only the read share} -body {
    set values [sizing::current_sensitivities 1e-12 16 16 2 2 0.5e-6 5e-6]
    near [dict get $values standing] [expr {2.0 / 16 * 0.5 / 5.5}] 1e-6
} -result 1

# With the crowbar read the gain on the read term is k alone:
# standing 2 |1 / 16 x 0.5 / 5.5 - 1 / 20| = 0.0886364, bus 2 x 1 / 16 x 5 / 5.5 = 0.1136364.
test sensitivity-crowbar {the crowbar read leaves the hand figures with k in place of 1 + k} -body {
    set values [sizing::current_sensitivities 1 20 16 2 2 0.5e-6 5e-6 1]
    list [near [dict get $values standing] 0.0886364 1e-5] [near [dict get $values bus] 0.1136364 1e-5]
} -result {1 1}

# k 0.04: bus ratio k / (1 + k) = 0.0384615, standing
# 1.6 |0.04 / 10 x 0.5 / 5.5 - 0.04 / 18| = 0.00297374 against 0.0115717 for the first read.
test sensitivity-crowbar-small-k {a small k shrinks the bus term by k / (1 + k) and the standing term to the hand figure} -body {
    set first [sizing::current_sensitivities 0.04 18 10 1.6 1.6 0.5e-6 5e-6]
    set crowbar [sizing::current_sensitivities 0.04 18 10 1.6 1.6 0.5e-6 5e-6 1]
    list [near [expr {[dict get $crowbar bus] / [dict get $first bus]}] 0.0384615 1e-5] \
        [near [dict get $crowbar standing] 0.00297374 1e-5] [near [dict get $first standing] 0.0115717 1e-5]
} -result {1 1 1}

test sensitivity-bad {a k of zero, a negative gm/I or a garbled current fails} -body {
    list [refused {sizing::current_sensitivities 0 20 16 2 2 0.5e-6 5e-6} {buffer coupling k must be positive}] \
        [refused {sizing::current_sensitivities 1 20 -16 2 2 0.5e-6 5e-6} {read must be positive}] \
        [refused {sizing::current_sensitivities 1 20 16 2 2 0.5u 5e-6} {standing current is not a finite number}]
} -result {1 1 1}

# Follower 0.5 mV, standing 5 mV at 0.06, bus 2 mV at 0.2:
# one bus sqrt(2 x 0.25 + 2 x 0.09) = 0.8246 mV, neighbours sqrt(0.68 + 0.32) = 1 mV.
test column-offset-hand {the offsets on one bus and between neighbours match the hand figures} -body {
    set values [sizing::column_offset 0.5e-3 5e-3 0.06 2e-3 0.2]
    list [near [dict get $values same] 0.8246211e-3 1e-6] [near [dict get $values neighbour] 1e-3 1e-9]
} -result {1 1}

test column-offset-limit {neighbours at 1 mV pass, and a bus load sigma just above fails} -body {
    list [sizing::at_most [dict get [sizing::column_offset 0.5e-3 5e-3 0.06 2e-3 0.2] neighbour] 1e-3] \
        [sizing::at_most [dict get [sizing::column_offset 0.5e-3 5e-3 0.06 2.001e-3 0.2] neighbour] 1e-3]
} -result {1 0}

test column-offset-order {the follower and standing terms trade places without changing the offset} -body {
    set one [sizing::column_offset 0.5e-3 5e-3 0.06 2e-3 0.2]
    set other [sizing::column_offset 0.3e-3 0.5e-3 1.0 2e-3 0.2]
    near [dict get $one neighbour] [dict get $other neighbour] 1e-9
} -result 1

test column-offset-no-follower {a follower sigma of zero, as after the crowbar read, leaves the other terms} -body {
    set values [sizing::column_offset 0 5e-3 0.06 2e-3 0.2]
    list [near [dict get $values same] [expr {sqrt(2.0) * 0.3e-3}] 1e-9] \
        [refused {sizing::column_offset -1e-6 5e-3 0.06 2e-3 0.2} {must not be negative}]
} -result {1 1}

test column-offset-bad {a missing or garbled sigma fails} -body {
    list [refused {sizing::column_offset 0.5e-3 "" 0.06 2e-3 0.2} {standing is not a finite number}] \
        [refused {sizing::column_offset 0.5e-3 5e-3 0.06 nan 0.2} {bus is not a finite number}]
} -result {1 1}

test sigma-hand {sample sigma of 1, 2, 3, 4} -body {
    near [sizing::sample_sigma {1 2 3 4}] 1.2909944 1e-6
} -result 1

test sigma-few {two samples are too few} -body {
    refused {sizing::sample_sigma {1 2}} {at least three}
} -result 1

test mismatch-table {coefficients from a stored table of three devices each} -body {
    set result [sizing::mismatch_result [file join $cases mismatch_three.txt] 3 5.0 10]
    lassign [dict get $result nfet] nsigma ncoefficient nmean
    lassign [dict get $result pfet] psigma pcoefficient pmean
    list [near $nsigma 1e-3 1e-6] [near $ncoefficient 10e-9 1e-6] [near $nmean 1.0 1e-9] \
        [near $psigma 2e-3 1e-6] [near $pmean 1.4 1e-9]
} -result {1 1 1 1 1}

test mismatch-count {a table with fewer devices than the deck fails} -body {
    refused {sizing::mismatch_result [file join $cases mismatch_three.txt] 4 5.0 10} {names the columns}
} -result 1

# WORST OF A SET
test pick-least-first {the least value is found when it comes first} -body {
    sizing::pick least {tt 0.25 ss_hot 0.19 ff_cold 0.32}
} -result {ss_hot 0.19}

test pick-least-last {the least value is found in the other order} -body {
    sizing::pick least {ff_cold 0.32 tt 0.25 ss_hot 0.19}
} -result {ss_hot 0.19}

test pick-greatest-first {the greatest value is found when it comes first} -body {
    sizing::pick greatest {ss_hot 1.14 tt 1.02 ff_cold 0.89}
} -result {ss_hot 1.14}

test pick-greatest-last {the greatest value is found in the other order} -body {
    sizing::pick greatest {ff_cold 0.89 tt 1.02 ss_hot 1.14}
} -result {ss_hot 1.14}

test pick-tie {a tie keeps the first key} -body {
    sizing::pick least {a 1 b 1}
} -result {a 1.0}

test pick-garbled {a value that is not a number fails} -body {
    refused {sizing::pick greatest {tt 1.0 ss_hot 1.1.0}} {value of ss_hot}
} -result 1

test pick-empty {an empty set fails} -body {
    refused {sizing::pick least {}} {nothing to pick}
} -result 1

test narrowest-ascending {the narrowest width under the limit, widths rising} -body {
    sizing::narrowest {24 1073 32 804 40 643} 1000
} -result 32

test narrowest-descending {the narrowest width under the limit, widths falling} -body {
    sizing::narrowest {40 643 32 804 24 1073} 1000
} -result 32

test narrowest-edge {a width at the limit is taken and one just over it is not} -body {
    list [sizing::narrowest {4 1000.0 2 1000.1} 1000] [sizing::narrowest {2 1000.1 4 1000.0} 1000]
} -result {4 4}

test narrowest-none {no width under the limit gives none} -body {
    sizing::narrowest {2 13431 4 6672} 1000
} -result {}

# CROSSINGS
test crossing-falling {a falling crossing on a decade slope lands on the hand value} -body {
    set rows [lmap row [decade_rows 2.0 2.4 2.2137] {lrange $row 0 1}]
    near [sizing::crossing $rows 1e-12 test] 2.2137 1e-9
} -result 1

test crossing-rising {a rising crossing lands on the hand value} -body {
    set rows [lmap row [decade_rows 2.0 2.4 2.2137] {list [expr {-[lindex $row 0]}] [lindex $row 1]}]
    near [sizing::crossing [lreverse $rows] 1e-12 test rising] -2.2137 1e-9
} -result 1

test crossing-none {a sweep that stays above the target fails} -body {
    set rows [lmap row [decade_rows 2.0 2.1 2.5] {lrange $row 0 1}]
    refused {sizing::crossing $rows 1e-12 test} {not falling through}
} -result 1

test crossing-back {a sweep that comes back through the target fails} -body {
    refused {sizing::crossing {{1 3e-12} {2 0.5e-12} {3 2e-12}} 1e-12 test} {comes back}
} -result 1

test crossing-order {a sweep whose x does not rise fails} -body {
    refused {sizing::crossing {{1 3e-12} {1 0.5e-12}} 1e-12 test} {does not rise}
} -result 1

test crossing-zero {a zero next to the crossing fails} -body {
    refused {sizing::crossing {{1 3e-12} {2 0}} 1e-12 test} {not positive}
} -result 1

# NGSPICE OUTPUT
test corner-stored {the stored tt run gives its reset, margin and highest VTXH} -body {
    set result [tt_result [file join $cases tt]]
    list [near [dict get $result reset_level] 3.9527 1e-4] [format %.3f [dict get $result margin]] \
        [format %.3f [dict get $result highest_vtxh]] [dict get $result rout high_5]
} -result {1 0.252 2.765 28933.1}

test corner-margin-199 {a barrier 0.199 V under FD gives a margin that fails} -body {
    set folder [corner_copy margin_199]
    table_file [file join $folder barrier.txt] {v(fd) barrier_current} [decade_rows 2.0 2.4 2.201 2.4]
    set margin [dict get [tt_result $folder] margin]
    list [near $margin 0.199 1e-6] [sizing::at_least $margin 0.2]
} -result {1 0}

test corner-margin-200 {a barrier 0.2 V under FD gives a margin that passes} -body {
    set folder [corner_copy margin_200]
    table_file [file join $folder barrier.txt] {v(fd) barrier_current} [decade_rows 2.0 2.4 2.2 2.4]
    set margin [dict get [tt_result $folder] margin]
    list [near $margin 0.2 1e-6] [sizing::at_least $margin 0.2]
} -result {1 1}

test corner-barrier-above {a barrier within 3 kT/q of FD reads as above, with no margin} -body {
    set folder [corner_copy above]
    table_file [file join $folder barrier.txt] {v(fd) barrier_current} [decade_rows 2.0 2.4 2.35 2.4]
    set result [tt_result $folder]
    list [dict get $result barrier] [dict get $result margin]
} -result {{} {}}

test corner-missing-value {a log without one of its values fails} -body {
    set text [regsub -line {^hold_ron = .*$} [read_text [file join $cases tt corner.txt]] ""]
    refused {tt_result [file join $cases tt] $text} {prints no hold_ron}
} -result 1

test corner-nan {a NaN in the log fails} -body {
    set text [regsub -line {^rout_high_5 = .*$} [read_text [file join $cases tt corner.txt]] "rout_high_5 = nan"]
    refused {tt_result [file join $cases tt] $text} {rout_high_5 is not a finite number}
} -result 1

test corner-twice {a value printed twice fails} -body {
    set text "[read_text [file join $cases tt corner.txt]]\nhold_ron = 1.0\n"
    refused {tt_result [file join $cases tt] $text} {prints hold_ron twice}
} -result 1

test corner-negative-resistance {a negative resistance fails} -body {
    set text [regsub -line {^rout_low_2 = .*$} [read_text [file join $cases tt corner.txt]] "rout_low_2 = -27577.7"]
    refused {tt_result [file join $cases tt] $text} {rout_low_2 must be positive}
} -result 1

test corner-wrong-fd {a barrier table whose FD level is not the deck's fails} -body {
    set folder [corner_copy wrong_fd]
    table_file [file join $folder barrier.txt] {v(fd) barrier_current} [decade_rows 2.0 2.4 2.2 2.5]
    refused {tt_result $folder} {holds FD at 2.5}
} -result 1

test corner-reset-disagrees {a reset table that disagrees with the deck fails} -body {
    set folder [corner_copy reset_moved]
    table_file [file join $folder reset.txt] reset_current \
        [lmap row [decade_rows 3.8 4.1 3.99] {list [lindex $row 0] [expr {[lindex $row 1] * 636.28}]}]
    refused {tt_result $folder} {the deck found the reset level}
} -result 1

test corner-gate-no-crossing {a gate sweep that never reaches the barrier current fails} -body {
    set folder [corner_copy gate_low]
    table_file [file join $folder gate.txt] {v(pdsweep) gate_current} \
        [lmap row [decade_rows 2.6 2.9 2.0 2.2] {list [lindex $row 0] [lindex $row 1] 1e-14}]
    refused {tt_result $folder} {highest VTXH: y is not rising}
} -result 1

test corner-clamp {the stored tt run gives its clamp level and the lowest HOLD level} -body {
    set result [tt_result [file join $cases tt]]
    # straight line between the rows at 3.25 V (2.03177) and 3.3 V (2.07557)
    set hand [expr {3.25 + 0.05 * (2.05489 - 2.03177) / (2.07557 - 2.03177)}]
    list [dict get $result clamp_level] [expr {abs([dict get $result lowest_hold] - $hand) < 1e-3}]
} -result {2.25115 1}

test corner-filter {the stored tt run gives one filter resistor and one gate capacitor} -body {
    set result [tt_result [file join $cases tt]]
    list [expr {[dict get $result filter_r] > 1e5}] [expr {[dict get $result filter_c] > 1e-12}]
} -result {1 1}

test corner-filter-missing {a log without the filter capacitor fails} -body {
    set text [regsub -line {^filter_c = .*$} [read_text [file join $cases tt corner.txt]] ""]
    refused {tt_result [file join $cases tt] $text} {prints no filter_c}
} -result 1

test corner-clamp-missing {a log without the clamp level fails} -body {
    set text [regsub -line {^clamp_level = .*$} [read_text [file join $cases tt corner.txt]] ""]
    refused {tt_result [file join $cases tt] $text} {prints no clamp_level}
} -result 1

test corner-clamp-table-missing {a run without its clamp table fails} -body {
    set folder [corner_copy clamp_missing]
    file delete [file join $folder clamp.txt]
    refused {tt_result $folder} {clamp.txt is missing}
} -result 1

test corner-clamp-low {a clamp that never reaches the line's reset level fails} -body {
    set folder [corner_copy clamp_low]
    table_file [file join $folder clamp.txt] v(clamp) {{2.5 1.0} {3.0 1.5} {5.0 2.0}}
    refused {tt_result $folder} {lowest HOLD level: y is not rising through 2.05489}
} -result 1

test corner-shr-clamp {the stored tt run gives the clamp at the reset sample's HOLD level} -body {
    set result [tt_result [file join $cases tt]]
    set rows [sizing::read_table [file join $cases tt clamp.txt] v(clamp)]
    set index [lsearch -real -index 0 $rows 2.6]
    list [expr {$index > 0}] [expr {abs([dict get $result shr_clamp] - [lindex $rows $index 1]) < 1e-9}]
} -result {1 1}

test corner-shr-clamp-outside {a reset sample HOLD level outside the clamp sweep fails} -body {
    refused {sizing::corner_result [file join $cases tt] [read_text [file join $cases tt corner.txt]] \
        $::tt_followers [dict replace $::tt_settings clamp_gate 2.4]} {x = 2.4 lies outside the sweep}
} -result 1

test value-at {a value between two rows is interpolated on the straight line} -body {
    sizing::value_at {{1.0 2.0} {2.0 4.0} {3.0 10.0}} 2.25 test
} -result 5.5

test value-at-order {a sweep whose x does not rise fails} -body {
    refused {sizing::value_at {{1.0 2.0} {1.0 4.0}} 1.0 test} {does not rise}
} -result 1

test value-at-garbled {an x that is not a number fails} -body {
    refused {sizing::value_at {{1.0 2.0} {2.0 4.0}} 2.x test} {not a finite number}
} -result 1

# 11 fF over 1.6 V is 109.85 ke-, 8.2 fF over 1.4 V is 71.65 ke-
test pixel-bound-fd {FD holding less charge sets the bound} -body {
    lassign [sizing::pixel_bound 11e-15 1.6 8.2e-15 1.4 42] db side charge
    list [format %.2f $db] $side [format %.0f $charge]
} -result {64.64 fd 71653}

test pixel-bound-photodiode {the photodiode holding less charge sets the bound} -body {
    lassign [sizing::pixel_bound 8.2e-15 1.4 11e-15 1.6 42] db side charge
    list [format %.2f $db] $side [format %.0f $charge]
} -result {64.64 photodiode 71653}

test pixel-bound-swing {a photodiode swing of zero fails} -body {
    refused {sizing::pixel_bound 11e-15 0 8.2e-15 1.4 42} {photodiode swing}
} -result 1

test pixel-bound-garbled {a noise charge that is not a number fails} -body {
    refused {sizing::pixel_bound 11e-15 1.6 8.2e-15 1.4 4x2} {noise charge}
} -result 1

# reset level 2.0 V, swing 1.2 V, margin 0.25 V: the clamp fits from 1.2 to 1.75 V
test shr-clamp-fits {a clamp inside its window fits} -body {
    list [sizing::shr_clamp_fits 1.2 2.0 1.2 0.25] [sizing::shr_clamp_fits 1.75 2.0 1.2 0.25]
} -result {1 1}

test shr-clamp-high {a clamp just less than the margin under the reset level fails} -body {
    sizing::shr_clamp_fits 1.751 2.0 1.2 0.25
} -result 0

test shr-clamp-low {a clamp just under the line's swing fails} -body {
    sizing::shr_clamp_fits 1.199 2.0 1.2 0.25
} -result 0

test shr-clamp-garbled {a clamp level that is not a number fails} -body {
    refused {sizing::shr_clamp_fits abc 2.0 1.2 0.25} {not a finite number}
} -result 1

test table-missing {a missing table fails} -body {
    refused {sizing::read_table [file join $cases absent.txt] reset_current} {is missing}
} -result 1

test table-truncated {a table with a line cut short fails} -body {
    refused {sizing::read_table [file join $cases reset_truncated.txt] reset_current} {line 4 has 1 fields against 2}
} -result 1

test table-text {a table with a word in a number field fails} -body {
    refused {sizing::read_table [file join $cases barrier_text.txt] {v(fd) barrier_current}} {line 3 .*not a finite number}
} -result 1

test table-header {a table naming other columns fails} -body {
    refused {sizing::read_table [file join $cases tt barrier.txt] {v(col) barrier_current}} {names the columns}
} -result 1

test table-header-only {a table with no row fails} -body {
    refused {sizing::read_table [file join $cases header_only.txt] reset_current} {no row}
} -result 1

test log-errors {an ngspice error line is found} -body {
    sizing::log_errors [read_text [file join $cases corner_error.txt]]
} -result {{Error: no such vector lowest_fd}}

test log-clean {the stored tt log holds no error line} -body {
    sizing::log_errors [read_text [file join $cases tt corner.txt]]
} -result {}

test number-garbled {garbled numbers fail} -body {
    lmap text {1.2.3 nan inf 1e400 "" 3,5} {refused {sizing::number $text x} {not a finite number}}
} -result {1 1 1 1 1 1}

test number-forms {plain, exponent and ngspice forms are read} -body {
    lmap text {2.4 -1.21985755e-14 3.05813E-05 .5} {sizing::number $text x}
} -result {2.4 -1.21985755e-14 3.05813e-5 0.5}

# TRNOISE
test trnoise-amplitude {100 uV behind 100 ns at a 1 ns step needs 100 uV times the root of 200} -body {
    format %.4e [sizing::trnoise_amplitude 100e-6 100e-9 1e-9]
} -result 1.4142e-03

test trnoise-step-limit {a step of a tenth of the time constant passes, one grid step more fails} -body {
    list [format %.4e [sizing::trnoise_amplitude 100e-6 100e-9 10e-9]] \
        [refused {sizing::trnoise_amplitude 100e-6 100e-9 10.001e-9} {not well under the time constant}]
} -result {4.4721e-04 1}

test trnoise-garbled {a rms that is no positive number fails} -body {
    list [refused {sizing::trnoise_amplitude -1e-6 100e-9 1e-9} {must be positive}] \
        [refused {sizing::trnoise_amplitude 1O0e-6 100e-9 1e-9} {not a finite number}]
} -result {1 1}

test trnoise-decks {the noise deck runs .noise on the held node, the transient deck drives trnoise} -body {
    set settings [dict create name tt process tt temp 27 vdd 5.0 library $library options gmin=1e-15 \
        pixel [sizing::schematic_devices [file join $root xschem pixel.sch] {MTX MRST MSF MSEL}] \
        load {w 0.42 l 8 fingers 10 reference_w 0.525} reference_current 1e-6 fd 3.96 line_cap 2e-12 \
        hold_cap 1e-12 switch 1455 band {1 1e10} source 0 analysis noise]
    set noise [sizing::held_noise_deck $scratch $settings]
    set transient [sizing::held_noise_deck $scratch [dict merge $settings {analysis transient
        source {dc 0 trnoise(1e-3 1e-9 0 0)} step 1e-9 window {5e-6 55e-6}}]]
    list [regexp -line {^noise v\(held\) vfd dec 20 1 1e10$} $noise] [regexp -line {^vtrn drive line 0$} $noise] \
        [regexp -line {^vtrn drive line dc 0 trnoise\(1e-3 1e-9 0 0\)$} $transient] \
        [regexp -line {^tran 1e-9 55e-6 5e-6 1e-9$} $transient] [regexp -line {^rswitch line held 1455$} $transient]
} -result {1 1 1 1 1}

# BUS AND BUFFER
# A bus step from 2 V to 3 V that decays with 100 ns after the edge at 1 us.
proc step_rows {tau {final 3.0}} {
    set rows {}
    for {set index 0} {$index <= 300} {incr index} {
        set time [expr {$index * 1e-8}]
        set value [expr {$time < 1e-6 ? 2.0 : $final - ($final - 2.0) * exp(-($time - 1e-6) / $tau)}]
        lappend rows [list $time $value]
    }
    return $rows
}

# ln(1 V / 0.1 mV) = 9.21 time constants, found on the 10 ns grid
test bus-settle-hand {a step with a 100 ns time constant settles to 0.1 mV in about 0.92 us} -body {
    set time [sizing::settle_time [step_rows 1e-7] 1 1e-6 1e-4 test]
    expr {$time > 0.91e-6 && $time < 0.93e-6}
} -result 1

test bus-settle-limit {a settling time just past the window fails and one just inside passes} -body {
    set time [sizing::settle_time [step_rows 1e-7] 1 1e-6 1e-4 test]
    list [sizing::at_most $time 0.93e-6] [sizing::at_most $time 0.91e-6]
} -result {1 0}

test bus-settle-columns {the column asked for is judged, whichever comes first} -body {
    set fast [step_rows 0.5e-7]
    set slow [step_rows 1e-7]
    set rows [lmap one $fast other $slow {list [lindex $one 0] [lindex $one 1] [lindex $other 1]}]
    set swapped [lmap one $fast other $slow {list [lindex $one 0] [lindex $other 1] [lindex $one 1]}]
    list [expr {[sizing::settle_time $rows 1 1e-6 1e-4 a] < [sizing::settle_time $rows 2 1e-6 1e-4 b]}] \
        [expr {[sizing::settle_time $swapped 1 1e-6 1e-4 a] > [sizing::settle_time $swapped 2 1e-6 1e-4 b]}]
} -result {1 1}

test bus-settle-bad {a missing column, a transient that ends at the edge or a bad error fails} -body {
    list [refused {sizing::settle_time [step_rows 1e-7] 2 1e-6 1e-4 test} {no column 2}] \
        [refused {sizing::settle_time [step_rows 1e-7] 1 3e-6 1e-4 test} {ends before the select edge}] \
        [refused {sizing::settle_time [step_rows 1e-7] 1 1e-6 0.1mV test} {not a finite number}] \
        [refused {sizing::settle_time {{0 1}} 1 0 1e-4 test} {fewer than two points}]
} -result {1 1 1 1}

test flatness-hand {gains of 0.95 and 1.0 give a ratio of 0.95, in either order} -body {
    set rising {{0.0 0.0 0.0} {1.0 0.95 1.0} {2.0 1.95 1.95}}
    list [sizing::flatness $rising 1 test] [sizing::flatness $rising 2 test]
} -result {{0.95 1.0 0.95} {0.95 1.0 0.95}}

test flatness-limit {a ratio just under 0.97 fails and one at 0.97 passes} -body {
    lassign [sizing::flatness {{0 0} {1 0.9699} {2 1.9699}} 1 test] least greatest under
    lassign [sizing::flatness {{0 0} {1 0.97} {2 1.97}} 1 test] least greatest at
    list [sizing::at_least $under 0.97] [sizing::at_least $at 0.97]
} -result {0 1}

test flatness-bad {a sweep that does not rise, a short one or a falling gain fails} -body {
    list [refused {sizing::flatness {{0 0} {0 1} {1 2}} 1 test} {does not rise}] \
        [refused {sizing::flatness {{0 0} {1 1}} 1 test} {fewer than three}] \
        [refused {sizing::flatness {{0 2} {1 1} {2 0}} 1 test} {nowhere positive}] \
        [refused {sizing::flatness {{0 0} {1 x} {2 2}} 1 test} {.}]
} -result {1 1 1 1}

# clamp 1.5 V, low 0.8 V, high 2.0 V on a straight transfer of gain 0.98
# with a floor at 1.5 V: (2.47 - 1.5) / 1.176 = 0.8248, and 1.47 / 1.176 = 1.25 without it.
proc transfer {floor} {
    set rows {}
    for {set index 0} {$index <= 210} {incr index} {
        set x [expr {$index * 0.01}]
        lappend rows [list $x [expr {max($floor, 1.0 + 0.98 * $x)}]]
    }
    return $rows
}

test overexposure-hand {the clamp-to-0 swing over the designed swing matches the hand figures} -body {
    list [format %.4f [sizing::overexposure [transfer 1.5] 1.5 0.8 2.0 test]] \
        [format %.4f [sizing::overexposure [transfer 0.0] 1.5 0.8 2.0 test]]
} -result {0.8248 1.2500}

test overexposure-limit {a swing ratio just under 1.05 fails and one at 1.05 passes} -body {
    set under [sizing::overexposure [transfer 0.0] 1.2599 0.8 2.0 test]
    set at [sizing::overexposure [transfer 0.0] 1.26 0.8 2.0 test]
    list [sizing::at_least $under 1.05] [sizing::at_least $at 1.05]
} -result {0 1}

test overexposure-bad {levels in the wrong order, a clamp outside the sweep or a garbled level fails} -body {
    list [refused {sizing::overexposure [transfer 0.0] 1.5 2.0 0.8 test} {not above the low level}] \
        [refused {sizing::overexposure [transfer 0.0] 2.5 0.8 2.0 test} {outside the sweep}] \
        [refused {sizing::overexposure [transfer 0.0] 1.5 0.8 2,0 test} {not a finite number}] \
        [refused {sizing::overexposure {{0 3} {1 2} {2 1} {3 0}} 1.0 0.5 2.5 test} {does not rise}]
} -result {1 1 1 1}

test choose-buffer-area {the smallest area within 5 % of the quietest is chosen, in either order} -body {
    set one {big {80 79.0 1} mid {40 81.0 1} small {20 83.1 1}}
    set other {small {20 83.1 1} mid {40 81.0 1} big {80 79.0 1}}
    list [sizing::choose_buffer $one 1.05] [sizing::choose_buffer $other 1.05]
} -result {mid mid}

test choose-buffer-edge {a candidate at exactly 5 % over the quietest is kept, one just past it is not} -body {
    list [sizing::choose_buffer {big {80 80.0 1} small {20 84.0 1}} 1.05] \
        [sizing::choose_buffer {big {80 80.0 1} small {20 84.01 1}} 1.05]
} -result {small big}

test choose-buffer-failing {a candidate that fails flatness or settling is passed over, and none passing fails} -body {
    list [sizing::choose_buffer {quiet {20 70.0 0} other {40 80.0 1}} 1.05] \
        [refused {sizing::choose_buffer {quiet {20 70.0 0}} 1.05} {no buffer candidate passes}] \
        [refused {sizing::choose_buffer {odd {2O 70.0 1}} 1.05} {not a finite number}]
} -result {other 1 1}

set bus_settings [dict create name tt process tt temp 27 vdd 5.0 library $library options gmin=1e-15 \
    reference_current 5e-6 bus_lines 1 bus_load {w 0.42 l 16 fingers 10 reference_w 4.2} standing {w 0.42 l 16} \
    select {w 32 l 0.5} select_n {w 2.0 l 0.5} bus_cap 2e-12 candidates {{w 10 l 2 fingers 2}} pairs {{c0w0p42 0 0.42}} \
    windows {1e-6 4e-8 1.25e-6} settle_error 1e-4 hold_low 1.25 hold_high 2.07 sweep {1.25 2.07 0.01}]

test bus-deck-shares {each bus has a PBIAS of its own from a quarter of the top's reference} -body {
    lassign [sizing::bus_deck $scratch [dict merge $bus_settings {bus_lines 4}]] deck
    list [regexp -line {^iref_c0w0p42_idle pbias_c0w0p42_idle 0 1.250000e-06$} $deck] \
        [regexp -line {^xref_c0w0p42_rise pbias_c0w0p42_rise pbias_c0w0p42_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.05 l=16$} $deck] \
        [regexp -line {^xbus_c0w0p42_fall_3 out_c0w0p42_fall pbias_c0w0p42_fall vdd vdd } $deck]
} -result {1 1 1}

test bus-deck {the bus deck reads the low column, then the high one, on the rise bus, and none first on the idle bus} -body {
    lassign [sizing::bus_deck $scratch $bus_settings] deck off end
    list [format %.3g $off] [format %.3g $end] \
        [regexp -line {^vcsel_rise_early csel_rise_early 0 pwl\(0 0 1.0000e-06 0 } $deck] \
        [regexp -line {^vcsel_idle_early csel_idle_early 0 pwl\(0 5.0 } $deck] \
        [regexp -line {^xbuffer_c0w0p42_rise_early_2 0 low f_c0w0p42_rise_early f_c0w0p42_rise_early sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2$} $deck] \
        [regexp -line {^xstanding_c0w0p42_fall_late f_c0w0p42_fall_late pbias_c0w0p42_fall vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16$} $deck] \
        [regexp -line {^xref_c0w0p42_rise pbias_c0w0p42_rise pbias_c0w0p42_rise vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=16$} $deck] \
        [llength [regexp -all -inline -line {^xbus_c0w0p42_rise_\d+ } $deck]] \
        [regexp -line {^dc vlow 1.25 2.07 0.01$} $deck] \
        [regexp -line {^xselect_n_c0w0p42_rise_late out_c0w0p42_rise on_rise_late f_c0w0p42_rise_late 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5$} $deck] \
        [regexp -line {^eon_idle_early on_idle_early 0 vdd csel_idle_early 1$} $deck]
} -result {1.04e-06 2.29e-06 1 1 1 1 1 10 1 1 1}

test buffer-noise-deck {the noise deck writes each run's spectra from its own odd noise plot} -body {
    set deck [sizing::buffer_noise_deck $scratch [dict merge $bus_settings {pairs {{a 0 0.42} {b 0 0.42}}
        hold_cap 1e-12 line_cap 2e-12 switch 1932.0 select_resistance 804.0 follower_resistance 28933.1 band {1 1e10}}]]
    list [regexp -line {^rselect_a f_a_read out_a 804.0$} $deck] [regexp -line {^rline_b high held_b 1932.0$} $deck] \
        [lmap {match plot} [regexp -all -inline -line {^setplot noise(\d+)$} $deck] {set plot}] \
        [regexp -line {^noise v\(f_b_track,held_b\) vhigh dec 20 1 1e10 1$} $deck] \
        [regexp -line {^rfollower_a high line_a 28933.1 noisy=0$} $deck] [regexp -line {^noise v\(sampled_b\) vhigh } $deck]
} -result {1 1 {1 3 5 7 9 11} 1 1 1}

# ROW TABLE
set row_timing [source [file join $root sizing timing.tcl]]

proc row_verdicts {timing} {
    set failed {}
    foreach check [sizing::row_checks $timing 2.0] {
        lassign $check what value limit pass
        if {!$pass} {
            lappend failed $what
        }
    }
    return $failed
}

proc retimed {name key value} {
    dict set ::row_timing_copy $name $key $value
}

test row-table {the project's row table passes every check} -body {
    list [llength [sizing::row_checks $row_timing 2.0]] [row_verdicts $row_timing]
} -result {40 {}}

foreach {what name key value failed} {
    "a signal sample one grid step short of 2 us" shs width 1.995 {{shs width}}
    "a reset sample one grid step short of 2 us" shr width 1.995 {{shr width}}
    "HOLD rising 0.095 us after SHS is off" hold start 6.505 {{hold 0.1 us after shs}}
    "RST ending while the pulse still rises back" rst width 0.155 {{rst after pulse} {hold release before rst end}}
    "HOLD released while VDDPIX is still low" hold width 4.805 {{precharge before hold release} {hold release after pulse}}
    "HOLD released after RST ends" hold width 5.455 {{hold release before rst end}}
    "HOLD released after the clamp is up" hold width 5.555 {{hold release before rst end} {clamp after hold release}}
    "the park outlasting its VDDPIX pulse" park width 0.195 {{park pulse after park}}
    "the park pulse running into the next row" park_pulse width 4.395 {{park before next sel}}
    "the park before HOLD is up" park start 6.555 {{park after hold}}
    "the precharge during the last crowbar read" precharge start 9.805 {{precharge after reads}}
    "the precharge lasting past the HOLD release" precharge width 1.495 {{precharge before hold release}}
    "CB closing before the second first read is over" crowbar start 8.105 {{crowbar after first reads}}
    "CB opening before the precharge" crowbar width 1.895 {{crowbar opens in precharge}}
    "CB opening as the precharge ends" crowbar width 3.285 {{crowbar open before precharge ends}}
    "TX rising before SHR has fallen" tx start 3.105 {{tx after shr} {tx after clamp}}
    "the clamp starting before SHR" clamp start 1.095 {{clamp with shr}}
    "TX rising before the flush" flush_tx start -2.005 {{flush tx with fill}}
    "TX rising after the fill has started" flush_tx start -1.495 {{flush rst after spill} {flush tx up at fill}}
    "the fill starting before the flush" fill start -2.005 {{fill in flush} {flush tx up at fill}}
    "TX falling while VDDPIX comes back" flush_tx width 0.805 {{spill after fill}}
    "TX falling as RST falls" flush_tx width 0.995 {{flush rst after spill}}
    "HOLD falling with SHR" clamp width 2.0 {{clamp after shr}}
    "TX rising while the clamp is on" clamp width 2.095 {{tx after clamp}}
} {
    test row-table-[string map {" " -} $what] "$what fails" -body {
        set timing $row_timing
        dict set timing $name $key $value
        row_verdicts $timing
    } -result $failed
}

test row-table-csel-late {a crowbar read ending 0.995 us before the next SEL fails} -body {
    set timing $row_timing
    dict set timing crowbar_csel {{start 8.15 width 0.8} {start 9.0 width 0.995}}
    row_verdicts $timing
} -result {{crowbar csel 1 end} {precharge after reads}}

test row-table-first-read-late {a first read ending 0.995 us before the next SEL fails, in either slot} -body {
    set verdicts {}
    foreach slot {0 1} {
        set timing $row_timing
        set windows [dict get $timing csel]
        lset windows $slot {start 9.2 width 0.795}
        dict set timing csel $windows
        lappend verdicts [lindex [row_verdicts $timing] 0]
    }
    set verdicts
} -result {{csel 0 end} {csel 1 end}}

test row-table-read-after-shs {a first read starting on the falling edge of SHS fails} -body {
    set timing $row_timing
    dict set timing csel {{start 6.405 width 0.8} {start 7.3 width 0.8}}
    row_verdicts $timing
} -result {{csel 0 after shs}}

test row-table-reads-overlap {reads that overlap on a bus fail, whichever pair overlaps} -body {
    set verdicts {}
    foreach {key windows} {
        csel {{start 6.45 width 0.85} {start 7.3 width 0.8}}
        crowbar_csel {{start 8.15 width 0.85} {start 9.0 width 0.8}}
    } {
        set timing $row_timing
        dict set timing $key $windows
        lappend verdicts [row_verdicts $timing]
    }
    set verdicts
} -result {{{csel 1 after csel 0}} {{crowbar csel 1 after crowbar csel 0}}}

test row-table-crowbar-read-early {a crowbar read starting on the edge of CB fails} -body {
    set timing $row_timing
    dict set timing crowbar {start 8.11 width 2.29}
    dict set timing crowbar_csel {{start 8.115 width 0.8} {start 9.0 width 0.8}}
    row_verdicts $timing
} -result {{crowbar csel 0 after crowbar}}

test row-table-crowbar-read-after-close {CB opening before its last read ends fails} -body {
    set timing $row_timing
    dict set timing crowbar {start 8.11 width 1.69}
    row_verdicts $timing
} -result {{crowbar after its reads} {crowbar opens in precharge}}

test row-table-last-read {the precharge waits for the latest read, whichever window ends last} -body {
    set verdicts {}
    foreach {key windows} {
        csel {{start 6.45 width 0.8} {start 7.3 width 2.75}}
        crowbar_csel {{start 8.15 width 0.8} {start 9.0 width 1.0}}
    } {
        set timing $row_timing
        dict set timing $key $windows
        lappend verdicts [expr {"precharge after reads" in [row_verdicts $timing]}]
    }
    set verdicts
} -result {1 1}

test row-table-crowbar-missing {a row table without the crowbar reads or with three of them fails} -body {
    set timing [dict remove $row_timing crowbar_csel]
    set three $row_timing
    dict lappend three crowbar_csel {start 9.9 width 0.05}
    list [refused {sizing::row_checks $timing 2.0} {no crowbar_csel windows}] \
        [refused {sizing::row_checks $three 2.0} {gives 3 crowbar_csel windows}] \
        [refused {sizing::row_checks [dict remove $row_timing crowbar] 2.0} {no crowbar window}]
} -result {1 1 1}

test row-table-missing {a row table without a HOLD window fails} -body {
    set timing [dict remove $row_timing hold]
    refused {sizing::row_checks $timing 2.0} {no hold window}
} -result 1

test row-table-garbled {a garbled width fails} -body {
    set timing $row_timing
    dict set timing shr width 2,0
    refused {sizing::row_checks $timing 2.0} {shr width is not a finite number}
} -result 1

# KIT FILES
test kit-missing {a kit that is not installed fails} -body {
    refused {sizing::library [file join $scratch nokit]} {model library .* is missing}
} -result 1

test kit-mim {the kit's MIM density and edge growth give 16 units at 1.00 pF within 0.01 %} -body {
    set parameters [sizing::mim_parameters $library]
    list [dict get $parameters ca] [dict get $parameters dw] \
        [near [sizing::mim_capacitance 5.44 5.44 16 $parameters] 1e-12 1e-4]
} -result {2e-15 1.5e-7 1}

# The garbled kits are copies of the kit's own files in the scratch folder.
proc garbled_kit {name file from to} {
    set folder [file join $::scratch $name continuous]
    file mkdir $folder
    set source [file join [file dirname $::library] continuous]
    foreach part {parameters_cap_nom.spice models_capacitors.spice} {
        file copy -force [file join $source $part] $folder
    }
    set text [read_text [file join $folder $file]]
    set count [regsub -line $from $text $to text]
    set handle [open [file join $folder $file] w]
    puts -nonewline $handle $text
    close $handle
    if {$count != 1} {
        error "garbled_kit: $from matched $count times"
    }
    return [file join $::scratch $name sky130.lib.spice]
}

test kit-mim-missing {a missing capacitor parameter file fails} -body {
    set fake [garbled_kit mim_missing parameters_cap_nom.spice {^\.param sw_cap_mim_ca.*$} {}]
    file delete [file join $scratch mim_missing continuous parameters_cap_nom.spice]
    refused {sizing::mim_parameters $fake} {capacitor parameters .* are missing}
} -result 1

test kit-mim-not-number {a capacitor density that is not a number fails} -body {
    set fake [garbled_kit mim_text parameters_cap_nom.spice {^(\.param sw_cap_mim_ca = \{)2e-15} {\1two}]
    refused {sizing::mim_parameters $fake} {sw_cap_mim_ca is not a finite number}
} -result 1

test kit-mim-absent {a parameter file without the MIM density fails} -body {
    set fake [garbled_kit mim_absent parameters_cap_nom.spice {^\.param sw_cap_mim_ca.*$} {}]
    refused {sizing::mim_parameters $fake} {no readable sw_cap_mim_ca}
} -result 1

test kit-mim-formula {a MIM model with another area formula fails} -body {
    set fake [garbled_kit mim_formula models_capacitors.spice {^\.param  wc = \{w\+sw_cap_mim_dw\*1e6\}$} {.param  wc = {w}}]
    refused {sizing::mim_parameters $fake} {no longer reads wc=}
} -result 1

test schematic-sizes {the pixel schematic gives the four device sizes} -body {
    sizing::schematic_devices [file join $root xschem pixel.sch] {MTX MRST MSF MSEL}
} -result {MTX {model nfet_g5v0d10v5 w 0.42 l 0.5} MRST {model nfet_g5v0d10v5 w 0.6 l 0.5} MSF {model nfet_g5v0d10v5 w 2.5 l 4.0} MSEL {model nfet_g5v0d10v5 w 1.0 l 0.5}}

test schematic-missing-device {a schematic without MSF fails} -body {
    refused {sizing::schematic_devices [file join $cases pixel_no_msf.sch] {MTX MSF}} {no device MSF}
} -result 1

test schematic-bad-width {a width that is not a number fails} -body {
    refused {sizing::schematic_devices [file join $cases pixel_bad_w.sch] {MTX}} {W of MTX is not a finite number}
} -result 1

# DECKS
set deck_settings [dict create library $library options gmin=1e-15 vtxh 2.7 \
    pixel [sizing::schematic_devices [file join $root xschem pixel.sch] {MTX MRST MSF MSEL}] \
    currents {0.8e-6 5e-6 8e-6} reference_current 1e-6 load {w 0.42 l 8 fingers 10 reference_w 0.525} \
    sample {w 2.0 l 0.5 level 2.2} select {l 0.5 level 2.1 widths {2 4 6 8 10 12 16 20 24 32 40}} \
    lowest_fd 2.4 margin 0.2 gate_sweep {1.8 4.0 0.005} reset_end 6.3628e-10 reference "" \
    clamp {w 2.0 l 0.5} hold_drop 1.5 clamp_sweep {2.5 5.0 0.005} \
    filter {resistor {w 0.42 l 20 count 24} capacitor {w 100 l 20 count 2}}]

test deck-echoes {the deck echoes exactly the values that the results read} -body {
    lassign [sizing::corner_deck $scratch {name tt process tt temp 27 vdd 5.0} $deck_settings] deck followers
    set echoed [lmap {match name} [regexp -all -inline -line {^echo "(\w+) = } $deck] {set name}]
    set read [sizing::corner_names $followers [dict get $deck_settings select widths]]
    list [expr {$followers eq $tt_followers}] [expr {[lsort $echoed] eq [lsort $read]}] [llength $echoed]
} -result {1 1 49}

test deck-clamp {the line hold's gate sits 1.5 V under the corner's VDD} -body {
    lassign [sizing::corner_deck $scratch {name ff_hot_low process ff temp 85 vdd 4.5} $deck_settings] deck
    list [regexp -line {^vclampgate clampgate 0 3.0$} $deck] \
        [regexp -line {^xclamp vdd clampgate clamp 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5$} $deck]
} -result {1 1}

test deck-pixel-sizes {the deck draws MTX and MSF at the schematic's sizes} -body {
    lassign [sizing::corner_deck $scratch {name tt process tt temp 27 vdd 5.0} $deck_settings] deck
    list [regexp -line {^xtx fd txh pd 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5$} $deck] \
        [regexp -line {^xsf_low_2 vdd fdlow source_low_2 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4.0$} $deck]
} -result {1 1}

test deck-reference {a corner after tt places FD by its reset level against tt's} -body {
    lassign [sizing::corner_deck $scratch {name ss_hot process ss temp 85 vdd 5.0} \
        [dict replace $deck_settings reference 3.95272]] deck
    regexp -line {^let lowest_fd = 2.4 \+ reset_level - 3.95272$} $deck
} -result 1

test simulate-nokit {ngspice on a deck that names a missing kit fails} -body {
    set deck [file join $scratch nokit.sp]
    set handle [open $deck w]
    puts $handle "* nokit\n.lib \"[file join $scratch nokit sky130.lib.spice]\" tt\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end"
    close $handle
    refused {sizing::simulate $deck} {ngspice failed on nokit.sp}
} -result 1

test simulate-together {decks run side by side, and one that fails among them fails the call} -body {
    set decks {}
    foreach name {good bad} {
        file mkdir [file join $scratch side_$name]
        set deck [file join $scratch side_$name deck.sp]
        set handle [open $deck w]
        set model [expr {$name eq "good" ? "" : ".lib \"[file join $scratch nokit sky130.lib.spice]\" tt\n"}]
        puts $handle "* side by side\n${model}v1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\nquit\n.endc\n.end"
        close $handle
        lappend decks $deck
    }
    list [regexp {v\(a\) = 1} [lindex [sizing::simulate_decks [lrange $decks 0 0]] 0]] \
        [refused {sizing::simulate_decks $decks} {ngspice failed on deck.sp}] \
        [refused {sizing::simulate_decks [list [lindex $decks 0] [lindex $decks 0]]} {two decks share the folder}]
} -result {1 1 1}

# WHOLE RUN
test run-nokit {a run with the PDK root on a missing kit fails and writes no sizes} -body {
    set output [file join $scratch run_nokit]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    set code [catch {exec [info nameofexecutable] [file join $root sizing size.tcl] $output 2>@1} text]
    set env(PDK_ROOT) $saved
    list $code [regexp {model library .* is missing} $text] [file exists [file join $output sizes.tcl]] \
        [file exists [file join $output report.txt]]
} -result {1 1 0 1}

test run-garbled-vtxh {a VTXH that is not a number stops the run before any simulation} -body {
    set tree [file join $scratch tree]
    file mkdir $tree
    file copy [file join $root sizing] [file join $root xschem] $tree
    set timing [file join $tree sizing timing.tcl]
    set text [read_text $timing]
    regexp -line {^\s*vtxh ([0-9.]+) } $text -> vtxh
    set text [regsub -line {^(\s*vtxh )([0-9.]+) } $text {\1\2V }]
    set handle [open $timing w]
    puts -nonewline $handle $text
    close $handle
    set output [file join $scratch run_vtxh]
    set code [catch {exec [info nameofexecutable] [file join $tree sizing size.tcl] $output 2>@1} text]
    list $code [string match "*VTXH of the row timing is not a finite number: \"${vtxh}V\"*" $text] \
        [file exists [file join $output sizes.tcl]] [file exists [file join $output work tt corner.log]]
} -result {1 1 0 0}

test run-usage {a run without an output folder fails} -body {
    catch {exec [info nameofexecutable] [file join $root sizing size.tcl] 2>@1} text
} -result 1

file delete -force $scratch
cleanupTests
