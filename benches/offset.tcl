package require Tcl 8.6

set root [pwd]
set bench_name offset
source [file join $root benches common.tcl]

# BENCH CONSTANTS
set columns 4
set line_cap 2e-12
set bus_cap 2e-12
set frame_lead_us 2.0                   ;# from the flush to the first SEL edge
set read_before_us 0.05                 ;# each read is taken this long before its CSEL falls
set max_step_ns 50
set spice_options "reltol=1e-4"

set sizes [source [file join $root build sizing sizes.tcl]]
set references [dict create load [dict get $sizes load reference] bus [dict get $sizes bus_reference_current]]

require_environment {HEADER NETLIST DIR CORNER}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
lassign [window flush] flush_start flush_end

# NETLIST COPY
# The photodiodes are split as in the readout bench, without which the DC
# solution of the dark top cell needs source stepping.
set probes {}
for {set column 0} {$column < $columns} {incr column} {
    lappend probes col$column
}
if {[catch {top_copy [read_text $env(SIGNOFF_NETLIST)] $probes} result]} {
    fail $result
}
lassign $result ports text
lassign [photodiode_split $text $spice_options] copy
write_text [file join $work meadow_top_probed.spice] $copy

# SEQUENCE
# The warm-up row, then one dark frame of four rows
lassign [frame_sequence 1 $frame_lead_us] sequence frame_starts stop_us
set waves [sequence_waves $sequence [concat 0.0 $frame_starts] 0.0]

# DECK
set lines [list "* dark frame on the top cell, $corner" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"[file join $work meadow_top_probed.spice]\"" \
    ".option $spice_options"]
lassign [top_drives $waves $references $bus_cap] drives nodes
lappend lines {*}$drives
foreach net $probes {
    lappend lines "c$net $net 0 $line_cap"
    dict set nodes $net $net
}
set words [lmap port [concat $ports $probes] {dict get $nodes $port}]
lappend lines "xtop [join $words] meadow_top_probed"
set devices [device_terminals xtop $copy meadow_top_probed $words]
set voltages [device_map [file join $work offset.devices] $devices]
lappend lines {*}[operating_conditions offset_op $lines]
lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "tran 2n [format %.7e [at $stop_us]] 0 ${max_step_ns}n uic" \
    "wrdata [file join $work offset.txt] v(outr_b) v(outs_b) v(outr_t) v(outs_t)" \
    "wrdata [file join $work offset_voltages.txt] [join $voltages]" \
    quit .endc .end
write_text [file join $work offset.sp] [join $lines \n]
set data [simulate offset.sp]

# READS
# One line for each read: column, array row, first and crowbar moments
set reads {}
foreach row [lrange $sequence 1 end] {
    for {set column 0} {$column < $columns} {incr column} {
        lappend reads [list $column [dict get $row row] {*}[read_moments $row $column $read_before_us]]
    }
}
write_text [file join $work reads.txt] [join $reads \n]

set pairs [post_pairs offset_post.py [list --data $data --reads [file join $work reads.txt]]]
set voltage [device_voltage offset offset.devices]
puts [voltage_report offset]
lappend pairs {*}[dict get $voltage]
foreach {name value} $pairs {
    puts "$name = $value"
}
