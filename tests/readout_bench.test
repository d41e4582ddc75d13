package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases readout_bench]
set post [file join $root benches readout_post.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] readout_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# Exit code, the printed pairs in order, and the whole output
proc readout {data reads} {
    set code [catch {exec python3 $::post --data $data --reads $reads --electrons 73600 --chain-noise 150 \
        --pd-noise-e 40 --fd-cap-ff 8 --chain-gain 0.75 --column-span 1.2 2>@1} output]
    set pairs {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend pairs $name $value
        }
    }
    return [list $code $pairs $output]
}

proc case {name} {
    readout [file join $::cases $name.txt] [file join $::cases ${name}_reads.txt]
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

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

# A copy of a case file with its text passed through a regsub
proc edited {name pattern replacement} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle [regsub -line -- $pattern $text $replacement]
    close $handle
    return $path
}

# SWEEP
# Every read of the cases sits its output above its own crowbar read, which
# differs from column to column. Column 0 is straight, columns 1 and 2 have a last step at 0.899 and 0.901
# of the gain fitted to all eight points, and column 3 is bowed until its
# deviation is 1.51 % of its span.
test readout-swing {the swing runs from dark to the last point the gain rule keeps} -body {
    lassign [case basic] code pairs
    list $code [rounded [values $pairs swing_v]]
} -result {0 {1.2000 1.0000 1.1782 1.2000}}

test readout-gain-rule {a last step at 0.899 of the gain is cut, one at 0.901 is kept} -body {
    lassign [case basic] code pairs
    lassign [values $pairs swing_v] straight cut kept
    list [expr {abs($cut - 1.0) < 1e-9}] [expr {$kept > 1.1}]
} -result {1 1}

test readout-nonlinearity {a bow of 1.51 % reads past the 1.5 % row, a straight sweep reads 0} -body {
    lassign [case basic] code pairs
    set nonlinearity [values $pairs nonlinearity_pct]
    list [rounded $nonlinearity] [expr {[lindex $nonlinearity 3] > 1.5}]
} -result {{0.0000 0.0000 1.0069 1.5100} 1}

test readout-cases {lag, first row, overexposure, columns 3 and 1, the dark row after a bright one and crosstalk} -body {
    lassign [case basic] code pairs
    list [rounded [values $pairs image_lag_pct]] [rounded [values $pairs first_row_error_pct]] \
        [rounded [values $pairs overexposed_ratio]] [values $pairs column31_mv] [values $pairs dark_after_bright_mv] \
        [rounded [values $pairs crosstalk_mv]]
} -result {{0.5000 0.0500} {0.4975 0.1001} {1.3636 0.9091 1.2000} 2 1.001 {3.0000 1.5000}}

# Crowbar reads of -10 and -4 mV in columns 1 and 3, and 1 and -0.5 mV more
# beside bright columns
test readout-first-alone {columns 3 and 1 and crosstalk from the first read alone keep the crowbar reads' difference} -body {
    lassign [case basic] code pairs
    list [rounded [values $pairs column31_first_mv]] [rounded [values $pairs crosstalk_first_mv]]
} -result {4.0000 {4.0000 2.0000}}

# CROWBAR SUBTRACTION
# A copy of the case table with the bus raised by delta V at the crowbar
# moment of one read
proc raised_crowbar {column role delta} {
    set handle [open [file join $::cases basic_reads.txt]]
    set reads [read $handle]
    close $handle
    set moment ""
    foreach line [split $reads \n] {
        if {[lindex $line 0] == $column && [lindex $line 1] eq $role} {
            set moment [lindex $line 4]
        }
    }
    set bus [expr {$column % 2 == 0 ? 1 : 3}]
    set handle [open [file join $::cases basic.txt]]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set edited [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {abs([lindex $line 0] - $moment) < 1e-12} {
            lset line $bus [format %.12e [expr {[lindex $line $bus] + $delta}]]
        }
        lappend edited $line
    }
    set path [file join $::scratch raised_$column.txt]
    set handle [open $path w]
    puts $handle [join $edited \n]
    close $handle
    return $path
}

test readout-crowbar-sign {a crowbar read 1 mV higher lowers the output by 1 mV and leaves the first read alone} -body {
    lassign [readout [raised_crowbar 3 compare 1e-3] [file join $cases basic_reads.txt]] code pairs
    list $code [rounded [values $pairs column31_mv]] [rounded [values $pairs column31_first_mv]]
} -result {0 3.0000 4.0000}

test readout-crowbar-sign-other {the same on column 1 narrows columns 3 and 1 to 1 mV} -body {
    lassign [readout [raised_crowbar 1 compare 1e-3] [file join $cases basic_reads.txt]] code pairs
    list $code [rounded [values $pairs column31_mv]] [rounded [values $pairs column31_first_mv]]
} -result {0 1.0000 4.0000}

test readout-noise {the photodiode noise is added to the chain noise as power} -body {
    lassign [case basic] code pairs
    set gain [lindex [values $pairs conversion_gain_uv_per_e] 0]
    set photodiode [expr {40 * $gain}]
    list [expr {abs([lindex [values $pairs photodiode_noise_uv] 0] / $photodiode - 1) < 1e-5}] \
        [expr {abs([lindex [values $pairs read_noise_uv] 0] / hypot(150, $photodiode) - 1) < 1e-5}]
} -result {1 1}

# The straight column: 1 V per full scale of 73600 e-, 13.587 uV/e-, against
# 160.2 / 8 fF * 0.75 = 15.02 uV/e-
test readout-checks {conversion gain against q / C_FD and swing against the column span} -body {
    lassign [case basic] code pairs
    list [lindex [values $pairs conversion_gain_uv_per_e] 0] [lindex [values $pairs cg_check_ratio] 0] \
        [lindex [values $pairs swing_check_ratio] 0]
} -result {13.587 0.904567 1}

test readout-order {with the columns in the opposite order every column keeps its own figures} -body {
    lassign [case swapped] code pairs
    list $code [rounded [values $pairs swing_v]] [rounded [values $pairs nonlinearity_pct]] \
        [rounded [values $pairs image_lag_pct]] [rounded [values $pairs first_row_error_pct]] \
        [rounded [values $pairs overexposed_ratio]] [values $pairs column31_mv] [values $pairs dark_after_bright_mv] \
        [rounded [values $pairs crosstalk_mv]] [rounded [values $pairs column31_first_mv]] \
        [rounded [values $pairs crosstalk_first_mv]]
} -result {0 {1.2000 1.1782 1.0000 1.2000} {1.5100 1.0069 0.0000 0.0000} {0.0500 0.5000} {0.1001 0.4975} {1.3636 0.9091 1.2000} 2 1.001 {1.5000 3.0000} 4.0000 {2.0000 4.0000}}

test readout-dark-high {a dark read over the first lit point leaves no linear span and fails} -body {
    lassign [case dark_high] code pairs output
    list $code [llength $pairs] [regexp {fewer than three sweep points} $output]
} -result {1 0 1}

# TOP CELL COPY
set bench_name readout
source [file join $root benches common.tcl]
set top_ports {vdd vddpix vss ibias ibus sel[0] sel[1] sel[2] sel[3] rst[0] rst[1] rst[2] rst[3]
    tx[0] tx[1] tx[2] tx[3] shr shs hold cb csel[0] csel[1] csel[2] csel[3] outr_b outs_b outr_t outs_t}
proc top_netlist {ports} {
    return ".subckt meadow_top [join $ports]\nxd1 0 xarray_xr0c0_pd sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16\n.ends"
}

test top-copy {a probed net comes out after the top cell's own ports} -body {
    lassign [top_copy [top_netlist $top_ports] xarray_xr0c0_pd] ports text
    list [llength $ports] [regexp {^\.subckt meadow_top_probed .* outs_t xarray_xr0c0_pd\n} $text]
} -result {29 1}

test top-copy-order {ports in another order fail} -body {
    set swapped [lreplace $top_ports 5 6 sel\[1\] sel\[0\]]
    list [catch {top_copy [top_netlist $swapped] xarray_xr0c0_pd} message] [regexp {not the 29 that the bench drives} $message]
} -result {1 1}

test top-copy-no-cb {the top cell without its CB port fails} -body {
    set old [lsearch -all -inline -not -exact $top_ports cb]
    list [catch {top_copy [top_netlist $old] xarray_xr0c0_pd} message] [regexp {not the 29 that the bench drives} $message]
} -result {1 1}

test top-copy-missing-net {a photodiode net that the netlist lacks fails} -body {
    list [catch {top_copy [top_netlist $top_ports] xarray_xr3c3_pd} message] [regexp {has no net XARRAY_XR3C3_PD} $message]
} -result {1 1}

# SCHEMATIC FLATTENING
set hierarchy {.subckt leaf a b
xm1 a g n1 b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
c1 n1 b 1f
.ends leaf
.subckt inner p q
xb p q leaf
xd q n2 sky130_fd_pr__diode_pw2nd_05v5 area=16
+ perim=16
.ends inner
.subckt top vdd vss
xa vdd vss inner
r1 vdd 0 1k
.ends top}

test flat-names {inner nets and devices take their instance path, ports take the nets they are tied to} -body {
    split [flat_netlist $hierarchy top] \n
} -result {{.subckt top vdd vss} {xa_xb_xm1 vdd xa_xb_g xa_xb_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5} {cxa_xb_c1 xa_xb_n1 vss 1f} {xa_xd vss xa_n2 sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16} {r1 vdd 0 1k} .ends}

test flat-already-flat {a cell without subcircuits of ours comes back as it was} -body {
    expr {[flat_netlist $hierarchy leaf] eq $hierarchy}
} -result 1

test flat-control {a control line inside a subcircuit fails} -body {
    list [catch {flat_netlist [string map {"xb p q leaf" "xb p q leaf\n.param w=1"} $hierarchy] top} message] $message
} -result {1 {the inner holds a control line (.param w=1) that the bench does not flatten}}

test flat-parameter {an instance of our own subcircuit with a parameter fails} -body {
    list [catch {flat_netlist [string map {"xa vdd vss inner" "xa vdd vss inner m=2"} $hierarchy] top} message] $message
} -result {1 {xa in the top, an instance of inner, takes a parameter (m=2) that the bench does not flatten}}

test flat-nodes {an instance with a node too few fails} -body {
    list [catch {flat_netlist [string map {"xb p q leaf" "xb p leaf"} $hierarchy] top} message] $message
} -result {1 {xb in the inner has 1 nodes for the 2 ports of leaf}}

test flat-nesting {a subcircuit that holds itself fails} -body {
    list [catch {flat_netlist [string map {"xb p q leaf" "xb p q inner"} $hierarchy] top} message] $message
} -result {1 {the inner subcircuit nests more than 8 deep}}

test flat-kind {an element of a kind the bench does not know fails} -body {
    list [catch {flat_netlist [string map {"r1 vdd 0 1k" "b1 vdd 0 v=1"} $hierarchy] top} message] $message
} -result {1 {b1 in the top is of a kind that the bench does not flatten}}

test flat-missing {a netlist without the cell fails} -body {
    list [catch {flat_netlist $hierarchy meadow_top} message] $message
} -result {1 {the netlist has no complete .subckt meadow_top}}

test top-copy-hierarchy {a photodiode inside a pixel subcircuit is found by its extracted name} -body {
    set netlist ".subckt pixel vss\nxdpd vss pd sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16\n.ends pixel\n"
    append netlist ".subckt pixel_array vss\nxr0c0 vss pixel\n.ends pixel_array\n"
    append netlist ".subckt meadow_top [join $top_ports]\nxarray vss pixel_array\n.ends"
    lassign [top_copy $netlist xarray_xr0c0_pd] ports text
    lindex [split $text \n] 1
} -result {xarray_xr0c0_xdpd vss xarray_xr0c0_pd sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16}

# BAD INPUT
set data [file join $cases basic.txt]
set reads [file join $cases basic_reads.txt]
foreach {name files pattern} {
    missing-data {absent.txt basic_reads.txt} {No such file}
    missing-reads {basic.txt absent_reads.txt} {No such file}
} {
    test readout-$name "$name fails and prints no figure" -body {
        lassign [readout {*}[lmap file $files {file join $cases $file}]] code pairs output
        list $code [llength $pairs] [regexp -- $pattern $output]
    } -result {1 0 1}
}

foreach {name file pattern replacement message} {
    garbled-data basic.txt {^3.000000000000e-06 .*$} {3.000000000000e-06 3.0 x.1 3.0 3.0} {holds a field that is not a number}
    short-data basic.txt {^5.000000000000e-06 .*$} {5.0e-06 3.0 3.0} {has 3 fields against 5 names}
    garbled-role basic_reads.txt {^0 lag_after .*$} {0 lag_later 0.0 3.0e-05 4.0e-05} {is not COLUMN ROLE FRACTION FIRST CROWBAR}
    sweep-without-dark basic_reads.txt {^(2 sweep 0.3 \S+ \S+) \S+ \S+$} {\1} {a sweep read needs dark read}
    compare-with-dark basic_reads.txt {^(3 compare 0.0 \S+ \S+)$} {\1 1.0e-06 2.0e-06} {a compare read takes no dark read}
    no-crowbar basic_reads.txt {^(1 compare 0.0 \S+) \S+$} {\1} {line 51 is not COLUMN ROLE FRACTION FIRST CROWBAR}
    no-dark-crowbar basic_reads.txt {^(2 sweep 0.3 \S+ \S+ \S+) \S+$} {\1} {line 19 is not COLUMN ROLE FRACTION FIRST CROWBAR}
    crowbar-first basic_reads.txt {^(1 compare 0.0) (\S+) (\S+)$} {\1 \3 \2} {line 51 has its crowbar read at 1.850000e-04 s, not after its first read at 1.860000e-04 s}
    dark-crowbar-first basic_reads.txt {^(2 sweep 0.3 \S+ \S+) (\S+) (\S+)$} {\1 \3 \2} {line 19 has its crowbar read at}
    crowbar-same basic_reads.txt {^(1 compare 0.0) (\S+) (\S+)$} {\1 \2 \2} {line 51 has its crowbar read at 1.850000e-04 s, not after}
    garbled-time basic_reads.txt {^1 compare 0.0 .*$} {1 compare 0.0 2.x 3.0e-06} {not a number}
    garbled-crowbar basic_reads.txt {^(1 compare 0.0 \S+) \S+$} {\1 nan} {line 51 has its crowbar read at nan s}
    lag-partner basic_reads.txt {^2 lag_bright .*$} {} {lacks one of its three lag reads}
    seven-points basic_reads.txt {^3 sweep 1.2 .*$} {} {column 3 has 7 sweep points}
    one-compare basic_reads.txt {^3 compare .*$} {} {compare role holds 1 columns}
    no-reference basic_reads.txt {^2 over_reference .*$} {} {no full-scale reference}
    beside-partner basic_reads.txt {^1 beside_dark .*$} {} {needs its read beside dark ones}
    outside basic_reads.txt {^1 compare 0.0 .*$} {1 compare 0.0 1.0e-04 1.0e-03} {covers 0 to}
} {
    test readout-$name "$name fails and prints no figure" -body {
        set path [edited $file $pattern $replacement]
        if {$file eq "basic.txt"} {
            lassign [readout $path $reads] code pairs output
        } else {
            lassign [readout $data $path] code pairs output
        }
        list $code [llength $pairs] [regexp -- $message $output]
    } -result {1 0 1}
}

file delete -force $scratch
# NBIAS FILTER CAPACITOR
test filter-capacitor-rails {an nfet gate sits on VSS and a pfet gate on VDD} -body {
    list [filter_capacitor {device nfet_g5v0d10v5 w 100 l 20 count 2}] \
        [filter_capacitor {device pfet_g5v0d10v5 w 100 l 20 count 2}]
} -result {{nfet_g5v0d10v5 0} {pfet_g5v0d10v5 vdd}}

test filter-capacitor-other {a capacitor of another kind stops the bench} -body {
    set script [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] filter_capacitor_[pid].tcl]
    set handle [open $script w]
    puts $handle [list set bench_name readout]
    puts $handle [list set root $root]
    puts $handle [list source [file join $root benches common.tcl]]
    puts $handle {filter_capacitor {device nokit_cap w 100 l 20 count 2}}
    close $handle
    set code [catch {exec tclsh $script 2>@1} output]
    file delete $script
    list $code [regexp {neither an nfet nor a pfet} $output]
} -result {1 1}

cleanupTests
