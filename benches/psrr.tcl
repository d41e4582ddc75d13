package require Tcl 8.6

set root [pwd]
set bench_name psrr
source [file join $root benches common.tcl]

# BENCH CONSTANTS
set ripple_mv 50.0                      ;# default, or the first argument
set ripple_hz 10e3
set frames 3                            ;# 12 reads over 125 us, more than a period
set columns 4
set line_cap 2e-12
set bus_cap 2e-12
set read_before_us 0.05                 ;# each read is taken this long before its CSEL falls
set frame_lead_us 2.0                   ;# from a frame's flush to its first SEL edge
set max_step_ns 5
set spice_options "reltol=1e-4"
set supplies {vdd vddpix}

if {[llength $argv] > 0} {
    set ripple_mv [lindex $argv 0]
    if {![string is double -strict $ripple_mv] || $ripple_mv <= 0} {
        fail "the ripple amplitude must be a positive number of mV, not \"$ripple_mv\""
    }
}
set ripple_v [expr {$ripple_mv * 1e-3}]

set sizes [source [file join $root build sizing sizes.tcl]]
set reference_current [dict get $sizes load reference]
set bus_reference_current [dict get $sizes bus_reference_current]

require_environment {HEADER NETLIST DIR CORNER}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
lassign [window flush] flush_start flush_end

# NETLIST COPY
# The column lines come out as ports for their 2 pF.
set probes {}
for {set column 0} {$column < $columns} {incr column} {
    lappend probes col$column
}
if {[catch {top_copy [read_text $env(SIGNOFF_NETLIST)] $probes} result]} {
    fail $result
}
lassign $result ports text
set copy [vector_safe $text]
write_text [file join $work meadow_top_probed.spice] $copy

# SEQUENCE
lassign [frame_sequence $frames $frame_lead_us] sequence frame_starts stop_us
set waves [sequence_waves $sequence [concat 0.0 $frame_starts] 0.0]

# DECK
# Each supply reaches the top cell through a ripple source in series, so
# both runs share one circuit and one DC solution. The row drives, HOLD and
# the bias references stay clean.
proc circuit {ripples} {
    global env work corner waves reference_current bus_reference_current bus_cap line_cap columns spice_options
    set lines [list "* dark rows with supply ripple on the top cell, $corner" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"[file join $work meadow_top_probed.spice]\"" \
        ".option $spice_options" \
        "vdd vdd_clean 0 {vdd}" \
        "vpix vddpix_clean 0 [pwl [dict get $waves vddpix]]" \
        "vhold hold 0 [pwl [dict get $waves hold]]" \
        "iibias vdd ibias $reference_current" \
        "iibus ibus 0 $bus_reference_current"]
    foreach supply {vdd vddpix} {
        lappend lines "vripple_$supply $supply ${supply}_clean [dict get $ripples $supply]"
    }
    foreach name {shr shs cb} {
        lappend lines "v$name $name 0 [pwl [dict get $waves $name]]"
    }
    for {set index 0} {$index < 4} {incr index} {
        foreach name {sel rst tx csel} {
            lappend lines "v$name$index $name$index 0 [pwl [dict get $waves $name$index]]"
        }
    }
    foreach port {outr_b outs_b outr_t outs_t} {
        lappend lines "c$port $port 0 $bus_cap"
    }
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines "cline$column col$column 0 $line_cap"
    }
    return $lines
}

set nodes [dict create vdd vdd vddpix vddpix vss 0 ibias ibias ibus ibus shr shr shs shs hold hold cb cb]
for {set index 0} {$index < 4} {incr index} {
    foreach name {sel rst tx csel} {
        dict set nodes $name\[$index\] $name$index
    }
}
foreach port [concat {outr_b outs_b outr_t outs_t} $probes] {
    dict set nodes $port $port
}
set words [lmap port [concat $ports $probes] {dict get $nodes $port}]
set instance "xtop [join $words] meadow_top_probed"
set devices [device_terminals xtop $copy meadow_top_probed $words]
set voltages [device_map [file join $work psrr.devices] $devices]

# The sine starts at zero with the transient, so the quiet circuit's DC
# solution is the start of every run. The quiet run reads the same rows
# without ripple, and its outputs are taken off before the fit, because the
# dark outputs still move by a few tenths of a mV from frame to frame after
# the warm-up row.
set quiet [dict create vdd 0 vddpix 0]
set conditions [operating_conditions psrr_op [concat [circuit $quiet] [list $instance]]]
set sine "sin(0 [format %.6g $ripple_v] [format %.6g $ripple_hz])"
foreach run [concat quiet $supplies] {
    set ripples [expr {$run eq "quiet" ? $quiet : [dict replace $quiet $run $sine]}]
    set lines [concat [circuit $ripples] [list $instance] $conditions]
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 2n [format %.7e [at $stop_us]] 0 ${max_step_ns}n uic" \
        "wrdata [file join $work psrr_$run.txt] v(outr_b) v(outs_b) v(outr_t) v(outs_t)"
    if {$run ne "quiet"} {
        lappend lines "wrdata [file join $work psrr_${run}_voltages.txt] [join $voltages]"
    }
    lappend lines quit .endc .end
    write_text [file join $work psrr_$run.sp] [join $lines \n]
}

# RUNS
# The three transients run side by side.
set tables [simulate_together [lmap run [concat quiet $supplies] {string cat psrr_$run.sp}]]

# READS
# One line for each read: column, array row, first and crowbar moments.
set reads {}
foreach row [lrange $sequence 1 end] {
    for {set column 0} {$column < $columns} {incr column} {
        lappend reads [list $column [dict get $row row] {*}[read_moments $row $column $read_before_us]]
    }
}
write_text [file join $work reads.txt] [join $reads \n]

# FIGURES
set arguments [list --reads [file join $work reads.txt] --amplitude $ripple_v --frequency $ripple_hz]
foreach run [concat quiet $supplies] table $tables {
    lappend arguments --$run $table
}
set pairs [post_pairs psrr_post.py $arguments]

# The higher device voltage of the two runs
set worst ""
foreach supply $supplies {
    set value [dict get [device_voltage psrr_$supply psrr.devices] device_voltage_v]
    if {$worst eq "" || $value > [lindex $worst 0]} {
        set worst [list $value $supply]
    }
}
lassign $worst value supply
puts "ripple [format %.6g $ripple_mv] mV at [format %.6g [expr {$ripple_hz * 1e-3}]] kHz"
puts "[voltage_report psrr_$supply] (ripple on [string toupper $supply])"
foreach {name value} [concat $pairs [list device_voltage_v $value]] {
    puts "$name = $value"
}
