package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases settle_bench]
set post [file join $root benches settle_post.py]

# HELPERS
# Exit code, the printed pairs in order, and the whole output
proc settle {data args} {
    set code [catch {exec python3 $::post --data [file join $::cases $data] --columns 2 --held 2 \
        --fit 10 20 --reset 0 --signal 0 {*}$args 2>@1} output]
    set pairs {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend pairs $name $value
        }
    }
    return [list $code $pairs $output]
}

proc values {pairs wanted} {
    set found {}
    foreach {name value} $pairs {
        if {$name eq $wanted} {
            lappend found $value
        }
    }
    return $found
}

# ARITHMETIC
# Each held node of the case table is a straight line plus an exponential
# whose residue at 2 us is given: 0.5 and 1.001 mV on the reset nodes of
# columns 0 and 1 (column 1 drifting by 1.5 mV/us, as at the default gmin),
# 0.999 and 0.2 mV on the signal nodes. The residues fall with 0.25 us, so
# they cross 1 mV at 1.83, 2.0, 2.0 and 1.6 us.
test settle-errors {the errors are the residues at 2 us, drift taken out} -body {
    lassign [settle basic.txt] code pairs
    list $code [values $pairs reset_error_mv] [values $pairs signal_error_mv]
} -result {0 {0.5 1.001} {0.999 0.2}}

test settle-just-past {a residue 0.001 mV past the 1 mV row reads past it, one under reads under} -body {
    lassign [settle basic.txt] code pairs
    list [expr {[lindex [values $pairs reset_error_mv] 1] > 1.0}] [expr {[lindex [values $pairs signal_error_mv] 0] < 1.0}]
} -result {1 1}

test settle-times {the settle time is the last point still 1 mV away} -body {
    lassign [settle basic.txt] code pairs
    list [values $pairs reset_settle_us] [values $pairs signal_settle_us]
} -result {{1.8 2} {1.9 1.5}}

test settle-currents {each column's current is its load and standing current, at both moments} -body {
    lassign [settle basic.txt] code pairs
    values $pairs bias_current_ua
} -result {8.8 8.8 8.72 8.72}

test settle-order {with the columns swapped every column keeps its own figures} -body {
    lassign [settle swapped.txt] code pairs
    list $code [values $pairs reset_error_mv] [values $pairs signal_error_mv] [values $pairs bias_current_ua]
} -result {0 {1.001 0.5} {0.2 0.999} {8.72 8.72 8.8 8.8}}

# BAD INPUT
foreach {name data arguments pattern} {
    missing-column no_column.txt {} {no column xcol1_hs}
    garbled garbled.txt {} {line 101 holds a field that is not a number}
    missing absent.txt {} {No such file}
    short-fit basic.txt {--fit 10 31} {covers 0 to 3e-05 s}
    fit-before-held basic.txt {--fit 1.5 20} {the fit must start after the held moment}
    one-column-more basic.txt {--columns 3} {no column xcol2_hr}
} {
    test settle-$name "$name fails and prints no figure" -body {
        lassign [settle $data {*}$arguments] code pairs output
        list $code [llength $pairs] [regexp -- $pattern $output]
    } -result {1 0 1}
}

cleanupTests
