package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases column_bench]
set post [file join $root benches column_post.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] column_bench_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
proc run {args} {
    set errors [file join $::scratch stderr.txt]
    set code 0
    if {[catch {exec {*}$args 2> $errors} output options]} {
        set code 1
        lassign [dict get $options -errorcode] kind - status
        if {$kind eq "CHILDSTATUS"} {
            set code $status
        }
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set handle [open $errors]
    set text [read $handle]
    close $handle
    return [list $code $output $text]
}

proc figures {output} {
    set found {}
    foreach line [split [string trim $output] \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set found $name $value
    }
    return $found
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-12)}
}

proc refused {result pattern} {
    lassign $result code output text
    expr {$code != 0 && [string trim $output] eq "" && [regexp -- $pattern $text]}
}

proc figure {result name} {
    lassign $result code output
    if {$code != 0} {
        return "exit $code"
    }
    return [dict get [figures $output] $name]
}

proc sweep {data {reset reset_basic.txt} args} {
    run python3 $::post sweep --data [file join $::cases $data] --reset [file join $::cases $reset] \
        --reset-time 5.3e-6 --floor 2.3 {*}$args
}

set groups {--group track:follower=m.xpix.m1 --group track:switch=r.xcol.rsw --group read:buffer=m.xcol.mbuf}

proc noise {track {read noise_read.txt} args} {
    set arguments [list --track [file join $::cases $track] --read [file join $::cases $read] \
        --period 1e-3 --band 1 1250 --temp 27 --hold-cap 1e-12]
    if {![string match *--crowbar* $args]} {
        lappend arguments --crowbar [file join $::cases noise_crowbar.txt] --crowbar-switch r.xcol.rmcb
    }
    if {![string match *--read-periods* $args]} {
        lappend arguments --read-periods 3e-4 2e-4
    }
    if {![string match *--hold-node-cap* $args]} {
        lappend arguments --hold-node-cap 1e-12 --line-node-cap 2e-12
    }
    if {![string match *--frozen* $args]} {
        lappend arguments --frozen [file join $::cases noise_read.txt] --coupling 1.25
    }
    if {![string match *--group* $args]} {
        lappend arguments {*}$::groups
    }
    run python3 $::post noise {*}$arguments {*}$args
}

# White density S over the band with the CDS weight 4 sin^2(pi f T), in closed form.
proc weighted_white {density start stop period} {
    set pi [expr {acos(-1)}]
    expr {$density * (2 * ($stop - $start) - (sin(2 * $pi * $stop * $period) - sin(2 * $pi * $start * $period)) / ($pi * $period))}
}

# SWEEP ARITHMETIC
test sweep-figures {every sweep figure from the hand case} -body {
    lassign [sweep dc_least_first.txt] code output
    set values [figures $output]
    list $code [near [dict get $values fd_reset_v] 3.0] [near [dict get $values dout_dfd] 0.6] \
        [near [dict get $values line_min_v] 0.8] [near [dict get $values out_span_v] 0.56]
} -result {0 1 1 1 1}

test sweep-least-first {the least gain is taken when it is the first segment above the floor} -body {
    near [figure [sweep dc_least_first.txt] dout_dfd] 0.6
} -result 1

test sweep-least-last {the least gain is taken when it is the last segment under the reset level} -body {
    near [figure [sweep dc_least_last.txt] dout_dfd] 0.6
} -result 1

test sweep-least-middle {the least gain is taken when it is a middle segment} -body {
    near [figure [sweep dc_least_middle.txt] dout_dfd] 0.6
} -result 1

test sweep-outside-range {segments below the floor and above the reset level are left out} -body {
    list [near [figure [sweep dc_least_last.txt] dout_dfd] 0.6] [near [figure [sweep dc_least_last.txt reset_top.txt] dout_dfd] 0.1]
} -result {1 1}

test sweep-line-between {the line level is read between sweep points} -body {
    near [figure [sweep dc_least_first.txt reset_basic.txt --floor 2.35] line_min_v] 0.85
} -result 1

test sweep-reset-at-end {a reset level on the last sweep point is read} -body {
    lindex [sweep dc_least_first.txt reset_top.txt] 0
} -result 0

test sweep-reset-past-end {a reset level just past the sweep fails} -body {
    refused [sweep dc_least_first.txt reset_high.txt] {covers 2 to 3.2 V, not 3.21 V}
} -result 1

test sweep-floor-at-start {a floor on the first sweep point is read} -body {
    lindex [sweep dc_least_first.txt reset_basic.txt --floor 2.0] 0
} -result 0

test sweep-floor-past-start {a floor just below the sweep fails} -body {
    refused [sweep dc_least_first.txt reset_basic.txt --floor 1.99] {covers 2 to 3.2 V, not 1.99 V}
} -result 1

test sweep-reset-at-floor {a reset level on the floor fails} -body {
    refused [sweep dc_least_first.txt reset_basic.txt --floor 3.0] {not above the floor}
} -result 1

# SWEEP INPUT
test sweep-missing {a missing sweep file fails} -body {
    refused [sweep dc_absent.txt] {No such file}
} -result 1

test sweep-truncated {a sweep cut short fails} -body {
    refused [sweep dc_truncated.txt] {line 9 has 3 fields}
} -result 1

test sweep-text {a sweep field that is not a number fails} -body {
    refused [sweep dc_text.txt] {line 5 holds a field that is not a number}
} -result 1

test sweep-no-line {a sweep without the column line fails} -body {
    refused [sweep dc_no_col.txt] {no column col}
} -result 1

test sweep-no-fd {a reset run without FD fails} -body {
    refused [sweep dc_least_first.txt reset_no_fd.txt] {no column fd}
} -result 1

test sweep-wrong-scale {a transient table given as the sweep fails} -body {
    refused [sweep reset_basic.txt] {does not start with a header line naming v-sweep}
} -result 1

# NOISE ARITHMETIC
# The hand case holds white densities: follower 1e-12, switch 2e-12 and an
# ungrouped resistor 0.5e-12 V^2/Hz in the track phase, buffer 1e-12 in the read phase.
test noise-cds-weight {the track phase is weighted by 4 sin^2(pi f T), against the closed form} -body {
    set values [figures [lindex [noise noise_track.txt] 1]]
    set expected [expr {sqrt([weighted_white 3.5e-12 1 1250 1e-3]) * 1e6}]
    list [near [dict get $values noise_track_uv] $expected 1e-3] \
        [near [dict get $values noise_follower_uv] [expr {sqrt([weighted_white 1e-12 1 1250 1e-3]) * 1e6}] 1e-3] \
        [near [dict get $values noise_switch_uv] [expr {sqrt([weighted_white 2e-12 1 1250 1e-3]) * 1e6}] 1e-3] \
        [near [dict get $values noise_track_other_uv] [expr {sqrt([weighted_white 0.5e-12 1 1250 1e-3]) * 1e6}] 1e-3]
} -result {1 1 1 1}

test noise-weight-not-flat {the weighted figure differs from twice the flat integral by the sine term} -body {
    set weighted [figure [noise noise_track.txt] noise_track_uv]
    expr {abs($weighted / (sqrt(2 * 3.5e-12 * 1249) * 1e6) - 1) > 0.05}
} -result 1

# The crowbar case holds a white crowbar switch of 4e-12 V^2/Hz and a
# buffer of 1e-12 V^2/Hz.
test noise-read-single {one read, before the crowbar, is integrated without weight} -body {
    set values [figures [lindex [noise noise_track.txt] 1]]
    list [near [dict get $values noise_read_single_uv] [expr {sqrt(1e-12 * 1249) * 1e6}] 1e-3] \
        [near [dict get $values noise_buffer_single_uv] [expr {sqrt(1e-12 * 1249) * 1e6}] 1e-3] \
        [near [dict get $values noise_read_other_single_uv] 0]
} -result {1 1 1}

test noise-read-crowbar {the read phase takes the weight of the crowbar read a period later, against the closed form} -body {
    set values [figures [lindex [noise noise_track.txt] 1]]
    set expected [expr {sqrt([weighted_white 1e-12 1 1250 3e-4]) * 1e6}]
    list [near [dict get $values noise_read_uv] $expected 1e-3] [near [dict get $values noise_buffer_uv] $expected 1e-3] \
        [near [dict get $values noise_read_other_uv] 0] \
        [expr {abs([dict get $values noise_read_uv] / [dict get $values noise_read_single_uv] - sqrt(2)) > 0.1}]
} -result {1 1 1 1}

# The white read phase lies wholly below 1/T2 at 10 us, where the weight
# is small, and above it at 100 ms, where the weight averages 2.
test noise-crowbar-below {a white spectrum below 1/T2 is weighted nearly to nothing} -body {
    set values [figures [lindex [noise noise_track.txt noise_read.txt --read-periods 1e-5] 1]]
    set expected [expr {sqrt([weighted_white 1e-12 1 1250 1e-5]) * 1e6}]
    list [near [dict get $values noise_read_uv] $expected 1e-3] [expr {[dict get $values noise_read_uv] < 0.1 * [dict get $values noise_read_single_uv]}]
} -result {1 1}

test noise-crowbar-above {a white spectrum above 1/T2 is weighted by 2, so the crowbar read gives sqrt(2) times one read} -body {
    set values [figures [lindex [noise noise_track.txt noise_read.txt --read-periods 1e-1] 1]]
    set expected [expr {sqrt([weighted_white 1e-12 1 1250 1e-1]) * 1e6}]
    list [near [dict get $values noise_buffer_uv] $expected 1e-3] \
        [near [expr {[dict get $values noise_buffer_uv] / [dict get $values noise_buffer_single_uv]}] [expr {sqrt(2)}] 1e-2]
} -result {1 1}

test noise-crowbar-periods {the greater of the two slots' periods is used, in either order} -body {
    set first [figures [lindex [noise noise_track.txt noise_read.txt --read-periods 1e-5 3e-4] 1]]
    set second [figures [lindex [noise noise_track.txt noise_read.txt --read-periods 3e-4 1e-5] 1]]
    set expected [expr {sqrt([weighted_white 1e-12 1 1250 3e-4]) * 1e6}]
    list [near [dict get $first noise_read_uv] $expected 1e-3] [near [dict get $second noise_read_uv] $expected 1e-3] \
        [dict get $first crowbar_period_us] [dict get $second crowbar_period_us]
} -result {1 1 300 300}

test noise-crowbar-switch {the crowbar switch is taken from its own run without weight} -body {
    set values [figures [lindex [noise noise_track.txt] 1]]
    list [near [dict get $values noise_crowbar_uv] [expr {sqrt(4e-12 * 1249) * 1e6}] 1e-3] \
        [near [dict get $values noise_crowbar_rest_uv] [expr {sqrt(1e-12 * 1249) * 1e6}] 1e-3]
} -result {1 1}

test noise-read-flicker {a 1/f density between the frequency points integrates to its logarithm} -body {
    near [figure [noise noise_track.txt noise_read_flicker.txt] noise_read_single_uv] [expr {sqrt(1e-10 * log(1250)) * 1e6}] 1e-4
} -result 1

test noise-total {the track phase, the weighted read phase, the crowbar switch and the frozen part add as power} -body {
    set values [figures [lindex [noise noise_track.txt] 1]]
    set track [weighted_white 3.5e-12 1 1250 1e-3]
    set frozen [expr {2 * 1.25 ** 2 * 1e-12 * 1249}]
    list [near [dict get $values read_noise_uv] [expr {sqrt($track + [weighted_white 1e-12 1 1250 3e-4] + 4e-12 * 1249 + $frozen) * 1e6}] 1e-3] \
        [near [dict get $values read_noise_single_uv] [expr {sqrt($track + 1e-12 * 1249 + $frozen) * 1e6}] 1e-3]
} -result {1 1}

# The frozen case uses the white read-phase case as its spectrum.
test noise-frozen {the frozen part is k times the unweighted integral, for both channels} -body {
    set values [figures [lindex [noise noise_track.txt] 1]]
    list [near [dict get $values noise_frozen_uv] [expr {sqrt(2) * 1.25 * sqrt(1e-12 * 1249) * 1e6}] 1e-3] \
        [dict get $values buffer_coupling]
} -result {1 1.25}

test noise-frozen-coupling {twice the coupling gives twice the frozen part} -body {
    set one [figure [noise noise_track.txt noise_read.txt --frozen [file join $cases noise_read.txt] --coupling 1.0] noise_frozen_uv]
    set two [figure [noise noise_track.txt noise_read.txt --frozen [file join $cases noise_read.txt] --coupling 2.0] noise_frozen_uv]
    near [expr {$two / $one}] 2.0 1e-9
} -result 1

test noise-frozen-missing {a missing frozen spectrum fails} -body {
    refused [noise noise_track.txt noise_read.txt --frozen [file join $cases absent.txt] --coupling 1.25] {absent.txt}
} -result 1

test noise-frozen-garbled {a garbled frozen spectrum fails} -body {
    refused [noise noise_track.txt noise_read.txt --frozen [file join $cases noise_truncated.txt] --coupling 1.25] {noise_truncated.txt}
} -result 1

test noise-coupling-negative {a coupling that is not positive fails} -body {
    refused [noise noise_track.txt noise_read.txt --frozen [file join $cases noise_read.txt] --coupling -1] {not a positive number}
} -result 1

test noise-ktc {hand kT/C at the corner temperature, alone and with the line capacitance in series} -body {
    set values [figures [lindex [noise noise_track.txt {noise_read.txt} --temp 85] 1]]
    set thermal [expr {1.380649e-23 * 358.15}]
    list [near [dict get $values ktc_hand_uv] [expr {sqrt($thermal / 1e-12) * 1e6}]] \
        [near [dict get $values ktc_line_uv] [expr {sqrt($thermal / 1e-12 * 2.0 / 3.0) * 1e6}]] \
        [near [dict get $values ktc_switch_uv] [expr {sqrt([weighted_white 2e-12 1 1250 1e-3] / 2) * 1e6}] 1e-3]
} -result {1 1 1}

# 1.5 pF held against 2.5 pF of line keeps 2.5/4 of kT/1.5pF, and swapped 1.5/4 of kT/2.5pF
test noise-ktc-node-caps {the hand value takes the node capacitances of the run, in either order} -body {
    set thermal [expr {1.380649e-23 * 300.15}]
    set first [figures [lindex [noise noise_track.txt noise_read.txt --hold-node-cap 1.5e-12 --line-node-cap 2.5e-12] 1]]
    set second [figures [lindex [noise noise_track.txt noise_read.txt --hold-node-cap 2.5e-12 --line-node-cap 1.5e-12] 1]]
    list [near [dict get $first ktc_line_uv] [expr {sqrt($thermal / 1.5e-12 * 2.5 / 4.0) * 1e6}] 1e-5] \
        [near [dict get $second ktc_line_uv] [expr {sqrt($thermal / 2.5e-12 * 1.5 / 4.0) * 1e6}] 1e-5] \
        [dict get $first hold_node_cap_pf] [dict get $second line_node_cap_pf]
} -result {1 1 1.5 1.5}

test noise-node-cap-missing {a run without the line's capacitance fails} -body {
    refused [run python3 $post noise --track [file join $cases noise_track.txt] --read [file join $cases noise_read.txt] \
        --period 1e-3 --band 1 1250 --temp 27 --hold-cap 1e-12 --hold-node-cap 1e-12 \
        --frozen [file join $cases noise_read.txt] --coupling 1.25 {*}$groups] {line-node-cap}
} -result 1

test noise-node-cap-negative {a held node capacitance that is not positive fails} -body {
    refused [noise noise_track.txt noise_read.txt --hold-node-cap=-1e-12 --line-node-cap 2e-12] {not a positive number}
} -result 1

test noise-band-at-end {a band ending on the last frequency is read} -body {
    lindex [noise noise_track.txt noise_read.txt --band 1 1e4] 0
} -result 0

test noise-band-past-end {a band just past the last frequency fails} -body {
    refused [noise noise_track.txt noise_read.txt --band 1 1.001e4] {covers 1 to 10000 Hz, not 1 to 10010 Hz}
} -result 1

test noise-band-before-start {a band starting just under the first frequency fails} -body {
    refused [noise noise_track.txt noise_read.txt --band 0.999 1250] {not 0.999 to 1250 Hz}
} -result 1

# NOISE INPUT
test noise-missing {a missing noise file fails} -body {
    refused [noise noise_absent.txt] {No such file}
} -result 1

test noise-empty {an empty noise file fails} -body {
    refused [noise noise_empty.txt] {no Values section}
} -result 1

test noise-truncated {a noise file cut short fails} -body {
    refused [noise noise_truncated.txt] {values against 17 points of 9 variables}
} -result 1

test noise-nan {a NaN in a noise file fails} -body {
    refused [noise noise_nan.txt] {NaN}
} -result 1

test noise-text {a noise value that is not a number fails} -body {
    refused [noise noise_text.txt] {not a number}
} -result 1

test noise-order {frequencies out of order fail} -body {
    refused [noise noise_order.txt] {not positive and rising}
} -result 1

test noise-negative {a negative device density fails, as a fully-on switch left as a device gives} -body {
    refused [noise noise_negative.txt] {gives onoise_r.xcol.rsw a negative density}
} -result 1

test noise-unsummed {device densities that do not add up to the total fail} -body {
    refused [noise noise_unsummed.txt] {do not add up}
} -result 1

test noise-not-squared {a spectrum without sqrnoise fails} -body {
    refused [noise noise_not_squared.txt] {not a squared noise spectrum}
} -result 1

test noise-no-spectrum {a noise file without onoise_spectrum fails} -body {
    refused [noise noise_no_spectrum.txt] {no onoise_spectrum}
} -result 1

test noise-no-devices {a noise file without device densities fails} -body {
    refused [noise noise_no_devices.txt] {lists no device}
} -result 1

test noise-crowbar-missing {a missing crowbar-read run fails} -body {
    refused [noise noise_track.txt noise_read.txt --crowbar [file join $cases absent.txt] --crowbar-switch r.xcol.rmcb] {absent.txt: No such file}
} -result 1

test noise-crowbar-not-given {a run without the crowbar read fails} -body {
    refused [run python3 $post noise --track [file join $cases noise_track.txt] --read [file join $cases noise_read.txt] \
        --period 1e-3 --read-periods 3e-4 --band 1 1250 --temp 27 --hold-cap 1e-12 --hold-node-cap 1e-12 --line-node-cap 2e-12 \
        --frozen [file join $cases noise_read.txt] --coupling 1.25 {*}$groups] {--crowbar}
} -result 1

test noise-crowbar-garbled {a garbled crowbar-read run fails} -body {
    refused [noise noise_track.txt noise_read.txt --crowbar [file join $cases noise_truncated.txt] --crowbar-switch r.xcol.rmcb] \
        {noise_truncated.txt holds}
} -result 1

test noise-crowbar-negative {a crowbar switch left as a device, with its negative density, fails} -body {
    refused [noise noise_track.txt noise_read.txt --crowbar [file join $cases noise_negative.txt] --crowbar-switch r.xcol.rsw] \
        {negative density}
} -result 1

test noise-crowbar-no-switch {a crowbar-read run without the named switch fails} -body {
    refused [noise noise_track.txt noise_read.txt --crowbar [file join $cases noise_crowbar.txt] --crowbar-switch r.xcol.rmcs] \
        {no noise of device r.xcol.rmcs}
} -result 1

test noise-crowbar-switch-garbled {an empty name in the crowbar switch list fails} -body {
    refused [noise noise_track.txt noise_read.txt --crowbar [file join $cases noise_crowbar.txt] --crowbar-switch r.xcol.rmcb,] \
        {is not DEVICE,DEVICE}
} -result 1

test noise-crowbar-band-past-end {a crowbar run that stops just short of the band fails} -body {
    refused [noise noise_track.txt noise_read.txt --crowbar [file join $cases noise_crowbar_short.txt] --crowbar-switch r.xcol.rmcb] \
        {covers 1 to 1000 Hz, not 1 to 1250 Hz}
} -result 1

test noise-crowbar-period-negative {a crowbar period that is not positive fails} -body {
    refused [noise noise_track.txt noise_read.txt --read-periods 3e-4 0] {not a positive number}
} -result 1

test noise-crowbar-period-missing {a run without the crowbar period fails} -body {
    refused [noise noise_track.txt noise_read.txt --read-periods] {--read-periods}
} -result 1

test noise-read-garbled {a garbled read-phase file fails too} -body {
    refused [noise noise_track.txt noise_truncated.txt] {noise_truncated.txt holds}
} -result 1

test noise-unknown-device {a group naming a device that the run does not list fails} -body {
    refused [noise noise_track.txt noise_read.txt --group track:switch=r.xcol.rsw --group track:follower=m.xpix.m2] \
        {no noise of device m.xpix.m2}
} -result 1

test noise-device-twice {a device in two groups of one phase fails} -body {
    refused [noise noise_track.txt noise_read.txt --group track:switch=r.xcol.rsw --group track:follower=r.xcol.rsw] \
        {in another group}
} -result 1

test noise-no-switch {a run without a switch group fails} -body {
    refused [noise noise_track.txt noise_read.txt --group track:follower=m.xpix.m1] {needs a switch group}
} -result 1

test noise-crowbar-group {a group under the crowbar switch's name fails} -body {
    refused [noise noise_track.txt noise_read.txt --group track:switch=r.xcol.rsw --group read:crowbar=m.xcol.mbuf] {reserved name}
} -result 1

test noise-garbled-group {a group that cannot be read fails} -body {
    refused [noise noise_track.txt noise_read.txt --group track:switch=] {not PHASE:NAME=DEVICE}
} -result 1

# WEIGHTED MODE
test weighted-white {the sizing code's mode gives the plain and the weighted total, against the closed form} -body {
    lassign [run python3 $post weighted --data [file join $cases noise_read.txt] --period 3e-4 --band 1 1250] code output
    set values [figures $output]
    list $code [near [dict get $values plain_uv] [expr {sqrt(1e-12 * 1249) * 1e6}] 1e-3] \
        [near [dict get $values weighted_uv] [expr {sqrt([weighted_white 1e-12 1 1250 3e-4]) * 1e6}] 1e-3]
} -result {0 1 1}

test weighted-missing {the sizing code's mode fails on a missing run} -body {
    refused [run python3 $post weighted --data [file join $cases absent.txt] --period 3e-4 --band 1 1250] {No such file}
} -result 1

test weighted-band-reversed {the sizing code's mode fails on a band given stop first} -body {
    refused [run python3 $post weighted --data [file join $cases noise_read.txt] --period 3e-4 --band 1250 1] {start and stop}
} -result 1

# BENCH SCRIPT
proc bench {netlist {header nokit_header.spice} {path ""}} {
    global env scratch cases
    set saved [array get env]
    array set env [list SIGNOFF_HEADER [file join $cases $header] SIGNOFF_NETLIST [file join $cases $netlist] \
        SIGNOFF_DIR $scratch SIGNOFF_TEMP 27 SIGNOFF_CORNER tt]
    if {$path ne ""} {
        set env(PATH) $path
    }
    try {
        return [run [info nameofexecutable] [file join $::root benches column.tcl]]
    } finally {
        restore $saved
    }
}

# Unsetting the whole env array would cut it off from the process environment.
proc restore {saved} {
    global env
    foreach name [array names env] {
        if {![dict exists $saved $name]} {
            unset env($name)
        }
    }
    array set env $saved
}

proc first_line {file} {
    set handle [open [file join $::scratch $file]]
    set line [gets $handle]
    close $handle
    return $line
}

test bench-no-environment {the bench fails outside signoff} -body {
    set saved [array get env]
    array unset env SIGNOFF_*
    try {
        refused [run [info nameofexecutable] [file join $root benches column.tcl]] {SIGNOFF_HEADER is not set}
    } finally {
        restore $saved
    }
} -result 1

test bench-no-column {a netlist without the column fails} -body {
    refused [bench column_absent.spice] {no complete .subckt column}
} -result 1

test bench-no-pixel {a netlist without the pixel fails} -body {
    refused [bench pixel_absent.spice] {no complete .subckt pixel}
} -result 1

test bench-no-hold-node {a column without HR fails} -body {
    refused [bench column_no_hr.spice] {the column netlist has no net HR}
} -result 1

test bench-extra-port {a column port that the bench does not drive fails} -body {
    refused [bench column_extra_port.spice] {the column has a port TEST}
} -result 1

test bench-no-hold-port {a column without the HOLD port fails} -body {
    refused [bench column_no_hold.spice] {the column has no port HOLD}
} -result 1

test bench-no-switch {a column with no device gated by SHR fails} -body {
    refused [bench column_no_shr_switch.spice] {no nfet with its gate on SHR, which the track phase needs as a switch}
} -result 1

test bench-no-cb-port {a column without the CB port fails} -body {
    refused [bench column_no_cb.spice] {the column has no port CB}
} -result 1

test bench-no-crowbar-switch {a column with no device gated by CB fails} -body {
    refused [bench column_no_crowbar_switch.spice] {no nfet with its gate on CB, which the crowbar phase needs as a switch}
} -result 1

test bench-no-select-nfet {a column whose selects have no nfet fails} -body {
    refused [bench column_no_select_n.spice] {the column has no nfet with its gate on CSEL and its channel from FR to OUTR and from FS to OUTS, which the read phase needs as a switch}
} -result 1

test bench-one-select-nfet {a column with the reset channel's select nfet alone fails and names the other channel} -body {
    refused [bench column_one_select_n.spice] {the column has no nfet with its gate on CSEL and its channel from FS to OUTS, which the read phase}
} -result 1

test bench-select-nfet-crossed {select nfets from each follower output to the other channel's bus fail} -body {
    refused [bench column_select_n_crossed.spice] {the column has no nfet with its gate on CSEL and its channel from FR to OUTR and from FS to OUTS}
} -result 1

test bench-select-nfet-cselb {select nfets gated by the inverter output fail} -body {
    refused [bench column_select_n_cselb.spice] {the column has no nfet with its gate on CSEL and its channel from FR to OUTR}
} -result 1

test bench-no-select-pfet {a column whose selects have no pfet fails} -body {
    refused [bench column_no_select_p.spice] {the column has no pfet with its channel from FR to OUTR and from FS to OUTS, which the read phase needs as a switch}
} -result 1

# The select nfets are gated by CSEL too, so the inverter's nfet must not
# be found in them.
test bench-no-inverter-nfet {a column without MINVN fails even with the select nfets on CSEL} -body {
    refused [bench column_no_minvn.spice] {the column has no nfet with its gate on CSEL and no channel end on OUTR/OUTS, which the read phase needs as a switch}
} -result 1

test bench-select-both-orders {select nfets written with drain and source either way reach ngspice} -body {
    list [refused [bench chain_extracted.spice] {ngspice stopped on reset.sp}] \
        [refused [bench chain_schematic.spice] {ngspice stopped on reset.sp}]
} -result {1 1}

test bench-probed-copies {an extracted-style netlist gets HR, HS and FD as ports of the copies} -body {
    file delete -force [file join $scratch column_probed.spice] [file join $scratch pixel_probed.spice]
    bench chain_extracted.spice
    list [first_line column_probed.spice] [first_line pixel_probed.spice]
} -result {{.subckt column_probed col nbias pbias shr shs csel hold cb vdd vss outr outs hr hs fr fs} {.subckt pixel_probed vddpix vss col sel rst tx fd}}

test bench-nokit {models of a kit that is not here stop the bench} -body {
    refused [bench chain_schematic.spice] {ngspice stopped on reset.sp \(Error: Could not find library file nokit}
} -result 1

test bench-no-ngspice {a missing ngspice fails the bench} -body {
    file mkdir [file join $scratch empty]
    refused [bench chain_schematic.spice nokit_header.spice [file join $scratch empty]] {ngspice failed on reset.sp}
} -result 1

file delete -force $scratch
cleanupTests
