package require Tcl 8.6

set root [pwd]
set bench_name coupling
source [file join $root benches common.tcl]

# BENCH CONSTANTS
# Full scale is the pixel bench's 2.95 nA over 4.0 us, spread over the
# row's integration time from the end of the flush to TX.
set full_scale_charge [expr {2.95e-9 * 4.0e-6}]
set line_reference_current 1e-6         ;# into the NBIAS reference, about 8 uA in the load
set line_cap 2e-12
set bus_cap 2e-12
set gate_shift 0.01                     ;# V, on the reset channel's standing source gate
set read_before_us 0.05                 ;# levels are read this long before an edge
set close_before_us 0.02                ;# the level before the read, this long before CSEL rises
set open_settle_us 1.0                  ;# the open step is read this long after CSEL falls
set probe_frequency 1e4                 ;# Hz, well inside the follower's bandwidth
set hold_resistance 1e12
set max_step_ns 10                      ;# against 2 ns and reltol 1e-5, no figure moves by 3 %
set spice_options "reltol=1e-4"

# The bias of the top level at the sizing code's sizes, as in the column
# bench: the load's reference finger, the NBIAS filter, and the IBUS
# reference that sets the standing current and feeds the bus loads.
set sizes [source [file join $root build sizing sizes.tcl]]
set load_size [dict get $sizes load]
set load_reference [dict create w [dict get $load_size reference_w] l [dict get $load_size l]]
set filter [dict get $sizes filter]
set bus_load [dict get $sizes bus_load]
set buffer_reference_current [dict get $sizes bus_reference_current]
set mismatch_report [file join $root build sizing report.txt]

require_environment {HEADER NETLIST DIR CORNER}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vtxh [dict get $timing vtxh]

# ROW WINDOWS
# The column sits in bus slot 0, so it reads in the first window of each kind.
dict set timing csel_first [lindex [dict get $timing csel] 0]
dict set timing crowbar_read [lindex [dict get $timing crowbar_csel] 0]
set flush_end [lindex [window flush] 1]
set tx_start [lindex [window tx] 0]
set shr_end [lindex [window shr] 1]
set hold_start [lindex [window hold] 0]
set precharge_start [lindex [window precharge] 0]
lassign [window csel_first] csel_start csel_end
lassign [window crowbar] crowbar_start crowbar_end
lassign [window crowbar_read] crowbar_csel_start crowbar_csel_end

# HOLD rises and FD is parked just as the read starts, so the level before
# the close is taken ahead of both. The first read follows the signal
# sample's edge closely, so that level is read just before CSEL rises.
# The open step must be read before the precharge drives both hold nodes
# again.
set before_us [expr {min($hold_start, $csel_start) - $close_before_us}]
set read_us [expr {$csel_end - $read_before_us}]
set after_us [expr {$csel_end + $open_settle_us}]
set crowbar_before_us [expr {$crowbar_start - $read_before_us}]
set crowbar_after_us [expr {$crowbar_csel_start - $close_before_us}]
set crowbar_read_us [expr {$crowbar_csel_end - $read_before_us}]
set stop_us [expr {max($after_us, $crowbar_read_us) + $read_before_us}]
if {$stop_us >= $precharge_start} {
    fail "the run to [format %.2f $stop_us] us runs into the precharge at $precharge_start us"
}
if {$before_us <= [lindex [window shs] 1] + $edge} {
    fail "the level before the read at [format %.2f $before_us] us falls inside the signal sample"
}
if {$crowbar_before_us <= $read_us} {
    fail "CB closes at $crowbar_start us, before the first read at [format %.2f $read_us] us"
}
if {$crowbar_after_us <= $crowbar_start + $edge} {
    fail "the crowbar read starts at $crowbar_csel_start us, too soon after CB closes to read the step between them"
}

# NETLIST COPIES
set netlist [read_text $env(SIGNOFF_NETLIST)]
set cells {
    pixel {copy pixel_probed nets {pd fd} ports {vddpix vss col sel rst tx}}
    column {copy column_probed nets {hr hs fr fs} ports {col nbias pbias shr shs csel hold cb vdd vss outr outs}}
}
set cells [cell_copies $netlist $cells]

proc gated_devices {text type nets} {
    set found {}
    foreach line [split $text \n] {
        set words [device_words $line]
        if {[kit_device $words] eq $type && [lindex $words 2] in $nets} {
            lappend found [lindex $words 0]
        }
    }
    return $found
}

proc flat_name {instance device type} {
    return "m.$instance.$device.msky130_fd_pr__${type}_g5v0d10v5"
}

# The standing sources are the pfets gated by PBIAS with a channel end on
# a follower source, as {device net} with the net that end reaches.
proc standing_sources {text} {
    set found {}
    foreach line [split $text \n] {
        set words [device_words $line]
        lassign $words name drain gate source
        if {[kit_device $words] ne "pfet" || $gate ne "pbias"} continue
        foreach net [list $drain $source] {
            if {$net in {fr fs}} {
                lappend found [list $name $net]
            }
        }
    }
    return $found
}

proc gate_area {words} {
    set size [dict create w "" l "" m 1]
    foreach word $words {
        if {[regexp {^(w|l|m|mult)=(\S+)$} $word -> key value]} {
            dict set size [string index $key 0] $value
        }
    }
    dict with size {
        if {![string is double -strict $w] || ![string is double -strict $l] || ![string is double -strict $m]} {
            fail "[lindex $words 0] of the column gives no plain w, l and m"
        }
        return [expr {$w * $l * $m}]
    }
}

# Two edited copies for this bench alone. In the open copy the end of
# every standing source on FR or FS goes to a net of its own, so the
# follower carries no current outside the read. In the shifted copy the
# reset channel's standing source takes its gate from an extra port.
proc edited_copy {text copy mode} {
    set sources [standing_sources $text]
    set edited {}
    set count 0
    foreach line [split $text \n] {
        set words [device_words $line]
        set name [lindex $words 0]
        set reached [lsearch -inline -index 0 $sources $name]
        if {$reached ne ""} {
            set net [lindex $reached 1]
            if {$mode eq "open"} {
                incr count
                set position [expr {[lindex $words 1] eq $net ? 1 : 3}]
                set line [join [lreplace $words $position $position standing_open_$count]]
            } elseif {$net eq "fr"} {
                set line [join [lreplace $words 2 2 pbias_reset]]
            }
        }
        lappend edited $line
    }
    set first [lindex $edited 0]
    regsub {^\.subckt \S+} $first ".subckt $copy" first
    if {$mode eq "shift"} {
        append first " pbias_reset"
    }
    return [join [lreplace $edited 0 0 $first] \n]
}

set column_text [dict get $cells column text]
set standing [standing_sources $column_text]
if {[lsearch -index 1 $standing fr] < 0 || [lsearch -index 1 $standing fs] < 0} {
    fail "the column needs a standing source, a pfet gated by PBIAS, on both FR and FS"
}

# Gate area of the reset channel's standing source
set standing_area 0.0
foreach line [split $column_text \n] {
    set words [device_words $line]
    if {[lsearch -exact $standing [list [lindex $words 0] fr]] >= 0} {
        set standing_area [expr {$standing_area + [gate_area $words]}]
    }
}
# Each select is a transmission gate, a pfet and an nfet gated by CSEL from
# a follower output to its bus, whose charge reaches the hold nodes when
# CSEL closes.
set selects {{fr outr} {fs outs}}
foreach type {pfet nfet} conditions [list [list between $selects] [list gate csel between $selects]] {
    set result [find_devices $column_text $type $conditions]
    if {[dict get $result found] eq "" || [dict get $result missing] ne ""} {
        fail "the column has no $type with [condition_text $conditions [dict get $result missing]] for its selects"
    }
}

set buffer_devices [gated_devices $column_text pfet hr]
if {$buffer_devices eq ""} {
    fail "the column has no pfet gated by HR"
}

write_text [file join $work pixel_probed.spice] [dict get $cells pixel text]
write_text [file join $work column_probed.spice] $column_text
write_text [file join $work column_open.spice] [edited_copy $column_text column_open open]
write_text [file join $work column_shifted.spice] [edited_copy $column_text column_shifted shift]
set includes {pixel_probed.spice column_probed.spice column_open.spice column_shifted.spice}

# CIRCUIT
# Every case has its own pixel, column and bias, with its name as the
# suffix of their nets. The controls are shared.
proc instance {name cell copy nodes} {
    global cells
    set words [lmap port [dict get $cells $cell order] {dict get $nodes $port}]
    if {$copy eq "column_shifted"} {
        lappend words [dict get $nodes pbias_reset]
    }
    return [list "$name [join $words] $copy" $words]
}

proc bias_devices {case} {
    global filter bus_load load_reference line_reference_current buffer_reference_current line_cap bus_cap
    set lines [list \
        "iline_reference_$case vdd nref_$case $line_reference_current" \
        "xline_reference_$case nref_$case nref_$case 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=[dict get $load_reference w] l=[dict get $load_reference l]"]
    lappend lines {*}[bias_chain $filter $bus_load _$case] "ibuffer_reference_$case pbias_$case 0 $buffer_reference_current"
    lappend lines "cline_$case col_$case 0 $line_cap" "cbus_r_$case outr_$case 0 $bus_cap" "cbus_s_$case outs_$case 0 $bus_cap"
    return $lines
}

# A case that reads once has CSEL for the first read alone and CB low. One
# with the crowbar read has CSEL for both reads, and CB either on its
# crowbar switch or on an ideal switch beside it (short).
proc case_nodes {case {read first}} {
    set nodes [dict create vddpix vddpix vss 0 sel sel rst rst tx tx shr shr shs shs hold hold vdd vdd]
    dict set nodes csel [expr {$read eq "first" ? "csel_first" : "csel"}]
    dict set nodes cb [expr {$read eq "crowbar" ? "cb" : "cb_low"}]
    foreach net {col pd fd nbias pbias outr outs hr hs fr fs pbias_reset} {
        dict set nodes $net ${net}_$case
    }
    return $nodes
}

proc deck_head {title} {
    global env work spice_options includes
    set lines [list "* $title" ".include \"$env(SIGNOFF_HEADER)\""]
    foreach name $includes {
        lappend lines ".include \"[file join $work $name]\""
    }
    return [lappend lines ".option $spice_options"]
}

proc write_deck {file lines control} {
    global work
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}$control quit .endc .end
    write_text [file join $work $file] [join $lines \n]
}

# CASES
# Column copy, whether the pixel is lit to full scale, and its reads. The
# cases that read once keep CB low and the bus idle after the first read,
# so that the open step is still read 1 us after CSEL falls, past the
# start of the crowbar read.
set cases {
    dark {column_probed 0 first}
    full {column_probed 1 first}
    dark_off {column_open 0 first}
    full_off {column_open 1 first}
    dark_crowbar {column_probed 0 crowbar}
    full_crowbar {column_probed 1 crowbar}
    dark_shift {column_shifted 0 crowbar}
    dark_short {column_probed 0 short}
    full_short {column_probed 1 short}
}

# ROW TRANSIENT
# One row after the frame flush, up to just before the precharge
set photocurrent [expr {$full_scale_charge / (($tx_start - $flush_end) * 1e-6)}]
set circuit [list \
    "vdd vdd 0 {vdd}" \
    "vpix vddpix 0 [pwl [vddpix_wave]]" \
    "vhold hold 0 [pwl [hold_wave 0 1]]" \
    "vsel sel 0 [pwl [wave {{vdd}} [window sel]]]" \
    "vrst rst 0 [pwl [wave {{vdd}} [concat [window flush] [window rst] [window park]]]]" \
    "vtx tx 0 [pwl [wave $vtxh [concat [window flush_tx] [window tx]]]]" \
    "vshr shr 0 [pwl [wave {{vdd}} [concat [window flush] [window shr]]]]" \
    "vshs shs 0 [pwl [wave {{vdd}} [concat [window flush] [window shs]]]]" \
    "vcsel_first csel_first 0 [pwl [wave {{vdd}} [list $csel_start $csel_end]]]" \
    "vcsel csel 0 [pwl [wave {{vdd}} [list $csel_start $csel_end $crowbar_csel_start $crowbar_csel_end]]]" \
    "vcb cb 0 [pwl [wave {{vdd}} [list $crowbar_start $crowbar_end]]]" \
    "vcb_low cb_low 0 0" \
    ".model crowbar_short sw vt=2.5 vh=0.1 ron=1 roff=1e15"]
set vectors {}
set devices {}
dict for {case setting} $cases {
    lassign $setting copy lit read
    set nodes [case_nodes $case $read]
    lassign [instance xpix_$case pixel pixel_probed $nodes] line words
    lappend circuit $line "iph_$case pd_$case 0 [pwl [raised $flush_end $tx_start [expr {$lit ? $photocurrent : 0}]]]"
    lappend devices {*}[device_terminals xpix_$case [dict get $cells pixel text] pixel_probed $words]
    lassign [instance xcol_$case column $copy $nodes] line words
    lappend circuit $line {*}[bias_devices $case]
    if {$copy eq "column_shifted"} {
        lappend circuit "vshift_$case pbias_reset_$case pbias_$case $gate_shift"
    }
    if {$read eq "short"} {
        lappend circuit "scb_$case hr_$case hs_$case cb 0 crowbar_short"
    }
    lappend devices {*}[device_terminals xcol_$case [read_text [file join $work $copy.spice]] $copy $words]
    foreach net {fd col hr hs fr fs outr outs} {
        lappend vectors v(${net}_$case)
    }
}
set voltages [device_map [file join $work row.devices] $devices]

# A plain operating point at 1e-15 leaves NBIAS near 4.5 V behind the
# filter, and the load then pins the line to the clamp for the whole row.
# The transient starts from the 1e-12 solution instead.
set lines [concat [deck_head "standing current and hold node coupling, one row, $corner"] $circuit]
lappend lines {*}[operating_conditions row_op $lines]
write_deck row.sp $lines [list \
    [format "tran 1n %.7e 0 %dn uic" [at $stop_us] $max_step_ns] \
    "wrdata [file join $work row.txt] [join $vectors]" \
    "wrdata [file join $work row_voltages.txt] [join $voltages]"]
set row_data [simulate row.sp]
set figures [device_voltage row row.devices]
puts [voltage_report row]

# HELD STATE
# FD is driven at the dark case's reset level, both samples are open, CSEL
# is off and the hold nodes hang on the holder. The follower tracks its
# gate at probe_frequency, so the AC current into HR sees the gate's
# capacitance only through 1 - gain, and the rest of the node in full.
set level [post coupling_post.py [list level --data $row_data --node fd_dark --at [at $shr_end]]]
set fd_reset [dict get $level level_v]
set nodes [case_nodes dark]
set circuit [list "vdd vdd 0 {vdd}" "vpix vddpix 0 {vdd}" "vsel sel 0 {vdd}" "vrst rst 0 0" "vtx tx 0 0" \
    "vshr shr 0 0" "vshs shs 0 0" "vcsel csel_first 0 0" "vcb cb_low 0 0" "vhold hold 0 0" \
    [lindex [instance xpix pixel pixel_probed $nodes] 0] \
    "vfd fd_dark 0 [format %.6f $fd_reset]" \
    [lindex [instance xcol column column_probed $nodes] 0] \
    {*}[bias_devices dark] \
    "rhold_hr hr_dark col_dark $hold_resistance" \
    "rhold_hs hs_dark col_dark $hold_resistance" \
    "iprobe 0 hr_dark dc 0 ac 1"]
set terms [lmap device $buffer_devices {
    set name [flat_name xcol $device pfet]
    string cat "abs(@$name\[cgs\]) + abs(@$name\[cgb\])"
}]
write_deck held.sp [concat [deck_head "reset buffer gate and hold node capacitance, $corner"] $circuit] [list \
    [format "ac lin 1 %g %g" $probe_frequency $probe_frequency] \
    "let gate_cap = [join $terms { + }]" \
    "let node_cap = -1 / (2 * pi * $probe_frequency * imag(v(hr_dark)))" \
    "let follower_gain = real(v(fr_dark) / v(hr_dark))" \
    "wrdata [file join $work held.txt] gate_cap node_cap follower_gain"]
set held_data [simulate held.sp]

# FIGURES
set figures [dict merge $figures [post coupling_post.py [list figures --data $row_data --held $held_data \
    --before [at $before_us] --read [at $read_us] --after [at $after_us] \
    --crowbar-before [at $crowbar_before_us] --crowbar-after [at $crowbar_after_us] --crowbar-read [at $crowbar_read_us] --shift $gate_shift \
    --standing-area [format %.6g $standing_area] --mismatch-report $mismatch_report]]]

dict for {name value} $figures {
    puts "$name = $value"
}
