package require Tcl 8.6

set root [pwd]
set bench_name rows
source [file join $root benches common.tcl]

# BENCH CONSTANTS
# Full scale is the pixel bench's 2.95 nA over 4.0 us, about 73600 e-. Each
# row integrates from the end of the flush to its own TX edge, so its
# current is that charge over its own integration time.
set full_scale_charge [expr {2.95e-9 * 4.0e-6}]
set line_reference_current 1e-6         ;# into the NBIAS reference, about 8 uA in the load
set line_cap 2e-12
set bus_cap 2e-12
set forced_levels {0.0 0.8}             ;# line forced before the second row's SEL, V
set read_before_us 0.05                 ;# the output is read this long before CSEL falls
set unselected_window_us 0.05           ;# PD of the other row is read this long after the pulse
set max_step_ns 2
set spice_options "gmin=1e-15 reltol=1e-4"

# The line load's reference finger, the IBUS reference and the bus loads
# sit at the top level, at the sizes that the sizing code gives them. The
# bus loads are kit pfets on PBIAS, as drawn, because an ideal source
# drives an unselected bus past VDD into the select's drain junction, and
# the select nfet's gate would then see the excess.
set sizes [source [file join $root build sizing sizes.tcl]]
set load_size [dict get $sizes load]
set load_reference [dict create w [dict get $load_size reference_w] l [dict get $load_size l]]
set bus_load [dict get $sizes bus_load]
set buffer_reference_current [dict get $sizes bus_reference_current]

require_environment {HEADER NETLIST DIR CORNER}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set row_us [dict get $timing row_us]
set vtxh [dict get $timing vtxh]

# ROW WINDOWS
lassign [window flush] flush_start flush_end
lassign [window sel] sel_start sel_end
lassign [window rst] rst_start rst_end
lassign [window tx] tx_start tx_end
lassign [window shr] shr_start shr_end
lassign [window shs] shs_start shs_end
# The column sits in bus slot 0, so it reads in the first window of each kind.
foreach kind {csel crowbar_csel} name {first_read crowbar_read} {
    dict set timing $name [lindex [dict get $timing $kind] 0]
}
lassign [window first_read] csel_start csel_end
lassign [window crowbar_read] crowbar_csel_start crowbar_csel_end
# A second frame flush follows the two rows, so that the first row's FD is
# seen unselected for a whole row and through the flush edges.
set second_flush [list [expr {2 * $row_us + 0.5}] [expr {2 * $row_us + 1.5}]]
set stop_us [expr {2 * $row_us + 2.0}]

# NETLIST COPIES
set netlist [read_text $env(SIGNOFF_NETLIST)]
set cells {
    pixel {copy pixel_probed nets {pd fd} ports {vddpix vss col sel rst tx}}
    column {copy column_probed nets {} ports {col nbias pbias shr shs csel hold cb vdd vss outr outs}}
}
set cells [cell_copies $netlist $cells]
dict for {cell settings} $cells {
    write_text [file join $work [dict get $settings copy].spice] [dict get $settings text]
}

# WAVES
# Two rows share one column. Both photodiodes are flushed together with
# HOLD high and no row selected, and row r starts r rows after the flush.
proc row_windows {name rows} {
    global row_us
    lassign [window $name] start stop
    set pairs {}
    foreach row $rows {
        lappend pairs [expr {$start + $row * $row_us}] [expr {$stop + $row * $row_us}]
    }
    return $pairs
}

# Each sample window of a row, then the precharge that returns both hold
# capacitors to the held line after the row's reads.
proc sample_windows {name} {
    global row_us
    set windows {}
    foreach row {0 1} {
        foreach part [list $name precharge] {
            lappend windows {*}[row_windows $part $row]
        }
    }
    return $windows
}

proc rst_wave {row} {
    global flush_start flush_end second_flush
    return [wave {{vdd}} [concat $flush_start $flush_end [row_windows rst $row] [row_windows park $row] $second_flush]]
}

proc tx_wave {row} {
    global vtxh second_flush
    lassign [window flush] flush_start
    lassign [window flush_tx] start stop
    set shift [expr {[lindex $second_flush 0] - $flush_start}]
    return [wave $vtxh [concat $start $stop [row_windows tx $row] [expr {$start + $shift}] [expr {$stop + $shift}]]]
}

set hold_points [hold_wave {0 1} 1]
set vddpix_points [vddpix_wave {0 1} [list [lindex [window flush] 0] [lindex $second_flush 0]]]

# CASES
# Each case is {photocurrent of row 0, of row 1, forced line level or ""}.
proc photocurrent {bright row} {
    global full_scale_charge flush_end tx_start row_us
    if {!$bright} {
        return 0
    }
    return [expr {$full_scale_charge / (($tx_start + $row * $row_us - $flush_end) * 1e-6)}]
}

set cases [dict create \
    bright_dark {1 0 ""} \
    dark_dark {0 0 ""} \
    dark_bright {0 1 ""}]
foreach level $forced_levels {
    dict set cases forced_[string map {. p} $level] [list 0 0 $level]
}

# DECK
proc instance {name cell copy nodes} {
    global cells
    set words [lmap port [dict get $cells $cell order] {dict get $nodes $port}]
    return [list "$name [join $words] $copy" $words]
}

set lines [list "* two rows on one column, $corner" \
    ".include \"$env(SIGNOFF_HEADER)\"" \
    ".include \"[file join $work pixel_probed.spice]\"" \
    ".include \"[file join $work column_probed.spice]\"" \
    ".option $spice_options" \
    ".model force_switch sw vt=2.5 vh=0.1 ron=10 roff=1e12" \
    "vdd vdd 0 {vdd}" \
    "vpix vddpix 0 [pwl $vddpix_points]" \
    "vhold hold 0 [pwl $hold_points]" \
    "vshr shr 0 [pwl [wave {{vdd}} [concat $flush_start $flush_end [sample_windows shr]]]]" \
    "vshs shs 0 [pwl [wave {{vdd}} [concat $flush_start $flush_end [sample_windows shs]]]]" \
    "vcsel csel 0 [pwl [wave {{vdd}} [concat {*}[lmap row {0 1} {concat [row_windows first_read $row] [row_windows crowbar_read $row]}]]]]" \
    "vcb cb 0 [pwl [wave {{vdd}} [row_windows crowbar {0 1}]]]" \
    "vforce_control force_control 0 [pwl [raised [expr {$row_us - 0.2}] [expr {$row_us + $sel_start}] 5]]"]
foreach row {0 1} {
    lappend lines "vsel$row sel$row 0 [pwl [wave {{vdd}} [row_windows sel $row]]]" \
        "vrst$row rst$row 0 [pwl [rst_wave $row]]" \
        "vtx$row tx$row 0 [pwl [tx_wave $row]]"
}

set vectors {}
set devices {}
dict for {case setting} $cases {
    lassign $setting bright0 bright1 forced
    foreach row {0 1} bright [list $bright0 $bright1] {
        lassign [instance xp${row}_$case pixel pixel_probed [dict create vddpix vddpix vss 0 \
            col col_$case sel sel$row rst rst$row tx tx$row pd pd${row}_$case fd fd${row}_$case]] line nodes
        lappend lines $line
        lappend devices {*}[device_terminals xp${row}_$case [dict get $cells pixel text] pixel_probed $nodes]
        set current [photocurrent $bright $row]
        lappend lines "iph${row}_$case pd${row}_$case 0 [pwl [raised $flush_end [expr {$tx_start + $row * $row_us}] $current]]"
        lappend vectors v(pd${row}_$case) v(fd${row}_$case)
    }
    lassign [instance xcol_$case column column_probed [dict create col col_$case nbias nbias_$case \
        pbias pbias_$case shr shr shs shs csel csel hold hold cb cb vdd vdd vss 0 \
        outr outr_$case outs outs_$case]] line nodes
    lappend lines $line \
        "iline_reference_$case vdd nbias_$case $line_reference_current" \
        "xline_reference_$case nbias_$case nbias_$case 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=[dict get $load_reference w] l=[dict get $load_reference l]" \
        "ibuffer_reference_$case pbias_$case 0 $buffer_reference_current" \
        "xbuffer_reference_$case pbias_$case pbias_$case vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=[dict get $bus_load reference_w] l=[dict get $bus_load l]" \
        "cline_$case col_$case 0 $line_cap" \
        "cbus_r_$case outr_$case 0 $bus_cap" "cbus_s_$case outs_$case 0 $bus_cap"
    foreach bus {outr outs} {
        for {set finger 1} {$finger <= [dict get $bus_load fingers]} {incr finger} {
            lappend lines "xbus_${bus}_${finger}_$case ${bus}_$case pbias_$case vdd vdd sky130_fd_pr__pfet_g5v0d10v5\
                w=[dict get $bus_load w] l=[dict get $bus_load l]"
        }
    }
    lappend devices {*}[device_terminals xcol_$case [dict get $cells column text] column_probed $nodes]
    if {$forced ne ""} {
        lappend lines "vforce_$case force_$case 0 $forced" \
            "sforce_$case col_$case force_$case force_control 0 force_switch"
    }
    lappend vectors v(col_$case) v(outr_$case) v(outs_$case)
}
set voltages [device_map [file join $work rows.devices] $devices]
lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "tran 1n [format %.7e [at $stop_us]] 0 ${max_step_ns}n" \
    "wrdata [file join $work rows.txt] [join $vectors]" \
    "wrdata [file join $work rows_voltages.txt] [join $voltages]" \
    quit .endc .end
write_text [file join $work rows.sp] [join $lines \n]
set data [simulate rows.sp]

# FIGURES
# Each VDDPIX pulse is read from just before it to just after VDDPIX is
# back, before HOLD or SEL moves the line. The leakage rate comes from a
# window with no edge in it, after the flush or the precharge and before
# the forced line for the reset pulse, and inside the signal sample for
# the park.
set pulses {}
foreach row {0 1} {
    set shift [expr {$row * $row_us}]
    foreach name {pulse park_pulse} quiet [list [list [expr {$sel_start - 0.45}] [expr {$sel_start - 0.25}]] \
            [list [expr {$shs_start + 0.4}] [expr {$shs_end - 0.1}]]] {
        lassign [window $name] start stop
        lassign $quiet from to
        lappend pulses --pulse $row [at [expr {$start + $shift - $edge}]] \
            [at [expr {$stop + $shift + $edge + $unselected_window_us}]] \
            [at [expr {$from + $shift}]] [at [expr {$to + $shift}]]
    }
}
set read0 [expr {$csel_end - $read_before_us}]
set crowbar0 [expr {$crowbar_csel_end - $read_before_us}]
set listed {}
dict for {case setting} $cases {
    lappend listed $case:[lindex $setting 0]:[lindex $setting 1]
}
set figures [post rows_post.py [list --data $data \
    --cases [join $listed ,] \
    --reads [at $read0] [at [expr {$read0 + $row_us}]] \
    --crowbar-reads [at $crowbar0] [at [expr {$crowbar0 + $row_us}]] \
    --reset-samples [at $shr_end] [at [expr {$shr_end + $row_us}]] \
    {*}$pulses]]
set figures [dict merge $figures [device_voltage rows rows.devices]]
puts [voltage_report rows]

dict for {name value} $figures {
    puts "$name = $value"
}
