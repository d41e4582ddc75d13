package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases rows_bench]
set post [file join $root benches rows_post.py]

# HELPERS
# Exit code, figures as a dict, and what was printed
proc rows {data order args} {
    set code [catch {exec python3 $::post --data [file join $::cases $data] --cases [join $order ,] \
        {*}[expr {[string match *--crowbar-reads* $args] ? "" : "--crowbar-reads 1.25 2.25"}] \
        --reads 1 2 --reset-samples 0.5 1.5 --pulse 0 0.5 1 0 0.5 --pulse 1 2 2.5 1.5 2 {*}$args 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures $output]
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * max(abs($expected), 1e-3)}
}

set order {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1 forced_0p0:0:0 forced_0p8:0:0}

# ARITHMETIC
# Hand values of the case table. The first reads give full scale at
# 1200 mV in the first row and 1190 mV in the second, over a dark level of
# 30 mV in both, the dark row at 30.5 mV after full scale and 30.0 mV
# after a dark row, and the forced lines at 30.2 and 29.7 mV. The crowbar
# reads take off 25 mV from the full-scale first row, 20.2 mV from the
# dark row after it, 21 mV from the full-scale second row, 19.9 and
# 20.4 mV from the forced lines and 20 mV elsewhere. FD resets between
# 3.7999 and 3.8004 V, and the dark photodiode of the other row moves by
# 0.02 and 0.05 mV.
test rows-figures {the figures of the case table are its hand values} -body {
    lassign [rows basic.txt $order] code figures
    set hand {dark_after_bright_mv 0.3 first_row_full_scale_mv 1165 full_scale_mv 1159 dark_mv 10
        fd_reset_spread_mv 0.5 unselected_pd_shift_mv 0.05 forced_line_mv 0.7}
    set checked {}
    dict for {name value} $hand {
        lappend checked [near [dict get $figures $name] $value]
    }
    list $code $checked [dict size $figures]
} -result {0 {1 1 1 1 1 1 1} 7}

test rows-order {the greatest forced and photodiode moves are found in either case order} -body {
    lassign [rows basic.txt [lreverse $order]] code figures
    list $code [near [dict get $figures forced_line_mv] 0.7] [near [dict get $figures unselected_pd_shift_mv] 0.05]
} -result {0 1 1}

test rows-pulse-order {the greatest photodiode move is found with the pulses in either order} -body {
    set code [catch {exec python3 $post --data [file join $cases basic.txt] --cases [join $order ,] \
        --reads 1 2 --crowbar-reads 1.25 2.25 --reset-samples 0.5 1.5 --pulse 1 2 2.5 1.5 2 --pulse 0 0.5 1 0 0.5 2>@1} output]
    regexp -line {^unselected_pd_shift_mv = (\S+)$} $output -> value
    list $code [near $value 0.05]
} -result {0 1}

test rows-first-read-only {without the crowbar read the outputs would be the first reads alone} -body {
    lassign [rows basic.txt $order --crowbar-reads 1.5 2.5] code figures
    list $code [near [dict get $figures dark_mv] 30] [near [dict get $figures full_scale_mv] 1160]
} -result {0 1 1}

test rows-bright-photodiode {a photodiode under light is not counted as moved by the pulse} -body {
    lassign [rows basic.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:0}] code figures
    list $code [near [dict get $figures unselected_pd_shift_mv] 10]
} -result {0 1}

test rows-no-forced {without forced cases no forced figure is printed} -body {
    lassign [rows basic.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1}] code figures
    list $code [dict exists $figures forced_line_mv] [dict size $figures]
} -result {0 0 6}

# BAD INPUT
foreach {name data order arguments pattern} {
    missing-case basic.txt {bright_dark:1:0 dark_dark:0:0} {} {no dark_bright}
    garbled-case basic.txt {bright_dark:1:0 dark_dark:0 dark_bright:0:1} {} {is not NAME:BRIGHT0:BRIGHT1}
    absent-column basic.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1 forced_1p0:0:0} {} {no column outr_forced_1p0}
    late-read basic.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1} {--reads 1 2.9 --crowbar-reads 1.25 3.001} {covers 0 to 3 s}
    crowbar-before-read basic.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1} {--crowbar-reads 0.999 2.25} {does not follow its first read}
    crowbar-at-read basic.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1} {--crowbar-reads 1.25 2} {crowbar read of row 1 at 2 s does not follow}
    crowbar-into-next-row basic.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1} {--crowbar-reads 2 2.25} {does not come before the first read of row 1}
    crowbar-one-read basic.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1} {--crowbar-reads 1.25} {--crowbar-reads}
    early-quiet basic.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1} {--pulse 0 0.5 1 -0.1 0.5} {covers 0 to 3 s, not -0.1 s}
    late-quiet basic.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1} {--pulse 0 0.5 1 0 0.6} {does not come before the pulse}
    truncated truncated.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1} {} {line 5 has}
    third-row basic.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1} {--pulse 2 0.5 1 0 0.5} {a pulse of row 2 is not in row 0 or 1}
    missing absent.txt {bright_dark:1:0 dark_dark:0:0 dark_bright:0:1} {} {No such file}
} {
    test rows-$name "$name fails and prints no figure" -body {
        lassign [rows $data $order {*}$arguments] code figures output
        list $code [dict size $figures] [regexp -- $pattern $output]
    } -result {1 0 1}
}

cleanupTests
