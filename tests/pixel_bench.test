package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases pixel_bench]
set post [file join $root benches pixel_post.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pixel_bench_[pid]]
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

proc caps {file args} {
    run python3 $::post caps --data [file join $::cases $file] --charge 1e-15 --before 1 --after 2 {*}$args
}

set sweep_arguments {--currents 0,1000,2000 --integration 1.602176634e-19 --flush-end 1
    --tx-high 3 4 --samples 2 5 --step 1 2 --fit 0 2 --low-fit 0 1 --pd-cap-ff 10 --temp 27}

proc sweep {file args} {
    run python3 $::post sweep --data [file join $::cases $file] {*}$::sweep_arguments {*}$args
}

# A failure leaves a message and prints no figure.
proc refused {result pattern} {
    lassign $result code output text
    expr {$code != 0 && [string trim $output] eq "" && [regexp -- $pattern $text]}
}

# CAPACITANCE ARITHMETIC
test caps-arithmetic {C = Q / dV against the reference instance's drift} -body {
    lassign [caps caps_basic.txt] code output
    set values [figures $output]
    list $code [near [dict get $values fd_cap_ff] 5.0] [near [dict get $values pd_cap_ff] 10.0]
} -result {0 1 1}

test caps-last-sample {a sample at the last time point is read} -body {
    lindex [caps caps_basic.txt --after 3] 0
} -result 0

test caps-past-end {a sample just past the last time point fails} -body {
    refused [caps caps_basic.txt --after 3.001] {covers 0 to 3 s}
} -result 1

test caps-rising {a node that rises when charge is taken fails} -body {
    refused [caps caps_rising.txt] {FD did not fall}
} -result 1

# UNREADABLE INPUT
test input-missing {a missing file fails} -body {
    refused [caps caps_absent.txt] {No such file}
} -result 1

test input-empty {an empty file fails} -body {
    refused [caps caps_empty.txt] {is empty}
} -result 1

test input-header-only {a header with no data fails} -body {
    refused [caps caps_header_only.txt] {fewer than two time points}
} -result 1

test input-truncated {a last line cut short fails} -body {
    refused [caps caps_truncated.txt] {line 5 has 4 fields}
} -result 1

test input-text {a field that is not a number fails} -body {
    refused [caps caps_text.txt] {line 4 holds a field that is not a number}
} -result 1

test input-nan {a NaN fails} -body {
    refused [caps caps_nan.txt] {NaN}
} -result 1

test input-no-column {a missing column fails} -body {
    refused [caps caps_no_pdcap.txt] {no column pd_pdcap}
} -result 1

test input-sweep-no-column {a missing column of the FD step instance fails} -body {
    refused [sweep sweep_no_col_step.txt] {no column col_step}
} -result 1

test input-sweep-truncated {a sweep table cut short fails} -body {
    refused [sweep sweep_truncated.txt] {line 9 has 5 fields}
} -result 1

test input-sweep-no-dark {a sweep that does not start dark fails} -body {
    refused [sweep sweep_least_last.txt --currents 10,1000,2000] {start with 0}
} -result 1

test input-sweep-fit-order {a fit range given backwards fails} -body {
    refused [sweep sweep_least_last.txt --fit 2 0] {two points of the sweep in order}
} -result 1

test input-sweep-fit-last {a fit range ending on the last point is read} -body {
    lindex [sweep sweep_least_last.txt --fit 1 2] 0
} -result 0

test input-sweep-fit-past-end {a fit range one point past the sweep fails} -body {
    refused [sweep sweep_least_last.txt --fit 1 3] {two points of the sweep in order}
} -result 1

# SWEEP ARITHMETIC
test sweep-figures {every sweep figure from the hand case} -body {
    lassign [sweep sweep_least_last.txt] code output
    set values [figures $output]
    set expected {
        barrier_margin_v 1.59 flush_spread_mv 0.4 cg_fd_uv_per_e 25.0 cg_fd_low_uv_per_e 20.0
        cg_col_uv_per_e 20.0 fd_step_mv 0.3 fd_step_seen_mv 10.0 pd_noise_e 40.1791 pd_noise_col_uv 803.582
    }
    set wrong {}
    dict for {name value} $expected {
        if {![dict exists $values $name] || ![near [dict get $values $name] $value 1e-4]} {
            lappend wrong $name
        }
    }
    list $code [dict size $values] $wrong
} -result {0 9 {}}

test sweep-margin-least-last {the least barrier margin is taken when it is the last point} -body {
    near [dict get [figures [lindex [sweep sweep_least_last.txt] 1]] barrier_margin_v] 1.59
} -result 1

test sweep-margin-least-middle {the least margin is taken when it is a middle point, inside the TX window} -body {
    near [dict get [figures [lindex [sweep sweep_least_middle.txt] 1]] barrier_margin_v] 1.575
} -result 1

test sweep-flush-rising {flush spread with the least level before the greatest} -body {
    near [dict get [figures [lindex [sweep sweep_least_last.txt] 1]] flush_spread_mv] 0.4 1e-4
} -result 1

test sweep-flush-falling {flush spread with the greatest level before the least} -body {
    near [dict get [figures [lindex [sweep sweep_least_middle.txt] 1]] flush_spread_mv] 0.4 1e-4
} -result 1

test sweep-noise-hot {photodiode noise follows the corner temperature in kelvin} -body {
    set values [figures [lindex [sweep sweep_least_last.txt --temp 85] 1]]
    near [dict get $values pd_noise_e] [expr {40.1791 * sqrt(358.15 / 300.15)}] 1e-4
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
        return [run [info nameofexecutable] [file join $::root benches pixel.tcl]]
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

test bench-no-pd {a netlist without PD fails} -body {
    refused [bench pixel_no_pd.spice] {no net PD}
} -result 1

test bench-no-fd {a netlist without FD fails} -body {
    refused [bench pixel_no_fd.spice] {no net FD}
} -result 1

test bench-no-pixel {a netlist without the pixel subcircuit fails} -body {
    refused [bench pixel_absent.spice] {no complete .subckt pixel}
} -result 1

test bench-no-environment {the bench fails outside signoff} -body {
    set saved [array get env]
    array unset env SIGNOFF_*
    try {
        refused [run [info nameofexecutable] [file join $root benches pixel.tcl]] {SIGNOFF_HEADER is not set}
    } finally {
        restore $saved
    }
} -result 1

test bench-probed-copy {an extracted netlist gets PD and FD as ports of its copy} -body {
    file delete -force [file join $scratch pixel_probed.spice]
    bench pixel_extracted.spice
    set handle [open [file join $scratch pixel_probed.spice]]
    set first [gets $handle]
    close $handle
    set first
} -result {.subckt pixel_probed vddpix vss col sel rst tx pd fd}

test bench-nokit {models of a kit that is not here stop the bench} -body {
    refused [bench pixel_extracted.spice] {ngspice stopped on caps.sp \(Error: Could not find library file nokit}
} -result 1

test bench-no-ngspice {a missing ngspice fails the bench} -body {
    file mkdir [file join $scratch empty]
    refused [bench pixel_extracted.spice nokit_header.spice [file join $scratch empty]] {ngspice failed on caps.sp}
} -result 1

file delete -force $scratch
cleanupTests
