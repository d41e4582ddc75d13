package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases psrr_bench]
set post [file join $root benches psrr_post.py]

# HELPERS
# Exit code, the printed pairs in order, and the whole output. The ripple
# is 50 mV at 10 kHz, as the bench runs it.
proc psrr {reads quiet vdd vddpix} {
    set arguments [list --amplitude 0.05 --frequency 10e3]
    foreach option {reads quiet vdd vddpix} file [list $reads $quiet $vdd $vddpix] {
        lappend arguments --$option [file join $::cases $file]
    }
    set code [catch {exec python3 $::post {*}$arguments 2>@1} output]
    set pairs {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend pairs $name $value
        }
    }
    return [list $code $pairs $output]
}

# Every value of each name, in order, to four decimals
proc rounded {pairs names} {
    set values {}
    foreach wanted $names {
        foreach {name value} $pairs {
            if {$name eq $wanted} {
                lappend values [format %.4f $value]
            }
        }
    }
    return $values
}

proc figures {vdd vddpix} {
    lassign [psrr reads.txt quiet.txt $vdd $vddpix] code pairs
    list $code [rounded $pairs {psrr_vdd_db psrr_vddpix_db psrr_db}]
}

proc failure {reads quiet vdd vddpix message} {
    lassign [psrr $reads $quiet $vdd $vddpix] code pairs output
    list $code [llength $pairs] [regexp -- $message $output]
}

# KNOWN RIPPLE
# Every first read sits its output above a crowbar read of its column's own
# level. 2 mV and 0.5 mV under 50 mV: 20 log10 25 = 27.9588 and 20 log10 100 = 40 dB
test psrr-amplitudes {each column's fitted ripple is the sine written into its run} -body {
    lassign [psrr reads.txt quiet.txt ripple_2mv.txt ripple_500uv.txt] code pairs
    list $code [rounded $pairs {vdd_output_uv vddpix_output_uv}]
} -result {0 {2000.0000 2000.0000 2000.0000 2000.0000 500.0000 500.0000 500.0000 500.0000}}

test psrr-values {each supply's rejection is 20 log10 of the ripple over its output} -body {
    figures ripple_2mv.txt ripple_500uv.txt
} -result {0 {27.9588 40.0000 27.9588}}

# The crowbar reads carry 1 mV of ripple and the first reads 3 mV, so the
# output has 2 mV: a sum of the two reads would give 4 mV.
test psrr-crowbar-ripple {the crowbar read's ripple is taken off the first read's} -body {
    lassign [psrr reads.txt quiet.txt crowbar_ripple.txt ripple_500uv.txt] code pairs
    list $code [rounded $pairs {vdd_output_uv psrr_vdd_db}]
} -result {0 {2000.0000 2000.0000 2000.0000 2000.0000 27.9588}}

# WORST PICKS
test psrr-worse-vddpix {with the runs swapped VDDPIX is the worse supply and gives psrr_db} -body {
    figures ripple_500uv.txt ripple_2mv.txt
} -result {0 {40.0000 27.9588 27.9588}}

# 3 mV in one column, 2 mV in the others: 20 log10 (50 / 3) = 24.4370 dB
test psrr-column-first {a larger ripple in column 0 sets the VDD rejection} -body {
    lassign [psrr reads.txt quiet.txt column0_3mv.txt ripple_500uv.txt] code pairs
    list $code [rounded $pairs {vdd_output_uv psrr_vdd_db psrr_db}]
} -result {0 {3000.0000 2000.0000 2000.0000 2000.0000 24.4370 24.4370}}

test psrr-column-last {a larger ripple in column 3 sets the VDD rejection} -body {
    lassign [psrr reads.txt quiet.txt column3_3mv.txt ripple_500uv.txt] code pairs
    list $code [rounded $pairs {vdd_output_uv psrr_vdd_db psrr_db}]
} -result {0 {2000.0000 2000.0000 2000.0000 3000.0000 24.4370 24.4370}}

# SPAN LIMIT
test psrr-span-short {reads spanning 99.9 us, under one period, fail} -body {
    failure short_reads.txt span_quiet.txt span_ripple.txt span_ripple.txt {span 99.9 us, less than one period of 100 us}
} -result {1 0 1}

test psrr-span-long {reads spanning 100.1 us, over one period, give the ripple} -body {
    lassign [psrr long_reads.txt span_quiet.txt span_ripple.txt span_ripple.txt] code pairs
    list $code [rounded $pairs {vdd_output_uv psrr_db}]
} -result {0 {2000.0000 2000.0000 2000.0000 2000.0000 27.9588}}

# CONDITION LIMIT
# Frames one period and 0.5 us or 0.6 us apart leave the ripple's phase
# almost still within each row: condition numbers 111.4 and 92.8 against 100.
test psrr-condition-over {reads whose fit has a condition number of 111.4 fail} -body {
    failure drifting_reads.txt periodic_quiet.txt periodic_ripple.txt periodic_ripple.txt \
        {column 0 cannot tell the ripple from the row levels: condition number 111.4, more than 100}
} -result {1 0 1}

test psrr-condition-under {reads whose fit has a condition number of 92.8 give the ripple} -body {
    lassign [psrr steady_reads.txt periodic_quiet.txt periodic_ripple.txt periodic_ripple.txt] code pairs
    set amplitudes {}
    foreach value [rounded $pairs vdd_output_uv] {
        lappend amplitudes [format %.1f $value]
    }
    list $code $amplitudes
} -result {0 {2000.0 2000.0 2000.0 2000.0}}

# ROW LEVELS
# The VDD run carries offsets of -4 to 6 mV that the quiet run lacks, one for
# each column and row.
test psrr-row-levels {a level for each array row leaves the fitted ripple and the rejection as they were} -body {
    lassign [psrr reads.txt quiet.txt row_offsets.txt ripple_500uv.txt] code pairs
    list $code [rounded $pairs {vdd_output_uv psrr_vdd_db}] [expr {[lindex [rounded $pairs fit_residual_uv] 0] < 0.01}]
} -result {0 {2000.0000 2000.0000 2000.0000 2000.0000 27.9588} 1}

# BAD INPUT
foreach {name reads vdd message} {
    missing-table reads.txt absent.txt {absent.txt: No such file or directory}
    missing-reads absent_reads.txt ripple_2mv.txt {absent_reads.txt: No such file or directory}
    garbled-read garbled_reads.txt ripple_2mv.txt {line 6 holds a field that is not a number}
    two-fields two_field_reads.txt ripple_2mv.txt {line 6 is not COLUMN ROW FIRST CROWBAR}
    no-crowbar no_crowbar_reads.txt ripple_2mv.txt {line 6 is not COLUMN ROW FIRST CROWBAR}
    crowbar-first crowbar_first_reads.txt ripple_2mv.txt {line 6 has its crowbar read at 3.3700000e-05 s, not after its first read at 3.5400000e-05 s}
    crowbar-same crowbar_same_reads.txt ripple_2mv.txt {line 6 has its crowbar read at 3.3700000e-05 s, not after}
    empty-reads empty_reads.txt ripple_2mv.txt {lists no read}
    outside-column outside_column_reads.txt ripple_2mv.txt {line 6 names column 4, row 1}
    outside-row outside_row_reads.txt ripple_2mv.txt {line 6 names column 1, row 4}
    negative-time negative_time_reads.txt ripple_2mv.txt {line 6 reads at -3.3700000e-05 s}
    duplicate-read duplicate_reads.txt ripple_2mv.txt {line 7 repeats the read of column 1, row 1 at 33.7 us}
    no-ripple reads.txt quiet.txt {the vdd run shows no ripple at all}
    no-ripple-rows reads.txt row_offsets_flat.txt {the vdd run shows no ripple at all}
    missing-vector reads.txt no_outs_t.txt {has no column outs_t}
} {
    test psrr-$name "$name fails and prints no figure" -body {
        failure $reads quiet.txt $vdd ripple_500uv.txt $message
    } -result {1 0 1}
}

cleanupTests
