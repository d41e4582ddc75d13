package require Tcl 8.6

set root [pwd]
set bench_name settle
source [file join $root benches common.tcl]

# BENCH CONSTANTS
# Full scale is the pixel bench's 2.95 nA over 4.0 us, about 73600 e-. A row
# integrates from the end of the flush to its own TX edge, so its current is
# that charge over its own integration time.
set full_scale_charge [expr {2.95e-9 * 4.0e-6}]
set columns 4
set line_cap 2e-12
set bus_cap 2e-12
set stretch_us 18.0                     ;# a long sample lasts 2 + 18 us
set held_us 2.0                         ;# the error is read this long into the sample
set fit_us {10.0 20.0}                  ;# the straight line is fitted over this part
set max_step_ns 5
set spice_options "reltol=1e-4"

# With an argument the run keeps ngspice's default gmin, as a case of the
# bench: the fitted line must still take out the leakage drift.
set default_gmin [expr {[lindex $argv 0] eq "default_gmin"}]

set sizes [source [file join $root build sizing sizes.tcl]]
set reference_current [dict get $sizes load reference]
set bus_reference_current [dict get $sizes bus_reference_current]

require_environment {HEADER NETLIST DIR CORNER}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set row_us [dict get $timing row_us]
set vtxh [dict get $timing vtxh]
lassign [window flush] flush_start flush_end

# NETLIST COPY
# The hold nodes, the column lines and the photodiodes come out as ports.
# Each column's load fingers (gate on nbias, one side on its line) and its
# standing current sources (gate on IBUS, one side on its follower output)
# get their own supply node in the copy, so that an ammeter in the deck
# reads the current that the column draws.
set netlist [read_text $env(SIGNOFF_NETLIST)]
set probes {}
for {set column 0} {$column < $columns} {incr column} {
    lappend probes col$column xcol${column}_hr xcol${column}_hs
    for {set row 0} {$row < 4} {incr row} {
        lappend probes xarray_xr${row}c${column}_pd
    }
}
if {[catch {top_copy $netlist $probes} result]} {
    fail $result
}
lassign $result ports text

proc metered_copy {text columns} {
    set lines {}
    set found {}
    set first 1
    foreach line [split $text \n] {
        set words [device_words $line]
        if {$first} {
            set first 0
            set extra {}
            for {set column 0} {$column < $columns} {incr column} {
                lappend extra load$column stand$column
            }
            lappend lines "$line [join $extra]"
            continue
        }
        if {[llength $words] >= 6 && [string match sky130_fd_pr__?fet_g5v0d10v5 [lindex $words 5]]} {
            lassign $words name drain gate source
            for {set column 0} {$column < $columns} {incr column} {
                set outputs [list xcol${column}_fr xcol${column}_fs]
                if {$gate eq "nbias" && "col$column" in [list $drain $source]} {
                    set line [join [lreplace $words [expr {$drain eq "col$column" ? 1 : 3}] \
                        [expr {$drain eq "col$column" ? 1 : 3}] load$column]]
                    dict lappend found load$column $name
                } elseif {$gate eq "ibus" && ($drain in $outputs || $source in $outputs)} {
                    set line [join [lreplace $words [expr {$drain eq "vdd" ? 1 : 3}] \
                        [expr {$drain eq "vdd" ? 1 : 3}] stand$column]]
                    dict lappend found stand$column $name
                }
            }
        }
        lappend lines $line
    }
    for {set column 0} {$column < $columns} {incr column} {
        if {![dict exists $found load$column]} {
            error "column $column has no load finger with its gate on NBIAS and a side on its line"
        }
        if {[llength [dict get $found stand$column]] != 2} {
            error "column $column has [llength [dict get $found stand$column]] standing sources on IBUS, not 2"
        }
    }
    return [list [join $lines \n] $found]
}

if {[catch {metered_copy [string tolower $text] $columns} result]} {
    fail $result
}
lassign $result metered found

set metered [vector_safe $metered]
write_text [file join $work meadow_top_probed.spice] $metered
set order [concat $ports $probes]
for {set column 0} {$column < $columns} {incr column} {
    lappend order load$column stand$column
}

# ROWS
# Row 0 reads full scale. Row 1 is dark with a long reset sample, taken
# after the full-scale row, and row 2 reads full scale with a long signal
# sample, after the dark row, so the line takes its largest downward step.
# A stretched sample pushes everything after it in its row along.
set rows {
    {row 0 bright 1 stretch ""}
    {row 1 bright 0 stretch shr}
    {row 2 bright 1 stretch shs}
}
set start 0.0
set sequence {}
foreach item $rows {
    lappend sequence [dict create start $start row [dict get $item row] stretch [dict get $item stretch]]
    set start [expr {$start + $row_us + ([dict get $item stretch] eq "" ? 0 : $stretch_us)}]
}
set stop_us [expr {$start + [hold_release]}]
set waves [sequence_waves $sequence {0.0} $stretch_us]

proc row_window {index name} {
    global sequence stretch_us
    return [sequence_window [lindex $sequence $index] $name $stretch_us]
}

set lines [list "* settling of the four columns, $corner" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"[file join $work meadow_top_probed.spice]\"" \
    ".option $spice_options"]
if {$default_gmin} {
    lappend lines ".option gmin=1e-12"
}
lassign [top_drives $waves [dict create load $reference_current bus $bus_reference_current] $bus_cap 0] drives nodes
lappend lines {*}$drives
set vectors {}
set currents {}
for {set column 0} {$column < $columns} {incr column} {
    foreach name [list col$column xcol${column}_hr xcol${column}_hs] {
        dict set nodes $name $name
    }
    dict set nodes load$column load$column
    dict set nodes stand$column stand$column
    lappend lines "cline$column col$column 0 $line_cap" \
        "vload$column col$column load$column 0" \
        "vstand$column vdd stand$column 0"
    lappend vectors v(xcol${column}_hr) v(xcol${column}_hs)
    lappend currents "i(vload$column)" "i(vstand$column)"
    for {set row 0} {$row < 4} {incr row} {
        set pd xarray_xr${row}c${column}_pd
        dict set nodes $pd $pd
        if {$row < [llength $rows] && [dict get [lindex $rows $row] bright]} {
            lassign [row_window $row tx] tx_start
            set current [expr {$full_scale_charge / (($tx_start - $flush_end) * 1e-6)}]
            lappend lines "iph_$pd $pd 0 [pwl [raised $flush_end $tx_start $current]]"
        }
    }
}
set words [lmap port $order {dict get $nodes $port}]
lappend lines "xtop [join $words] meadow_top_probed"
lappend lines {*}[operating_conditions settle_op $lines]
set devices [device_terminals xtop $metered meadow_top_probed $words]
set voltages [device_map [file join $work settle.devices] $devices]
lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "tran 2n [format %.7e [at $stop_us]] 0 ${max_step_ns}n uic" \
    "wrdata [file join $work settle.txt] [join [concat $vectors $currents]]" \
    "wrdata [file join $work settle_voltages.txt] [join $voltages]" \
    quit .endc .end
write_text [file join $work settle.sp] [join $lines \n]
set data [simulate settle.sp]

# FIGURES
lassign [row_window 1 shr] reset_start
lassign [row_window 2 shs] signal_start
lassign $fit_us fit_from fit_to
set arguments [list --data $data --columns $columns --held $held_us --fit $fit_from $fit_to \
    --reset [at $reset_start] --signal [at $signal_start]]
set pairs [post_pairs settle_post.py $arguments]
set voltage [device_voltage settle settle.devices]
puts [voltage_report settle]
foreach {name value} [concat $pairs [dict get $voltage]] {
    puts "$name = $value"
}
