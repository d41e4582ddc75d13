package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases coupling_bench]
set post [file join $root benches coupling_post.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] coupling_bench_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# Exit code, the printed figures as a dict, and the whole output
proc run_post {arguments} {
    set code [catch {exec python3 $::post {*}$arguments 2>@1} output]
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return [list $code $found $output]
}

# The case tables read their moments at 1, 2 and 3 us, CB closes between
# 2.4 and 2.6 us and the crowbar read is at 3.5 us.
proc figures {data args} {
    set arguments [dict create --data [file join $::cases $data] --held [file join $::cases held_basic.txt] \
        --before 1e-6 --read 2e-6 --after 3e-6 --crowbar-before 2.4e-6 --crowbar-after 2.6e-6 --crowbar-read 3.5e-6 \
        --shift 0.01 --standing-area 3.36 \
        --mismatch-report [file join $::cases report_basic.txt]]
    foreach {key value} $args {
        dict set arguments $key [expr {[string match *.txt $value] ? [file join $::cases $value] : $value}]
    }
    run_post [concat figures [dict get $arguments]]
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-12)}
}

proc pick {result names} {
    lassign $result code found
    if {$code != 0} {
        return "exit $code"
    }
    lmap name $names {dict get $found $name}
}

# HOLD STEPS
# Steps of the basic table in mV, close then open:
#   dark HR 160 -170, HS 155 -165; full HR 161 -168, HS 150 -163
#   dark_off HR 1000 -250, HS 950 -252; full_off HR 1010 -251, HS 700 -253
test steps-each {every step of the basic table, with its difference} -body {
    pick [figures row_basic.txt] {hold_close_dark_hr_mv hold_close_dark_hs_mv hold_close_dark_diff_mv
        hold_open_full_hr_mv hold_open_full_diff_mv hold_close_off_full_hs_mv hold_close_off_full_diff_mv}
} -result {160 155 5 -168 -5 700 310}

test steps-worst {the worst steps take the larger of HR and HS and of dark and full} -body {
    pick [figures row_basic.txt] {hold_step_close_mv hold_step_open_mv hold_step_diff_mv
        hold_step_close_off_mv hold_step_open_off_mv hold_step_diff_off_mv}
} -result {161 170 11 1010 253 310}

# The swapped table trades HR for HS in every case, and the steps of the
# dark and full cases, so each worst comes from the other place.
test steps-worst-swapped {the same worst steps come from the other channel and level} -body {
    pick [figures row_swapped.txt] {hold_close_dark_hs_mv hold_close_dark_diff_mv hold_open_full_hs_mv
        hold_step_close_mv hold_step_open_mv hold_step_diff_mv hold_step_close_off_mv hold_step_open_off_mv hold_step_diff_off_mv}
} -result {161 -11 -170 161 170 11 1010 253 310}

# COUPLING
test coupling-k {k from the dark HR step over FR's, and the full HS step over FS's} -body {
    lassign [pick [figures row_basic.txt] {coupling_source_ratio coupling_k coupling_k_full}] ratio k full
    list [near $ratio [expr {160.0 / 290}]] [near $k [expr {160.0 / 130}]] [near $full 1.25]
} -result {1 1 1}

test coupling-step-over {a source step 0.001 mV over the 1 mV floor gives k} -body {
    pick [figures row_step_over.txt] {coupling_k coupling_source_ratio}
} -result {0 0}

test coupling-step-under {a source step 0.001 mV under the 1 mV floor fails} -body {
    lassign [figures row_step_under.txt] code found output
    list $code [dict size $found] [regexp {too little to give k} $output]
} -result {1 0 1}

# 1.1 pF measured with a gain of 0.99 leaves 1.1 - 1.2 * 0.01 pF
test coupling-gate-ratio {the gate ratio takes the bootstrapped gate off the measured node} -body {
    lassign [pick [figures row_basic.txt] {hold_node_cap_pf coupling_gate_ratio gate_cap_pf}] node ratio gate
    list [near $node 1.088 1e-5] [near $ratio [expr {1.2 / 1.088}] 1e-5] $gate
} -result {1 1 1.2}

test coupling-gain-over {a follower gain 0.0001 over the 0.9 floor is read} -body {
    lindex [figures row_basic.txt --held held_gain_over.txt] 0
} -result 0

test coupling-gain-under {a follower gain 0.0001 under the 0.9 floor fails} -body {
    lassign [figures row_basic.txt --held held_gain_under.txt] code found output
    list $code [dict size $found] [regexp {follower gain of 0.8999} $output]
} -result {1 0 1}

test coupling-gain-above-one {a follower gain over 1 fails} -body {
    lassign [figures row_basic.txt --held held_gain_above_one.txt] code found output
    list $code [regexp {outside 0.9 to 1} $output]
} -result {1 1}

# CROWBAR SWITCH
# In the basic table the mean of HR and HS steps by 2.4 mV (dark) and
# 3.5 mV (full) as CB closes, the pair differs by 0.2 and -0.3 mV at the
# crowbar read, and the crowbar read sits 0.5 and 0.2 mV over the ideal
# short. The swapped table puts each worst on the other level.
test crowbar-each {every crowbar figure of the basic table} -body {
    lmap value [pick [figures row_basic.txt] {crowbar_common_dark_mv crowbar_common_full_mv crowbar_diff_dark_mv
            crowbar_diff_full_mv crowbar_short_dark_mv crowbar_short_full_mv}] {format %.4f $value}
} -result {2.4000 3.5000 0.2000 -0.3000 0.5000 0.2000}

test crowbar-worst {the worst crowbar figures are taken from the full level} -body {
    lmap value [pick [figures row_basic.txt] {crowbar_step_common_mv crowbar_hold_diff_mv crowbar_short_output_mv}] {format %.4f $value}
} -result {3.5000 0.3000 0.5000}

test crowbar-worst-swapped {the same worst crowbar figures come from the other level} -body {
    set found [pick [figures row_swapped.txt] {crowbar_common_dark_mv crowbar_diff_dark_mv crowbar_short_full_mv
        crowbar_step_common_mv crowbar_hold_diff_mv crowbar_short_output_mv}]
    lmap value $found {format %.4f $value}
} -result {3.5000 -0.3000 0.5000 3.5000 0.3000 0.5000}

# OUTPUT AND STANDING SOURCE
# The output is the first read less the crowbar read: 100 - 40 mV dark,
# 1100 - 40.5 mV full and 101 - 40.9 mV with the shifted gate.
test standing-output {outputs as the first read less the crowbar read, and the sensitivity to the shifted gate} -body {
    lmap value [pick [figures row_basic.txt] {output_dark_mv crowbar_read_dark_mv full_scale_mv standing_off_first_read_mv
        standing_shift_output_mv standing_sensitivity}] {format %.4f $value}
} -result {60.0000 40.0000 999.5000 35.0000 0.1000 0.0100}

test standing-output-negative {an output that falls with the shift gives the same sensitivity} -body {
    lmap value [pick [figures row_swapped.txt] {standing_shift_output_mv standing_sensitivity}] {format %.4f $value}
} -result {-0.1000 0.0100}

test standing-offset {sigma from the report's pfet A over the source's area, for both channels} -body {
    lassign [pick [figures row_basic.txt] {standing_vth_sigma_mv standing_offset_mv}] sigma offset
    list [near $sigma [expr {13.39 / sqrt(3.36)}] 1e-5] [near $offset [expr {sqrt(2) * 0.01 * 13.39 / sqrt(3.36)}] 1e-4]
} -result {1 1}

# BAD INPUT
foreach {name arguments pattern} {
    row-missing {--data absent.txt} {absent.txt: No such file}
    row-garbled {--data row_garbled.txt} {line 4 holds a field that is not a number}
    row-no-column {--data row_no_column.txt} {no column outr_dark_shift}
    moments-order {--read 3e-6 --after 2e-6} {must run before, read, after}
    moment-past-end {--after 4.001e-6} {covers 0 to 4e-06 s}
    crowbar-before-read {--crowbar-before 1.9e-6} {crowbar moments must run after the read}
    crowbar-order {--crowbar-before 2.6e-6 --crowbar-after 2.4e-6} {crowbar moments must run}
    crowbar-read-early {--crowbar-read 2.5e-6} {crowbar moments must run}
    crowbar-past-end {--crowbar-read 4.001e-6} {covers 0 to 4e-06 s, not 4.001e-06 s}
    crowbar-missing-case {--data row_no_crowbar.txt} {no column outs_full_short}
    crowbar-not-given {--crowbar-read {}} {crowbar-read}
    held-missing {--held absent.txt} {absent.txt: No such file}
    held-short {--held held_short.txt} {3 values against 4 names}
    held-no-gain {--held held_no_gain.txt} {has no follower_gain}
    held-nan {--held held_nan.txt} {holds nan for node_cap}
    report-missing {--mismatch-report absent.txt} {absent.txt: No such file}
    report-no-pfet {--mismatch-report report_no_pfet.txt} {no pfet_g5v0d10v5 row}
    report-garbled {--mismatch-report report_garbled.txt} {no number for the pfet's A}
    report-no-column {--mismatch-report report_no_column.txt} {no mismatch table}
    shift-zero {--shift 0} {not a positive number}
} {
    test bad-$name "$name fails and prints no figure" -body {
        lassign [figures row_basic.txt {*}$arguments] code found output
        list $code [dict size $found] [regexp -- $pattern $output]
    } -result {1 0 1}
}

# LEVEL
test level-read {a node's level at a moment between points} -body {
    pick [run_post [list level --data [file join $cases row_basic.txt] --node hr_dark --at 1.5e-6]] level_v
} -result 1.98

test level-no-node {a node the table lacks fails} -body {
    lassign [run_post [list level --data [file join $cases row_basic.txt] --node fd_dark --at 1.5e-6]] code found output
    list $code [dict size $found] [regexp {no column fd_dark} $output]
} -result {1 0 1}

# BENCH SCRIPT
# With models of a kit that is not here, the bench writes its copies and
# stops at its first ngspice run.
proc bench {netlist} {
    global env scratch cases
    set saved [array get env]
    array set env [list SIGNOFF_HEADER [file join $cases nokit_header.spice] SIGNOFF_NETLIST [file join $cases $netlist] \
        SIGNOFF_DIR $scratch SIGNOFF_TEMP 27 SIGNOFF_CORNER tt]
    try {
        set code [catch {exec [info nameofexecutable] [file join $::root benches coupling.tcl] 2>@1} output]
        return [list $code $output]
    } finally {
        foreach name [array names env] {
            if {![dict exists $saved $name]} {
                unset env($name)
            }
        }
        array set env $saved
    }
}

proc copy_line {file pattern} {
    set handle [open [file join $::scratch $file]]
    set text [read $handle]
    close $handle
    return [lsearch -inline -regexp [split $text \n] $pattern]
}

test bench-no-environment {the bench fails outside signoff} -body {
    set saved [array get env]
    array unset env SIGNOFF_*
    try {
        set code [catch {exec [info nameofexecutable] [file join $root benches coupling.tcl] 2>@1} output]
        list $code [regexp {SIGNOFF_HEADER is not set} $output]
    } finally {
        array set env $saved
    }
} -result {1 1}

test bench-copies {the open copy cuts both standing sources from FR and FS, the shifted one regates the reset one} -body {
    file delete -force {*}[glob -nocomplain [file join $scratch *]]
    lassign [bench chain_extracted.spice] code output
    list $code [regexp {no operating point for row_op} $output] \
        [copy_line column_open.spice {^x1 }] [copy_line column_open.spice {^x3 }] \
        [copy_line column_shifted.spice {^x3 }] [copy_line column_shifted.spice {^X1 }] \
        [lindex [copy_line column_shifted.spice {^\.subckt}] end]
} -result [list 1 1 \
    {x1 standing_open_1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=8} \
    {x3 vdd pbias standing_open_2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=8} \
    {x3 vdd pbias_reset fr vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=8} \
    {X1 fs PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=8} \
    pbias_reset]

test bench-probed-untouched {the bench's probed copy keeps the drawn standing sources} -body {
    copy_line column_probed.spice {^X3 }
} -result {X3 VDD PBIAS fr VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.1218 ps=1.42  w=0.42 l=8}

test bench-no-standing {a column without a standing source on FS fails} -body {
    lassign [bench column_no_standing_fs.spice] code output
    list $code [regexp {needs a standing source, a pfet gated by PBIAS, on both FR and FS} $output]
} -result {1 1}

test bench-no-length {a standing source without its length fails} -body {
    lassign [bench column_standing_no_length.spice] code output
    list $code [regexp {x3 of the column gives no plain w, l and m} $output]
} -result {1 1}

test bench-no-select-nfet {a column whose selects have no nfet fails} -body {
    lassign [bench column_no_select_n.spice] code output
    list $code [regexp {the column has no nfet with its gate on CSEL and its channel from FR to OUTR and from FS to OUTS for its selects} $output]
} -result {1 1}

test bench-select-nfet-crossed {select nfets from each follower output to the other channel's bus fail} -body {
    lassign [bench column_select_n_crossed.spice] code output
    list $code [regexp {the column has no nfet with its gate on CSEL and its channel from FR to OUTR and from FS to OUTS} $output]
} -result {1 1}

test bench-select-nfet-off {select nfets gated by VSS fail} -body {
    lassign [bench column_select_n_vss.spice] code output
    list $code [regexp {the column has no nfet with its gate on CSEL} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
