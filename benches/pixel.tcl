package require Tcl 8.6

set root [pwd]
set bench_name pixel
source [file join $root benches common.tcl]

# BENCH CONSTANTS
# Full scale was found once on the tt schematic, where it brings FD down to
# about 2.3 V. It is 2.95 nA for the 4.0 us of integration, about 73600 e-.
set full_scale_current 2.95e-9
set sweep_fractions {0 0.05 0.1 0.15 0.2 0.3 0.45 0.6 0.8 1.0}

# The conversion gain is fitted from 15 to 45 % of full scale. Below that the
# barrier leaves part of a small charge in PD, which the low fit shows.
set fit_points {3 6}
set low_points {0 4}

set load_current 8e-6
set load_cap 2e-12
set test_charge 1e-15
set test_window {1.0 1.2}               ;# row us, held state after reset
set test_samples {0.95 2.0}
set fd_step_volts 0.010
set max_step_ns 2
set spice_options "gmin=1e-15 reltol=1e-5"   ;# figures are read to 0.1 mV

require_environment {HEADER NETLIST DIR TEMP CORNER}
set work $env(SIGNOFF_DIR)

# ROW WINDOWS
lassign [window flush] flush_start flush_end
lassign [window flush_tx] flush_tx_start flush_tx_end
lassign [window rst] rst_start rst_end
lassign [window sel] sel_start sel_end
lassign [window tx] tx_start tx_end
lassign [window shr] shr_start shr_end
lassign [window shs] shs_start shs_end
set vtxh [dict get $timing vtxh]

# The line hold of the column is drawn here as one kit device from the
# supply at the column's size, so the line stays up while VDDPIX is low.
set clamp [dict get [source [file join $root build sizing sizes.tcl]] clamp]

lassign [window park] park_start park_end
set rst_wave [concat [held $flush_end {{vdd}}] [raised $rst_start $rst_end {{vdd}}] \
    [raised $park_start $park_end {{vdd}}]]
set tx_wave [concat [raised $flush_tx_start $flush_tx_end $vtxh] [raised $tx_start $tx_end $vtxh]]
set sel_wave [concat [held $flush_end {{vdd}}] [raised $sel_start $sel_end {{vdd}}]]
set load_wave [concat [held $flush_end $load_current] [raised $sel_start $sel_end $load_current]]

# NETLIST COPY
set netlist [read_text $env(SIGNOFF_NETLIST)]
if {[catch {probed_copy $netlist pixel {pd fd} pixel_probed} result]} {
    fail $result
}
lassign $result ports probed
foreach port $ports {
    if {$port ni {vddpix vss col sel rst tx}} {
        fail "the pixel has a port [string toupper $port] that the bench does not drive"
    }
}
write_text [file join $work pixel_probed.spice] $probed

# DECKS
proc instance {name} {
    global ports
    set nodes [lmap port $ports {
        dict get [dict create vddpix vddpix vss 0 col col_$name sel sel rst rst tx tx] $port
    }]
    return "x$name [join $nodes] pd_$name fd_$name pixel_probed"
}

proc charge_pulse {node name charge window} {
    global edge
    lassign $window start stop
    set current [expr {$charge / (($stop - $edge - $start) * 1e-6)}]
    return "i${node}_$name ${node}_$name 0 [pwl [raised $start [expr {$stop - $edge}] $current]]"
}

proc write_deck {file title stop_us outputs members} {
    global env work rst_wave tx_wave sel_wave load_wave load_cap max_step_ns spice_options clamp probed ports
    set lines [list "* $title" \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"[file join $work pixel_probed.spice]\"" \
        ".option $spice_options" \
        "vdd vdd 0 {vdd}" \
        "vpix vddpix 0 [pwl [vddpix_wave]]" \
        "vhold hold 0 [pwl [hold_wave]]" \
        "vrst rst 0 [pwl $rst_wave]" \
        "vtx tx 0 [pwl $tx_wave]" \
        "vsel sel 0 [pwl $sel_wave]"]
    set vectors {}
    set devices {}
    foreach {name extra} $members {
        lappend lines [instance $name] \
            "xclamp_$name vdd hold col_$name 0 sky130_fd_pr__[dict get $clamp device] w=[dict get $clamp w] l=[dict get $clamp l]" \
            "iload_$name col_$name 0 [pwl $load_wave]" \
            "cload_$name col_$name 0 $load_cap" \
            {*}$extra
        foreach node $outputs {
            lappend vectors v(${node}_$name)
        }
        set words [regexp -all -inline {\S+} [instance $name]]
        lappend devices {*}[device_terminals x$name $probed pixel_probed [lrange $words 1 end-1]]
    }
    set voltages [device_map [file join $work [file rootname $file].devices] $devices]
    lappend lines .control \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 1n [format %.7e [at $stop_us]] 0 ${max_step_ns}n" \
        "wrdata [file join $work [file rootname $file].txt] [join $vectors]" \
        "wrdata [file join $work [file rootname $file]_voltages.txt] [join $voltages]" \
        quit \
        .endc \
        .end
    set handle [open [file join $work $file] w]
    puts $handle [join $lines \n]
    close $handle
}

# CAPACITANCES
set corner $env(SIGNOFF_CORNER)
set members [list \
    ref {} \
    fdcap [list [charge_pulse fd fdcap $test_charge $test_window]] \
    pdcap [list [charge_pulse pd pdcap $test_charge $test_window]]]
write_deck caps.sp "pixel capacitance by charge injection, $corner" [expr {[lindex $test_samples 1] + 0.1}] {fd pd} $members
set data [simulate caps.sp]
set figures [post pixel_post.py [list caps --data $data --charge $test_charge \
    --before [at [lindex $test_samples 0]] --after [at [lindex $test_samples 1]]]]

# PHOTOCURRENT SWEEP
# Light is on from the end of the flush to the rising edge of TX, so each
# point transfers exactly its current times the integration time. Light left
# on through the transfer would add the charge of the whole TX pulse.
set members {}
set currents {}
foreach fraction $sweep_fractions {
    set name s[llength $currents]
    set current [expr {$fraction * $full_scale_current}]
    lappend currents $current
    lappend members $name [list "iph_$name pd_$name 0 [pwl [raised $flush_end $tx_start $current]]"]
}
set step_charge [expr {[dict get $figures fd_cap_ff] * 1e-15 * $fd_step_volts}]
set step_window [list [expr {$rst_end + 2 * $edge}] [expr {$shr_start - $edge}]]
lappend members step [list [charge_pulse fd step $step_charge $step_window]]
write_deck sweep.sp "pixel photocurrent sweep, $corner" $sel_end {fd pd col} $members
set data [simulate sweep.sp]
set figures [dict merge $figures [post pixel_post.py [list sweep --data $data \
    --currents [join $currents ,] \
    --integration [expr {($tx_start - $flush_end) * 1e-6}] \
    --flush-end [at $flush_end] \
    --tx-high [at [expr {$tx_start + $edge}]] [at $tx_end] \
    --samples [at $shr_end] [at $shs_end] \
    --step [at [expr {$rst_end + $edge}]] [at $shr_end] \
    --fit {*}$fit_points \
    --low-fit {*}$low_points \
    --pd-cap-ff [dict get $figures pd_cap_ff] \
    --temp $env(SIGNOFF_TEMP)]]]

# DEVICE VOLTAGES
# Over both transients from the end of the flush, every device of every
# instance. Before the flush FD holds whatever the DC solution left on it,
# up to 6.4 V at ss -40 C, which no reset has yet pulled down.
set highest {}
foreach deck {caps sweep} {
    dict set highest $deck [device_voltage $deck $deck.devices]
}
set worst [expr {max([dict get $highest caps device_voltage_v], [dict get $highest sweep device_voltage_v])}]
dict set figures device_voltage_v $worst
foreach deck {caps sweep} {
    puts "$deck: [read_text [file join $work ${deck}_voltage.txt]]"
}

dict for {name value} $figures {
    puts "$name = $value"
}
