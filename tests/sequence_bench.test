package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set bench_name sequence
source [file join $root benches common.tcl]

# HELPERS
# Windows in us from the first SEL edge, to three decimals
proc in_us {windows} {
    global offset
    lmap window $windows {
        lmap time $window {format %.3f [expr {$time * 1e6 - $offset}]}
    }
}

proc high_us {waves name} {
    in_us [high_windows [dict get $waves $name]]
}

# One dark frame after the warm-up row, as the offset bench runs it
proc frame_waves {} {
    lassign [frame_sequence 1 2.0] sequence starts
    return [list $sequence [sequence_waves $sequence [concat 0.0 $starts] 0.0]]
}

# The sequence checks of one frame, in us, with the timing changed by
# key and value pairs for the run
proc checks_with {args} {
    global timing
    set saved $timing
    foreach {key value} $args {
        dict set timing {*}$key $value
    }
    set code [catch {
        lassign [frame_waves] sequence waves
        sequence_checks $waves $sequence
    } result]
    set timing $saved
    if {$code} {
        return -code error $result
    }
    dict map {name value} $result {format %.3f [expr {$value * 1e6}]}
}

set row [dict create start 11.0 row 1 stretch ""]

# ROW LENGTH
test sequence-row-length {rows follow each other by the timing's 11 us and a frame takes four rows and its lead} -body {
    lassign [frame_sequence 2 2.0] sequence starts stop
    list [lmap item $sequence {dict get $item start}] $starts $stop
} -result {{0.0 13.0 24.0 35.0 46.0 59.0 70.0 81.0 92.0} {13.0 59.0} 103.0}

test sequence-exposure {row r integrates from the flush edge for 4.2 us and r row times} -body {
    lassign [frame_sequence 2 2.0] sequence starts
    lmap index {1 2 3 4 5 8} {
        set item [lindex $sequence $index]
        lassign [exposure $item [lindex $starts [expr {($index - 1) / 4}]]] from to
        format %.2f [expr {$to - $from}]
    }
} -result {4.20 15.20 26.20 37.20 4.20 37.20}

test sequence-exposure-row-length {with 10 us rows the same rows integrate 10 us apart} -body {
    set saved $timing
    dict set timing row_us 10.0
    lassign [frame_sequence 1 2.0] sequence starts
    set found [lmap item [lrange $sequence 1 4] {
        lassign [exposure $item [lindex $starts 0]] from to
        format %.2f [expr {$to - $from}]
    }]
    set timing $saved
    set found
} -result {4.20 14.20 24.20 34.20}

# READ WINDOWS
test sequence-read-windows {first and crowbar reads take the slots in the same order} -body {
    lmap column {0 1 2 3} {
        lmap read {first crowbar} {
            lmap time [read_window $row $column $read 0.0] {format %.2f $time}
        }
    }
} -result {{{17.45 18.25} {19.15 19.95}} {{17.45 18.25} {19.15 19.95}} {{18.30 19.10} {20.00 20.80}} {{18.30 19.10} {20.00 20.80}}}

test sequence-read-stretch {a stretched signal sample moves both reads and CB along} -body {
    set stretched [dict replace $row stretch shs]
    list [read_window $stretched 0 first 18.0] [read_window $stretched 2 crowbar 18.0] \
        [sequence_window $stretched crowbar 18.0]
} -result {{35.45 36.25} {38.0 38.8} {37.11 39.4}}

test sequence-read-moments {each moment is 0.05 us before its CSEL falls} -body {
    lmap column {0 3} {
        lmap moment [read_moments $row $column 0.05] {format %.3f [expr {$moment * 1e6 - $offset}]}
    }
} -result {{18.200 19.900} {19.050 20.750}}

test sequence-read-moment-default {without a read named the moment is the first read's} -body {
    expr {[read_moment $row 2 0.05] == [read_moment $row 2 0.05 first]}
} -result 1

test sequence-read-unknown {a read that is neither first nor crowbar fails} -body {
    list [catch {read_moment $row 0 0.05 second} message] $message
} -result {1 {a read is first or crowbar, not "second"}}

# WAVES
test sequence-cb {CB is high in each row's crowbar window, the warm-up row's too} -body {
    lassign [frame_waves] sequence waves
    high_us $waves cb
} -result {{8.110 10.410} {21.110 23.410} {32.110 34.410} {43.110 45.410} {54.110 56.410}}

test sequence-cb-flush {CB stays low through both flushes} -body {
    lassign [frame_waves] sequence waves
    set flushes [lmap start {0.0 13.0} {
        list [at [expr {$start - 2.0}]] [at [expr {$start - 1.0 + $edge}]]
    }]
    overlap_time [high_windows [dict get $waves cb]] $flushes
} -result 0.0

test sequence-csel {every CSEL wave holds a first and a crowbar read in each row} -body {
    lassign [frame_waves] sequence waves
    list [lrange [high_us $waves csel1] 0 3] [lrange [high_us $waves csel2] 0 3] \
        [llength [high_windows [dict get $waves csel3]]]
} -result {{{6.450 7.260} {8.150 8.960} {19.450 20.260} {21.150 21.960}} {{7.300 8.110} {9.000 9.810} {20.300 21.110} {22.000 22.810}} 10}

test sequence-drives {CB is driven from its wave, and without selects it sits at 0 V with every CSEL} -body {
    lassign [frame_waves] sequence waves
    set references {load 1e-6 bus 5e-6}
    lassign [top_drives $waves $references 2e-12] lines nodes
    lassign [top_drives $waves $references 2e-12 0] quiet_lines quiet_nodes
    list [llength [lsearch -all -glob $lines "vcb cb 0 pwl(*"]] [dict get $nodes cb] \
        [llength [lsearch -all -glob $quiet_lines "vcb *"]] [dict get $quiet_nodes cb] [dict get $quiet_nodes csel\[2\]]
} -result {1 cb 0 0 0}

# WINDOW ARITHMETIC
test windows-high {the windows run from the start of each rise to the end of each fall} -body {
    high_windows {0 0 1 0 2 {{vdd}} 3 {{vdd}} 4 0 5 0.0 6 2.55 7 2.55 8 0}
} -result {{1 4} {5 8}}

test windows-start-high {a wave that starts high fails} -body {
    list [catch {high_windows {0 {{vdd}} 1 0}} message] $message
} -result {1 {the wave starts high at 0 s}}

test windows-end-high {a wave that ends high fails} -body {
    list [catch {high_windows {0 0 1 0 2 {{vdd}}}} message] $message
} -result {1 {the wave ends high}}

test windows-overlap {touching windows do not overlap, 1 ps does either way round} -body {
    list [overlap_time {{1e-6 2e-6}} {{2e-6 3e-6}}] [format %.3g [overlap_time {{1e-6 2e-6}} {{1.999999e-6 3e-6}}]] \
        [format %.3g [overlap_time {{1.999999e-6 3e-6}} {{1e-6 2e-6}}]]
} -result {0.0 1e-12 1e-12}

test windows-outside {a cut takes the middle, the end or the whole of a window} -body {
    list [windows_outside {{1 5}} {{2 3}}] [windows_outside {{1 5}} {{4 6}}] [windows_outside {{1 5} {7 8}} {{0 6}}]
} -result {{{1 2} {3 5}} {{1 4}} {{7 8}}}

# SEQUENCE CHECKS
# The timing gives a lead of 0.03 us from CB up at 8.12 us to the first
# crowbar read at 8.15 us, and a tail of 0.59 us from the second crowbar
# read's end at 9.81 us to CB falling at 10.4 us.
test checks-timing {the timing passes every check} -body {
    checks_with
} -result {csel_overlap 0.000 cb_overlap 0.000 crowbar_lead 0.030 crowbar_tail 0.590}

test checks-lead-limit {a crowbar read starting as CB is up leads by 0, one starting 0.01 us earlier by -0.01 us} -body {
    list [dict get [checks_with {crowbar_csel} {{start 8.12 width 0.8} {start 9.0 width 0.8}}] crowbar_lead] \
        [dict get [checks_with {crowbar_csel} {{start 8.11 width 0.8} {start 9.0 width 0.8}}] crowbar_lead]
} -result {0.000 -0.010}

test checks-lead-least {the least lead is taken from either slot} -body {
    list [dict get [checks_with {crowbar_csel} {{start 8.14 width 0.8} {start 9.0 width 0.8}}] crowbar_lead] \
        [dict get [checks_with {crowbar_csel} {{start 9.0 width 0.8} {start 8.13 width 0.8}}] crowbar_lead]
} -result {0.020 0.010}

test checks-tail-least {the least tail is taken from either slot} -body {
    list [dict get [checks_with {crowbar_csel} {{start 8.15 width 0.8} {start 9.0 width 0.6}}] crowbar_tail] \
        [dict get [checks_with {crowbar_csel} {{start 9.0 width 0.7} {start 8.15 width 0.8}}] crowbar_tail]
} -result {0.790 0.690}

test checks-tail-limit {CB falling as the last crowbar read has ended leaves 0, 0.01 us earlier -0.01 us} -body {
    list [dict get [checks_with crowbar {start 8.11 width 1.70}] crowbar_tail] \
        [dict get [checks_with crowbar {start 8.11 width 1.69}] crowbar_tail]
} -result {0.000 -0.010}

test checks-cb-precharge {CB reaching on into the precharge is allowed} -body {
    dict get [checks_with crowbar {start 8.11 width 3.0}] cb_overlap
} -result 0.000

test checks-cb-sample {a signal sample ending where CB rises leaves 0, one 0.01 us longer overlaps by 0.01 us in each row} -body {
    list [dict get [checks_with shs {start 4.4 width 3.70}] cb_overlap] \
        [dict get [checks_with shs {start 4.4 width 3.71}] cb_overlap]
} -result {0.000 0.050}

test checks-csel-sample {a crowbar read ending where the precharge starts leaves 0, one 0.01 us longer overlaps} -body {
    list [dict get [checks_with {crowbar_csel} {{start 8.15 width 0.8} {start 9.0 width 0.99}}] csel_overlap] \
        [dict get [checks_with {crowbar_csel} {{start 8.15 width 0.8} {start 9.0 width 1.0}}] csel_overlap]
} -result {0.000 0.200}

test checks-no-crowbar-read {a crowbar read outside CB fails} -body {
    list [catch {checks_with {crowbar_csel} {{start 8.15 width 0.8} {start 10.5 width 0.4}}} message] $message
} -result {1 {column 2 has 10 reads outside CB for 5 CB windows}}

test checks-first-in-cb {a first read inside CB fails} -body {
    list [catch {checks_with crowbar {start 7.28 width 3.12}} message] $message
} -result {1 {column 2 has 0 reads outside CB for 5 CB windows}}

# Hand windows in us: reads of one column at 1, 10.05, 21 and 30.03 us
# against CB windows from 10 and 30 us
proc margins {cb reads} {
    set seconds {windows {lmap window $windows {lmap time $window {expr {$time * 1e-6}}}}}
    set found [crowbar_margins [apply $seconds $cb] [dict create 0 [apply $seconds $reads]] 0.01e-6]
    lmap value $found {format %.3f [expr {$value * 1e6}]}
}

test margins-order {the least lead and tail come from either CB window} -body {
    list [margins {{10 20} {30 40}} {{1 2} {10.05 15} {21 22} {30.03 39}}] \
        [margins {{10 20} {30 40}} {{1 2} {10.03 19} {21 22} {30.05 35}}]
} -result {{0.020 0.990} {0.020 0.990}}

test margins-two-reads {a CB window with two reads of a column fails} -body {
    list [catch {margins {{10 20} {30 40}} {{1 2} {11 12} {13 14} {21 22}}} message] $message
} -result {1 {the CB window at 10 us holds 2 reads of column 0}}

test margins-none {no CB window fails} -body {
    list [catch {crowbar_margins {} {} 1e-8} message] $message
} -result {1 {no crowbar read to judge}}

cleanupTests
