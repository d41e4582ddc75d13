package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases offset_bench]
set post [file join $root benches offset_post.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] offset_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# Exit code, the printed pairs in order, and the whole output
proc offset {data reads} {
    set code [catch {exec python3 $::post --data $data --reads $reads 2>@1} output]
    set pairs {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend pairs $name $value
        }
    }
    return [list $code $pairs $output]
}

proc case {name} {
    offset [file join $::cases $name.txt] [file join $::cases ${name}_reads.txt]
}

proc rounded {pairs names} {
    lmap name $names {format %.4f [dict get $pairs $name]}
}

proc edited {name pattern replacement} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle [regsub -all -line -- $pattern $text $replacement]
    close $handle
    return $path
}

set names {dark_offset_bottom_mv dark_offset_top_mv dark_offset_01_mv dark_offset_23_mv pixel_pedestal_mv}

# FIGURES
# Every pixel's first read sits its dark output above its crowbar read.
# Column means 111.5, 112, 109.5 and 112.5 mV: bottom (111.5 - 109.5) / sqrt 2,
# top -0.5 / sqrt 2, columns 0 and 1 -0.5 / sqrt 2, columns 2 and 3 -3 / sqrt 2,
# and the pedestal (110 - 111) / sqrt 2 from column 0.
test offset-values {each offset is the difference of two column means over the square root of 2} -body {
    lassign [case basic] code pairs
    list $code [rounded $pairs $names]
} -result {0 {1.4142 -0.3536 -0.3536 -2.1213 -0.7071}}

test offset-order {with columns 0 and 2, 1 and 3 swapped the bus offsets change sign and the neighbours trade places} -body {
    lassign [case swapped] code pairs
    list $code [rounded $pairs $names]
} -result {0 {-1.4142 0.3536 -2.1213 -0.3536 0.7071}}

# Crowbar means 5, -2, 1 and 3 mV, first read means 116.5, 110, 110.5 and
# 115.5 mV
test offset-crowbar-alone {the crowbar read alone gives the pairs of the crowbar means} -body {
    lassign [case basic] code pairs
    list $code [rounded $pairs {dark_offset_bottom_crowbar_mv dark_offset_top_crowbar_mv
        dark_offset_01_crowbar_mv dark_offset_23_crowbar_mv}]
} -result {0 {2.8284 -3.5355 4.9497 -1.4142}}

test offset-first-alone {the first read alone gives the pairs of the first read means} -body {
    lassign [case basic] code pairs
    list $code [rounded $pairs {dark_offset_bottom_first_mv dark_offset_top_first_mv
        dark_offset_01_first_mv dark_offset_23_first_mv}]
} -result {0 {4.2426 -3.8891 4.5962 -3.5355}}

test offset-subtraction {each output pair is its first read pair less its crowbar read pair} -body {
    lassign [case basic] code pairs
    lmap name {bottom top 01 23} {
        expr {abs([dict get $pairs dark_offset_${name}_first_mv] - [dict get $pairs dark_offset_${name}_crowbar_mv]
            - [dict get $pairs dark_offset_${name}_mv]) < 1e-4}
    }
} -result {1 1 1 1}

test offset-order-alone {with the columns swapped the first and crowbar pairs change sign and trade places too} -body {
    lassign [case swapped] code pairs
    list $code [rounded $pairs {dark_offset_bottom_first_mv dark_offset_top_first_mv dark_offset_01_first_mv
        dark_offset_23_first_mv dark_offset_bottom_crowbar_mv dark_offset_top_crowbar_mv dark_offset_01_crowbar_mv
        dark_offset_23_crowbar_mv}]
} -result {0 {-4.2426 3.8891 -3.5355 4.5962 -2.8284 3.5355 -1.4142 4.9497}}

test offset-means {the dark output of each column is its mean over four rows} -body {
    lassign [case basic] code pairs
    set means {}
    foreach {name value} $pairs {
        if {$name eq "dark_output_mv"} {
            lappend means $value
        }
    }
    set means
} -result {111.5 112 109.5 112.5}

# COLUMN VARIANCE
# Column means 111.5, 112, 109.5 and 112.5 mV about their mean 111.375 mV:
# (0.125^2 + 0.625^2 + 1.875^2 + 1.125^2) / 3 = 5.1875 / 3 mV2.
test offset-variance {the column variance is the variance of the four column means with n - 1 = 3} -body {
    lassign [case basic] code pairs
    list $code [format %.5f [dict get $pairs column_variance_mv2]]
} -result {0 1.72917}

test offset-variance-order {the same four columns in another order give the same variance} -body {
    lassign [case swapped] code pairs
    list $code [format %.5f [dict get $pairs column_variance_mv2]]
} -result {0 1.72917}

# One column 2 mV above the rest gives 1.0 mV2, the limit, where n in
# place of n - 1 would give 0.75; one 2.01 mV above gives 1.010025 mV2.
test offset-variance-limit {one column 2 mV off gives 1 mV2, with the high column first} -body {
    lassign [case column0_high] code pairs
    list $code [format %.6f [dict get $pairs column_variance_mv2]]
} -result {0 1.000000}

test offset-variance-past {one column 2.01 mV off gives just past 1 mV2, with the high column last} -body {
    lassign [case column3_past] code pairs
    set value [dict get $pairs column_variance_mv2]
    list $code [expr {$value > 1.0}] [expr {abs($value - 1.010025) < 1e-5}]
} -result {0 1 1}

test offset-variance-pairs {the pair rows of a column past the limit stay those of the column means} -body {
    lassign [case column3_past] code pairs
    list $code [rounded $pairs {dark_offset_bottom_mv dark_offset_top_mv dark_offset_01_mv dark_offset_23_mv}]
} -result {0 {0.0000 -1.4213 0.0000 -1.4213}}

# BAD INPUT
foreach {name file pattern replacement message} {
    single-read basic_reads.txt {^(?!0 0 ).*$} {} {holds 1 reads, not one for each of the 16 pixels}
    twice basic_reads.txt {^1 0 (\S+ \S+)$} {0 0 \1} {reads column 0, row 0 twice}
    outside basic_reads.txt {^3 3 (\S+ \S+)$} {4 3 \1} {names column 4, row 3}
    garbled-read basic_reads.txt {^2 2 \S+ (\S+)$} {2 2 1.0e-0x \1} {not a number}
    no-crowbar basic_reads.txt {^(2 2 \S+) \S+$} {\1} {line 11 is not COLUMN ROW FIRST CROWBAR}
    crowbar-first basic_reads.txt {^2 2 (\S+) (\S+)$} {2 2 \2 \1} {line 11 has its crowbar read at 2.100000e-05 s, not after its first read at 2.200000e-05 s}
    crowbar-same basic_reads.txt {^2 2 (\S+) (\S+)$} {2 2 \1 \1} {line 11 has its crowbar read at 2.100000e-05 s, not after}
    crowbar-outside basic_reads.txt {^(2 2 \S+) \S+$} {\1 1.0e-03} {covers 0 to}
    garbled-data basic.txt {^3.000000000000e-06 .*$} {3.000000000000e-06 3.0 3,1 3.0 3.0} {holds a field that is not a number}
    single-sample basic.txt {^[1-9]\.\d+e-0\d .*$} {} {fewer than two time points}
} {
    test offset-$name "$name fails and prints no figure" -body {
        set path [edited $file $pattern $replacement]
        if {$file eq "basic.txt"} {
            lassign [offset $path [file join $cases basic_reads.txt]] code pairs output
        } else {
            lassign [offset [file join $cases basic.txt] $path] code pairs output
        }
        list $code [llength $pairs] [regexp -- $message $output]
    } -result {1 0 1}
}

test offset-missing {a missing sample file fails and prints no figure} -body {
    lassign [offset [file join $cases absent.txt] [file join $cases basic_reads.txt]] code pairs output
    list $code [llength $pairs] [regexp {No such file} $output]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
