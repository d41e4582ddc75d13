package require Tcl 8.6

set root [pwd]
set bench_name readout
source [file join $root benches common.tcl]
source [file join $root sizing sizing.tcl]

# BENCH CONSTANTS
# Full scale is the pixel bench's 2.95 nA over 4.0 us, about 73600 e-. Row r
# integrates from the end of its frame's flush to its own TX edge, r row
# times later than row 0's, so its current is its share of that charge
# over its own integration time.
set full_scale_current 2.95e-9
set full_scale_us 4.0
set electron 1.602176634e-19
set full_scale_charge [expr {$full_scale_current * $full_scale_us * 1e-6}]
set columns 4
set line_cap 2e-12
set bus_cap 2e-12
set read_before_us 0.05                 ;# each read is taken this long before its CSEL falls
set frame_lead_us 2.0                   ;# from a frame's flush to its first SEL edge
set max_step_ns 5
set settled_us 0.1                      ;# after the flush, for the flushed photodiode level
set spice_options "reltol=1e-4"

# FRAMES
# Fractions of full scale for rows 0 to 3 of each column. Frame 0 is dark.
# Row r integrates r row times longer than row 0, so its dark signal is
# larger (about 15 mV of FD a row at ss 85 C), and a lit read is taken
# against the same pixel's read in frame 0. Frames 1 and 2 give the sweep.
# Frame 3 holds the cases: lag in row 0 of columns 0 and 2, columns 1 and 3
# dark side by side in row 0, full scale in row 1 of columns 0 and 2 against
# their first rows of frame 2, a dark row after a full-scale row in column 1
# against a dark row after a dark row in column 3 in row 2, and 3, 10 and
# 100 times full scale in row 3, the last row of the run, with the light
# left on to the end of the frame. The dark column of rows 1 and 3 shows
# what its three bright neighbours do to it.
set dark {0.0 0.0 0.0 0.0}
set low {0.0 0.15 0.3 0.45}
set high_first {1.0 0.6 0.8 1.2}
set high_second {0.6 1.0 0.8 1.2}
set frames [list \
    [list $dark $dark $dark $dark] \
    [list $low $low $low $low] \
    [list $high_first $high_second $high_first $high_second] \
    {{0.0 1.0 0.0 3} {0.0 1.0 0.0 0.0} {0.0 1.0 0.0 10} {0.0 0.0 0.0 100}}]
set dark_frame 0
set sweep_frames {1 2}
set overexposed {{3 3 0} {3 3 2} {3 3 3}}      ;# {frame row column}

set sizes [source [file join $root build sizing sizes.tcl]]
set reference_current [dict get $sizes load reference]
set bus_reference_current [dict get $sizes bus_reference_current]

require_environment {HEADER NETLIST DIR CORNER TEMP}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set row_us [dict get $timing row_us]
lassign [window flush] flush_start flush_end

# COLUMN AND PIXEL BENCHES
# The column chain noise (with the drawn NBIAS filter, the bus loads and
# the frozen buffer noise) and the photodiode's reset noise in electrons
# come from the column and pixel benches, run here on the same netlists.
proc part {name} {
    global env root work
    set folder [file join $work $name]
    file mkdir $folder
    set saved $env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $root benches $name.tcl] 2>@1} output]
    set env(SIGNOFF_DIR) $saved
    if {$status} {
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
        fail "the $name bench failed: [lindex [concat {{no message}} $lines] end]"
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set found $key $value
        }
    }
    return $found
}
set column [part column]
set pixel [part pixel]
foreach {bench key} {column read_noise_uv column dout_dfd column out_span_v pixel pd_noise_e pixel fd_cap_ff pixel pd_cap_ff} {
    if {![dict exists [set $bench] $key]} {
        fail "the $bench bench printed no $key"
    }
}

# NETLIST COPY
# Every photodiode comes out as a port, found by its schematic name.
set netlist [read_text $env(SIGNOFF_NETLIST)]
set probes {xarray_xr0c0_fd}
for {set column_index 0} {$column_index < $columns} {incr column_index} {
    lappend probes col$column_index
    for {set row 0} {$row < 4} {incr row} {
        lappend probes xarray_xr${row}c${column_index}_pd
    }
}
if {[catch {top_copy $netlist $probes} result]} {
    fail $result
}
lassign $result ports text

# PHOTODIODE SPLIT
lassign [photodiode_split $text $spice_options] copy split_error
write_text [file join $work meadow_top_probed.spice] $copy

# SEQUENCE
lassign [frame_sequence [llength $frames] $frame_lead_us] sequence frame_starts stop_us
set frame_length [expr {4 * $row_us + $frame_lead_us}]
set waves [sequence_waves $sequence [concat 0.0 $frame_starts] 0.0]

proc sequence_row {frame row} {
    global sequence
    return [lindex $sequence [expr {1 + 4 * $frame + $row}]]
}

proc row_window {frame row name} {
    return [sequence_window [sequence_row $frame $row] $name 0.0]
}

# SEQUENCE CHECKS
# On the waves that the bench drives, before the run
if {[catch {sequence_checks $waves $sequence} checks]} {
    fail "sequence check: $checks"
}
set sequence_figures {}
dict for {name value} $checks {
    lappend sequence_figures ${name}_us [format %.6g [expr {$value * 1e6}]]
}

# Light of one pixel through the run: in each frame from the end of its
# flush to the pixel's TX edge, or to the next frame's flush when it is
# overexposed, at its share of full scale over that integration time.
proc light {column row} {
    global frames frame_starts full_scale_charge overexposed frame_length flush_start
    set points {}
    for {set frame 0} {$frame < [llength $frames]} {incr frame} {
        set fraction [lindex $frames $frame $column $row]
        if {$fraction == 0} continue
        set frame_start [lindex $frame_starts $frame]
        lassign [exposure [sequence_row $frame $row] $frame_start] from tx_start
        set current [expr {$fraction * $full_scale_charge / (($tx_start - $from) * 1e-6)}]
        set to [expr {[list $frame $row $column] in $overexposed ? $frame_start + $frame_length + $flush_start : $tx_start}]
        lappend points {*}[raised $from $to $current]
    }
    return $points
}

# DECK
set lines [list "* full row sequence on the top cell, $corner" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"[file join $work meadow_top_probed.spice]\"" \
    ".option $spice_options"]
lassign [top_drives $waves [dict create load $reference_current bus $bus_reference_current] $bus_cap] drives nodes
lappend lines {*}$drives
for {set column_index 0} {$column_index < $columns} {incr column_index} {
    dict set nodes col$column_index col$column_index
    lappend lines "cline$column_index col$column_index 0 $line_cap"
    for {set row 0} {$row < 4} {incr row} {
        set pd xarray_xr${row}c${column_index}_pd
        dict set nodes $pd $pd
        set points [light $column_index $row]
        if {$points ne ""} {
            lappend lines "iph_$pd $pd 0 [pwl [concat 0 0 $points]]"
        }
    }
}
dict set nodes xarray_xr0c0_fd fd_probe
set order [concat $ports $probes]
set words [lmap port $order {dict get $nodes $port}]
lappend lines "xtop [join $words] meadow_top_probed"
set devices [device_terminals xtop $copy meadow_top_probed $words]
set voltages [device_map [file join $work readout.devices] $devices]
lappend lines {*}[operating_conditions readout_op $lines]
lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "tran 2n [format %.7e [at $stop_us]] 0 ${max_step_ns}n uic" \
    "wrdata [file join $work readout.txt] v(outr_b) v(outs_b) v(outr_t) v(outs_t)" \
    "meas tran pd_flushed find v(xarray_xr0c0_pd) at=[format %.7e [at [expr {[lindex $frame_starts 1] + $flush_end + $settled_us}]]]" \
    "meas tran fd_reset find v(fd_probe) at=[format %.7e [at [lindex [row_window 1 0 shr] 1]]]" \
    "wrdata [file join $work readout_voltages.txt] [join $voltages]" \
    quit .endc .end
write_text [file join $work readout.sp] [join $lines \n]
set data [simulate readout.sp]
set levels {}
foreach line [split [read_text [file join $work readout.log]] \n] {
    if {[regexp {^(pd_flushed|fd_reset)\s*=\s*(\S+)} [string trim $line] -> name value]} {
        dict set levels $name $value
    }
}
foreach name {pd_flushed fd_reset} {
    if {![dict exists $levels $name] || ![string is double -strict [dict get $levels $name]]} {
        fail "readout.log gives no $name"
    }
}

# READS
# One line for each read: column, role, fraction of full scale, the moments
# of its first and crowbar reads, and for a lit read the two moments of the
# same pixel's dark read.
set reads {}
proc read_times {frame row column} {
    global read_before_us
    return [read_moments [sequence_row $frame $row] $column $read_before_us]
}
proc add_read {column role frame row {lit 0}} {
    global reads frames dark_frame
    set read [list $column $role [lindex $frames $frame $column $row] {*}[read_times $frame $row $column]]
    if {$lit} {
        lappend read {*}[read_times $dark_frame $row $column]
    }
    lappend reads $read
}
proc full_scale_row {frame column} {
    global frames
    return [lsearch -real [lindex $frames $frame $column] 1.0]
}
for {set column_index 0} {$column_index < $columns} {incr column_index} {
    foreach frame $sweep_frames {
        for {set row 0} {$row < 4} {incr row} {
            add_read $column_index sweep $frame $row 1
        }
    }
}
foreach column_index {0 2} {
    add_read $column_index first_row 2 0 1
    add_read $column_index later_row 3 1 1
}
foreach column_index {0 2} {
    add_read $column_index lag_before 0 0
    add_read $column_index lag_bright 2 0
    add_read $column_index lag_after 3 0
}
foreach item $overexposed {
    lassign $item frame row column_index
    add_read $column_index over $frame $row 1
}
foreach column_index [lsort -unique [lmap item $overexposed {lindex $item 2}]] {
    add_read $column_index over_reference 2 [full_scale_row 2 $column_index] 1
}
add_read 1 after_bright 3 2
add_read 3 after_dark 3 2
# Dark beside three bright columns: column 3 beside full scale, column 1
# beside 3, 10 and 100 times full scale, each against the dark frame
foreach {column_index row} {3 1 1 3} {
    add_read $column_index beside_bright 3 $row
    add_read $column_index beside_dark 0 $row
}
foreach column_index {1 3} {
    add_read $column_index compare 3 0
}
write_text [file join $work reads.txt] [join $reads \n]

set arguments [list --data $data --reads [file join $work reads.txt] \
    --electrons [format %.6g [expr {$full_scale_charge / $electron}]] \
    --chain-noise [dict get $column read_noise_uv] --pd-noise-e [dict get $pixel pd_noise_e] \
    --fd-cap-ff [dict get $pixel fd_cap_ff] --chain-gain [dict get $column dout_dfd] \
    --column-span [dict get $column out_span_v]]
set pairs [post_pairs readout_post.py $arguments]
set voltage [device_voltage readout readout.devices]
puts [voltage_report readout]
# Pixel bound: the photodiode swings from its flushed level to 0 V and FD
# from its reset level to the floor that the column reads
if {[catch {sizing::pixel_bound [expr {[dict get $pixel pd_cap_ff] * 1e-15}] [dict get $levels pd_flushed] \
        [expr {[dict get $pixel fd_cap_ff] * 1e-15}] [expr {[dict get $levels fd_reset] - $fd_floor}] \
        [dict get $pixel pd_noise_e]} bound]} {
    fail "pixel bound: $bound"
}
lassign $bound bound_db bound_side bound_charge
puts "pixel bound set by [expr {$bound_side eq "fd" ? "FD" : "the photodiode"}]: [format %.0f $bound_charge] e- over [format %.1f [dict get $pixel pd_noise_e]] e-"
lappend pairs pixel_bound_db [format %.6g $bound_db] \
    photodiode_flushed_v [dict get $levels pd_flushed] fd_reset_v [dict get $levels fd_reset] \
    {*}$sequence_figures \
    photodiode_split_error_pct [format %.6g $split_error] \
    column_chain_noise_uv [dict get $column read_noise_uv] \
    {*}[dict get $voltage]
foreach {name value} $pairs {
    puts "$name = $value"
}
