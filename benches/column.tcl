package require Tcl 8.6

set root [pwd]
set bench_name column
source [file join $root benches common.tcl]

# BENCH CONSTANTS
set line_reference_current 1e-6         ;# into the NBIAS reference, about 8 uA in the load
set line_cap 2e-12
set bus_cap 2e-12
set hold_cap 1e-12                      ;# nominal CR and CS, for the hand kT/C
set fd_sweep {2.0 4.2 0.01}
set noise_band {1 1e10}
set points_per_decade 20
set probe_frequency 1e10                 ;# Hz, for the node capacitances
set max_shift_mv 5.0                    ;# node moves allowed when switches become resistors
set spice_options "gmin=1e-15 reltol=1e-5"

# A node that a switch leaves floating is held to the column line through
# this resistor, which ngspice treats as noiseless. At 85 C the switches'
# junctions leak a few pA from the held pair, which pulled it 0.3 to 1.4 V
# under the line through 1e12 ohm and read the buffers at the wrong level.
# Through 1e9 ohm it stays within a few mV. The pole with the hold
# capacitor then lies near 160 Hz, where both CDS weights are under 1e-5.
set hold_resistance 1e9

# The bias of the top level, at the sizes that the sizing code gives it:
# the line load's reference finger and the NBIAS filter, and the IBUS
# reference with its bus loads, ten fingers on each bus line. These are the
# schematic's devices, not extracted ones.
set sizes [source [file join $root build sizing sizes.tcl]]
set load_size [dict get $sizes load]
set load_reference [dict create w [dict get $load_size reference_w] l [dict get $load_size l]]
set filter [dict get $sizes filter]
set bus_load [dict get $sizes bus_load]
set buffer_reference_current [dict get $sizes bus_reference_current]

require_environment {HEADER NETLIST DIR TEMP CORNER}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# ROW WINDOWS
lassign [window flush] flush_start flush_end
lassign [window rst] rst_start rst_end
lassign [window shr] shr_start shr_end
lassign [window shs] shs_start shs_end
set vtxh [dict get $timing vtxh]

# The CDS period runs from the end of the reset sample to the end of the signal sample.
set cds_period [expr {($shs_end - $shr_end) * 1e-6}]

# Each slot's first read and crowbar read are a period apart, from the end
# of one CSEL window to the end of the other.
set crowbar_periods {}
foreach first [dict get $timing csel] second [dict get $timing crowbar_csel] {
    if {$first eq "" || $second eq ""} {
        fail "the row has [llength [dict get $timing csel]] first reads against [llength [dict get $timing crowbar_csel]] crowbar reads"
    }
    set period [expr {[dict get $second start] + [dict get $second width] - [dict get $first start] - [dict get $first width]}]
    lappend crowbar_periods [format %.6g [expr {$period * 1e-6}]]
}

# NETLIST COPIES
set netlist [read_text $env(SIGNOFF_NETLIST)]
set cells {
    pixel {copy pixel_probed nets {fd} ports {vddpix vss col sel rst tx}}
    column {copy column_probed nets {hr hs fr fs} ports {col nbias pbias shr shs csel hold cb vdd vss outr outs}}
}
set cells [cell_copies $netlist $cells]

# SWITCHES
# The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so every
# device that is on as a switch during a .noise run is replaced, in these
# copies only, by a resistor of 1/gds at the same operating point. Switches
# are found by the ports and probed nets that reach them, which an
# extracted netlist keeps.
proc column_devices {cell type conditions} {
    global cells
    return [find_devices [dict get $cells $cell text] $type $conditions]
}

proc gated_devices {cell type nets} {
    return [dict get [column_devices $cell $type [list gate $nets]] found]
}

# Names as ngspice flattens them inside the instance.
proc flat_name {instance device type} {
    return "m.$instance.$device.msky130_fd_pr__${type}_g5v0d10v5"
}

# Each select is a transmission gate, on in the read and crowbar phases
# and off in the track phase. Its nfet is gated by CSEL like MINVN, so the
# inverter's nfet is told apart by its channel, which stays off the buses.
set instances {pixel xpix column xcol}
set selects {{fr outr} {fs outs}}
set phases [list \
    track {
        select {pixel nfet gate sel}
        switch {column nfet gate shr}
        inverter {column pfet gate csel}
    } \
    read [dict create \
        select {pixel nfet gate sel} \
        column_select [list column pfet between $selects] \
        column_select_n [list column nfet gate csel between $selects] \
        inverter {column nfet gate csel apart {outr outs}}] \
    crowbar [dict create \
        select {pixel nfet gate sel} \
        column_select [list column pfet between $selects] \
        column_select_n [list column nfet gate csel between $selects] \
        inverter {column nfet gate csel apart {outr outs}} \
        crowbar {column nfet gate cb}]]
dict for {phase groups} $phases {
    dict for {group selection} $groups {
        set conditions [lassign $selection cell type]
        set result [column_devices $cell $type $conditions]
        set devices [dict get $result found]
        set missing [dict get $result missing]
        if {$devices eq "" || $missing ne ""} {
            fail "the $cell has no $type with [condition_text $conditions $missing], which the $phase phase needs as a switch"
        }
        dict set switches $phase $group [list $cell $type $devices]
    }
}

proc replaced_copy {cell phase resistances} {
    global cells
    set lines {}
    foreach line [split [dict get $cells $cell text] \n] {
        set words [device_words $line]
        set name [lindex $words 0]
        if {[dict exists $resistances $name]} {
            lassign $words name drain gate source
            set line "r$name $drain $source [format %.6e [dict get $resistances $name]]"
        }
        lappend lines $line
    }
    set first [lindex $lines 0]
    regsub {^\.subckt \S+} $first ".subckt ${cell}_$phase" first
    return [join [lreplace $lines 0 0 $first] \n]
}

# DECKS
proc instance {name cell copy nodes} {
    global cells
    set words [lmap port [dict get $cells $cell order] {dict get $nodes $port}]
    return "$name [join $words] $copy"
}


proc bias_names {prefix count type} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names "m.${prefix}$index.msky130_fd_pr__${type}_g5v0d10v5"
    }
    return $names
}

# Levels of the controls, 0 or the supply, and what drives FD.
proc chain {copies controls fd extra} {
    global line_reference_current buffer_reference_current line_cap bus_cap load_reference filter bus_load
    set level [lmap name {sel rst shr shs csel cb} {expr {[dict get $controls $name] ? "{vdd}" : 0}}]
    lassign $level sel rst shr shs csel cb
    set lines [list \
        "vdd vdd 0 {vdd}" \
        "vsel sel 0 $sel" \
        "vrst rst 0 $rst" \
        "vtx tx 0 0" \
        "vshr shr 0 $shr" \
        "vshs shs 0 $shs" \
        "vcsel csel 0 $csel" \
        "vhold hold 0 0" \
        "vcb cb 0 $cb" \
        "vpix vddpix 0 {vdd}" \
        [instance xpix pixel [dict get $copies pixel] {vddpix vddpix vss 0 col col sel sel rst rst tx tx fd fd}] \
        [instance xcol column [dict get $copies column] {
            col col nbias nbias pbias pbias shr shr shs shs csel csel hold hold cb cb vdd vdd vss 0 outr outr outs outs hr hr hs hs
            fr fr fs fs}] \
        "iline_reference vdd nref $line_reference_current" \
        "xline_reference nref nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=[dict get $load_reference w] l=[dict get $load_reference l]" \
        {*}[bias_chain $filter $bus_load ""] \
        "ibuffer_reference pbias 0 $buffer_reference_current" \
        "cline col 0 $line_cap" \
        "cbus_r outr 0 $bus_cap" \
        "cbus_s outs 0 $bus_cap"]
    if {$fd ne ""} {
        lappend lines "vfd fd 0 $fd"
    }
    return [concat $lines $extra]
}

proc holders {nodes} {
    global hold_resistance
    return [lmap node $nodes {string cat "rhold_$node $node col $hold_resistance noisy=0"}]
}

proc write_deck {file title includes circuit control} {
    global env work spice_options
    set lines [list "* $title" ".include \"$env(SIGNOFF_HEADER)\""]
    foreach name $includes {
        lappend lines ".include \"[file join $work $name]\""
    }
    lappend lines ".option $spice_options" {*}$circuit .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        {*}$control quit .endc .end
    write_text [file join $work $file] [join $lines \n]
}

# One row of numbers under a row of names, as wrdata writes an operating point.
proc read_row {path} {
    set lines [lmap line [split [read_text $path] \n] {expr {[string trim $line] eq "" ? [continue] : $line}}]
    if {[llength $lines] != 2} {
        fail "[file tail $path] holds [llength $lines] lines, not a header and one row"
    }
    lassign $lines names values
    if {[llength $names] != [llength $values]} {
        fail "[file tail $path] has [llength $values] values against [llength $names] names"
    }
    set row {}
    foreach name $names value $values {
        if {![string is double -strict $value] || $value in {nan inf -inf}} {
            fail "[file tail $path] holds $value for $name"
        }
        dict set row $name $value
    }
    return $row
}

foreach cell {pixel column} {
    write_text [file join $work [dict get $cells $cell copy].spice] [dict get $cells $cell text]
}
set probed [dict create pixel pixel_probed column column_probed]
set includes {pixel_probed.spice column_probed.spice}

# RESET LEVEL
# FD is reset as in the row, after the flush, with the pixel selected and the
# line biased throughout, the VDDPIX pulse at the start of RST and the line
# held until its release. It is read at the end of the reset sample. A
# reset from the operating point alone leaves FD some 0.3 V higher.
set rst_wave [concat [held $flush_end {{vdd}}] [raised $rst_start $rst_end {{vdd}}]]
set tx_wave [raised {*}[window flush_tx] $vtxh]
set reset_read [at $shr_end]
set circuit [lmap line [chain $probed {sel 1 rst 0 shr 1 shs 1 csel 1 cb 0} "" {}] {
    switch -glob -- $line {
        "vrst *" {string cat "vrst rst 0 " [pwl $rst_wave]}
        "vtx *" {string cat "vtx tx 0 " [pwl $tx_wave]}
        "vhold *" {string cat "vhold hold 0 " [pwl [hold_wave]]}
        "vpix *" {string cat "vpix vddpix 0 " [pwl [vddpix_wave]]}
        default {set line}
    }
}]
set devices {}
foreach {cell instance} $instances {
    set words [regexp -all -inline {\S+} [lsearch -inline $circuit "$instance *"]]
    lappend devices {*}[device_terminals $instance [dict get $cells $cell text] [dict get $probed $cell] \
        [lrange $words 1 end-1]]
}
set voltages [device_map [file join $work reset.devices] $devices]
write_deck reset.sp "column chain, FD reset level, $corner" $includes $circuit [list \
    [format "tran 1n %.7e 0 2n" [at [expr {$shr_end + 0.1}]]] \
    "wrdata [file join $work reset.txt] v(fd) v(col)" \
    "wrdata [file join $work reset_voltages.txt] [join $voltages]"]
set reset_data [simulate reset.sp]
set figures [device_voltage reset reset.devices]
puts [voltage_report reset]

# DC SWEEP
lassign $fd_sweep sweep_start sweep_stop sweep_step
write_deck dc.sp "column chain, FD swept, $corner" $includes [chain $probed {sel 1 rst 0 shr 1 shs 1 csel 1 cb 0} $sweep_start {}] [list \
    "dc vfd $sweep_start $sweep_stop $sweep_step" \
    "wrdata [file join $work dc.txt] v(col) v(hr) v(hs) v(outr) v(outs)"]
set dc_data [simulate dc.sp]
set figures [dict merge $figures [post column_post.py [list sweep --data $dc_data --reset $reset_data --reset-time $reset_read --floor $fd_floor]]]
set fd_reset [dict get $figures fd_reset_v]

# OPERATING POINTS
# Track: SHR on, as at the end of the reset sample. Read: both samples held
# and CSEL on. Crowbar: the read with CB on. FD sits at its reset level in all three.
set phase_controls {
    track {sel 1 rst 0 shr 1 shs 0 csel 0 cb 0}
    read {sel 1 rst 0 shr 0 shs 0 csel 1 cb 0}
    crowbar {sel 1 rst 0 shr 0 shs 0 csel 1 cb 1}
}
set phase_holders {track {hs} read {hr hs} crowbar {hr hs}}
dict for {phase controls} $phase_controls {
    set names {}
    set vectors {}
    dict for {group found} [dict get $switches $phase] {
        lassign $found cell type devices
        foreach device $devices {
            lappend names "$cell $device"
            lappend vectors "@[flat_name [dict get $instances $cell] $device $type]\[gds\]"
        }
    }
    set control {op}
    set written {}
    for {set index 0} {$index < [llength $vectors]} {incr index} {
        lappend control "let gds_$index = [lindex $vectors $index]"
        lappend written gds_$index
    }

    # The reset buffer's gate capacitance to its source and its source-tied
    # well, which holds the charge that a sample freezes
    set terms {}
    foreach device [gated_devices column pfet hr] {
        set name [flat_name xcol $device pfet]
        lappend terms "abs(@$name\[cgs\]) + abs(@$name\[cgb\])"
    }
    lappend control "let gate_cap = [join $terms { + }]"
    lappend written gate_cap
    lappend control "wrdata [file join $work op_$phase.txt] v(col) v(hr) v(hs) v(outr) [join $written]"
    write_deck op_$phase.sp "column chain, $phase operating point, $corner" $includes \
        [chain $probed $controls [format %.6f $fd_reset] [holders [dict get $phase_holders $phase]]] $control
    set row [read_row [simulate op_$phase.sp]]
    dict set operating $phase $row

    set resistances {pixel {} column {}}
    for {set index 0} {$index < [llength $names]} {incr index} {
        lassign [lindex $names $index] cell device
        set conductance [dict get $row gds_$index]
        if {$conductance <= 0} {
            fail "$device of the $cell has gds $conductance in the $phase phase, so it is not on"
        }
        dict set resistances $cell $device [expr {1.0 / $conductance}]
    }
    foreach cell {pixel column} {
        write_text [file join $work ${cell}_$phase.spice] [replaced_copy $cell $phase [dict get $resistances $cell]]
    }
}

# NOISE
# Contributors are named by the devices that ngspice lists in its noise plot.
proc group_argument {phase name devices} {
    return [list --group "$phase:$name=[join $devices ,]"]
}

proc gated {cell instance type nets} {
    return [lmap device [gated_devices $cell $type $nets] {flat_name $instance $device $type}]
}

proc resistors {phase group} {
    global switches instances
    lassign [dict get $switches $phase $group] cell type devices
    return [lmap device $devices {string cat "r." [dict get $instances $cell] ".r$device"}]
}

set noise_control [list op "wrdata [file join $work LEVELS] v(col) v(hr) v(hs) v(outr)" "set sqrnoise" \
    "noise v(OUTPUT) vfd dec $points_per_decade [join $noise_band] 1" \
    "setplot noise1" "set filetype=ascii" "write [file join $work DATA]"]
set outputs {track hr read outr,outs crowbar outr,outs}
set largest_shift 0.0
dict for {phase controls} $phase_controls {
    set control [string map [list OUTPUT [dict get $outputs $phase] DATA noise_$phase.txt LEVELS levels_$phase.txt] $noise_control]
    set copies [dict create pixel pixel_$phase column column_$phase]
    set circuit [chain $copies $controls "dc [format %.6f $fd_reset] ac 1" [holders [dict get $phase_holders $phase]]]
    write_deck noise_$phase.sp "column chain, $phase phase noise, $corner" [list pixel_$phase.spice column_$phase.spice] $circuit $control
    dict set noise_data $phase [simulate noise_$phase.sp]

    # The resistors must leave every node of the phase's signal path where
    # the switches had it. A held node hangs on the bench's own holder
    # resistor, and an unselected bus on its ideal load, where femtoamps of
    # leakage move them by millivolts, so those are left out. With CB on the
    # pair loses the crowbar switch's junction leakage along with the device
    # and rises by some 10 mV, so there OUTR is judged against HR.
    set levels [file join $work levels_$phase.txt]
    if {![file exists $levels]} {
        fail "ngspice wrote no levels_$phase.txt; see [file join $work noise_$phase.log]"
    }
    set row [read_row $levels]
    foreach {node reference} [dict get {track {col "" hr ""} read {col "" outr ""} crowbar {col "" outr hr}} $phase] {
        set level [dict get $row v($node)]
        set before [dict get $operating $phase v($node)]
        if {$reference ne ""} {
            set level [expr {$level - [dict get $row v($reference)]}]
            set before [expr {$before - [dict get $operating $phase v($reference)]}]
        }
        set shift [expr {abs($level - $before) * 1e3}]
        if {$shift > $max_shift_mv} {
            set name [string toupper [expr {$reference eq "" ? $node : "$node against $reference"}]]
            fail "$name moves by [format %.3g $shift] mV in the $phase phase when the switches become resistors"
        }
        set largest_shift [expr {max($largest_shift, $shift)}]
    }
}
dict set figures switch_shift_mv [format %.6g $largest_shift]

# FROZEN BUFFER NOISE
# The track phase again, with the reset follower's output against the held
# node as the output.
set control [string map [list OUTPUT fr,hr DATA noise_frozen.txt LEVELS levels_frozen.txt] $noise_control]
set circuit [chain [dict create pixel pixel_track column column_track] [dict get $phase_controls track] \
    "dc [format %.6f $fd_reset] ac 1" [holders [dict get $phase_holders track]]]
write_deck noise_frozen.sp "column chain, frozen buffer noise, $corner" {pixel_track.spice column_track.spice} $circuit $control
set frozen_data [simulate noise_frozen.sp]
set coupling [expr {[dict get $operating track gate_cap] / $hold_cap}]

# NODE CAPACITANCES
# The track phase with a 1 A AC current into one node at a time. At
# probe_frequency the switch's resistance isolates the held node from the
# line, and the follower's output resistance is far above the line's
# reactance, so each node reads as its own capacitance.
set node_caps {}
foreach node {hr col} {
    set circuit [chain [dict create pixel pixel_track column column_track] [dict get $phase_controls track] \
        "dc [format %.6f $fd_reset]" [concat [holders [dict get $phase_holders track]] [list "iprobe 0 $node dc 0 ac 1"]]]
    write_deck cap_$node.sp "column chain, capacitance of [string toupper $node], $corner" {pixel_track.spice column_track.spice} $circuit \
        [list "ac lin 1 $probe_frequency $probe_frequency" \
            "let node_cap = -1 / (2 * pi * $probe_frequency * imag(v($node)))" \
            "wrdata [file join $work cap_$node.txt] node_cap"]
    set row [read_row [simulate cap_$node.sp]]
    set value [dict get $row node_cap]
    if {$value <= 0} {
        fail "[string toupper $node] reads $value F at [format %g $probe_frequency] Hz, not a capacitance"
    }
    dict set node_caps $node $value
}

set arguments [list noise --track [dict get $noise_data track] --read [dict get $noise_data read] \
    --crowbar [dict get $noise_data crowbar] --crowbar-switch [join [resistors crowbar crowbar] ,] \
    --period $cds_period --read-periods {*}$crowbar_periods --band {*}$noise_band --temp $env(SIGNOFF_TEMP) --hold-cap $hold_cap \
    --hold-node-cap [format %.6g [dict get $node_caps hr]] --line-node-cap [format %.6g [dict get $node_caps col]] \
    --frozen $frozen_data --coupling [format %.6g $coupling]]
lappend arguments {*}[group_argument track follower [gated pixel xpix nfet {fd}]]
lappend arguments {*}[group_argument track select [resistors track select]]
lappend arguments {*}[group_argument track load [gated column xcol nfet {nbias}]]
lappend arguments {*}[group_argument track reference [list m.xline_reference.msky130_fd_pr__nfet_g5v0d10v5]]
lappend arguments {*}[group_argument track filter [concat \
    [bias_names xfilter_r [dict get $filter resistor count] nfet] [bias_names xfilter_c [dict get $filter capacitor count] [string range [dict get $filter capacitor device] 0 3]]]]
lappend arguments {*}[group_argument track switch [resistors track switch]]
lappend arguments {*}[group_argument track buffer_track [gated column xcol pfet {hr hs pbias}]]
lappend arguments {*}[group_argument read buffer [concat [gated column xcol pfet {hr hs pbias}] [resistors read column_select] \
    [resistors read column_select_n]]]
lappend arguments {*}[group_argument read buffer_reference [list m.xbuffer_reference.msky130_fd_pr__pfet_g5v0d10v5]]
lappend arguments {*}[group_argument read bus_load [concat [bias_names xbus_outr_ [dict get $bus_load fingers] pfet] \
    [bias_names xbus_outs_ [dict get $bus_load fingers] pfet]]]
set figures [dict merge $figures [post column_post.py $arguments]]

dict for {name value} $figures {
    puts "$name = $value"
}
