package require Tcl 8.6

proc fail {message} {
    global bench_name
    puts stderr "$bench_name bench: $message"
    exit 1
}

proc require_environment {names} {
    global env
    foreach name $names {
        if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
            fail "SIGNOFF_$name is not set; run the bench through signoff"
        }
    }
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

set fd_floor 2.3                        ;# lowest FD that the column reads

# TIME BASE
# Row times are in us from the row's SEL edge, shifted by offset in the
# decks. Through the preamble and the flush the pixel is selected and held
# in reset with the load on, so the column line is biased before the row
# starts. A follower that charges the line from 0 V bootstraps FD above its
# soft-reset level, where RST can't pull it back.
set timing [source [file join $root sizing timing.tcl]]
set preamble_us 0.5
set edge [dict get $timing edge_us]
set offset [expr {$preamble_us - [dict get $timing flush start]}]

proc at {row_us} {
    global offset
    return [expr {($row_us + $offset) * 1e-6}]
}

proc window {name} {
    global timing
    set start [dict get $timing $name start]
    return [list $start [expr {$start + [dict get $timing $name width]}]]
}

proc held {stop level} {
    global edge
    return [list 0 $level [at $stop] $level [at [expr {$stop + $edge}]] 0]
}

proc raised {start stop level} {
    global edge
    return [list [at $start] 0 [at [expr {$start + $edge}]] $level [at $stop] $level [at [expr {$stop + $edge}]] 0]
}

# SEQUENCES ON THE TOP CELL
# A sequence is a list of rows, each {start US row N stretch NAME}, where
# start is the row's SEL edge in us from the first frame's, row the array
# row it selects, and stretch a sample window (shr or shs) that lasts
# stretch_us longer, pushing what follows it in its row along, or "". The
# frame flushes give the first row start of each frame.

# Start and end of a window of one row of a sequence, in us
proc sequence_window {row name stretch_us} {
    lassign [window $name] start stop
    set stretch [dict get $row stretch]
    if {$stretch ne ""} {
        set point [lindex [window $stretch] 0]
        if {$start > $point} {
            set start [expr {$start + $stretch_us}]
        }
        if {$stop > $point} {
            set stop [expr {$stop + $stretch_us}]
        }
    }
    set row_start [dict get $row start]
    return [list [expr {$row_start + $start}] [expr {$row_start + $stop}]]
}

proc wave {level windows} {
    set points {}
    foreach {start stop} $windows {
        lappend points {*}[raised $start $stop $level]
    }
    return $points
}

# READ WINDOWS
# Both buses read at once, in two slots: CSEL 0 and 1 in the first, 2 and
# 3 in the second. The first reads (csel) and the crowbar reads
# (crowbar_csel) take the slots in the same order. Reads move with the end
# of the signal sample when a sample of the row is stretched.
proc read_window {row column read stretch_us} {
    global timing
    if {![dict exists {first csel crowbar crowbar_csel} $read]} {
        error "a read is first or crowbar, not \"$read\""
    }
    set slot [expr {$column < 2 ? 0 : 1}]
    set window [lindex [dict get $timing [dict get {first csel crowbar crowbar_csel} $read]] $slot]
    set shift [expr {[lindex [sequence_window $row shs $stretch_us] 1] - [lindex [window shs] 1]}]
    set start [expr {[dict get $window start] + $shift}]
    return [list $start [expr {$start + [dict get $window width]}]]
}

# The waves of the whole sequence as PWL points, keyed sel0..3, rst0..3,
# tx0..3, csel0..3, shr, shs, cb, hold and vddpix. A frame flush raises RST
# of every row with HOLD, SHR and SHS high and no row selected, and TX for
# its last part (flush_tx). HOLD is released in each row, sits at the clamp
# level through its reset sample and rises again after its signal sample
# until the next row's release, or to the end of the run after the last
# row. Every row of the sequence is read twice on each column, and CB is
# high in its crowbar window only, so it stays low through the flushes.
proc sequence_waves {rows frames stretch_us} {
    global timing edge
    set flush [window flush]
    set windows [dict create]
    foreach name {shr shs cb rst0 rst1 rst2 rst3 tx0 tx1 tx2 tx3 sel0 sel1 sel2 sel3 csel0 csel1 csel2 csel3} {
        dict set windows $name {}
    }
    set flush_tx [window flush_tx]
    set fill [window fill]
    set lows {}
    foreach frame $frames {
        lappend lows [list [expr {$frame + [lindex $fill 0]}] [expr {$frame + [lindex $fill 1]}]]
        foreach name {shr shs rst0 rst1 rst2 rst3} {
            dict lappend windows $name [expr {$frame + [lindex $flush 0]}] [expr {$frame + [lindex $flush 1]}]
        }
        foreach name {tx0 tx1 tx2 tx3} {
            dict lappend windows $name [expr {$frame + [lindex $flush_tx 0]}] [expr {$frame + [lindex $flush_tx 1]}]
        }
    }
    set release [hold_release]
    set level "{vdd-[dict get $timing hold_drop]}"
    set clamp_level "{vdd-[dict get $timing clamp_drop]}"
    set low [dict get $timing vddpix_low]
    set hold [held [expr {[dict get [lindex $rows 0] start] + $release}] $level]
    set count [llength $rows]
    for {set index 0} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        set number [dict get $row row]
        dict lappend windows sel$number {*}[sequence_window $row sel $stretch_us]
        dict lappend windows rst$number {*}[sequence_window $row rst $stretch_us] {*}[sequence_window $row park $stretch_us]
        dict lappend windows tx$number {*}[sequence_window $row tx $stretch_us]
        foreach name {shr shs} {
            dict lappend windows $name {*}[sequence_window $row $name $stretch_us] \
                {*}[sequence_window $row precharge $stretch_us]
        }
        dict lappend windows cb {*}[sequence_window $row crowbar $stretch_us]
        foreach read {first crowbar} {
            foreach column {0 1 2 3} {
                dict lappend windows csel$column {*}[read_window $row $column $read $stretch_us]
            }
        }
        lappend hold {*}[raised {*}[sequence_window $row clamp $stretch_us] $clamp_level]
        lassign [sequence_window $row hold $stretch_us] hold_start
        if {$index + 1 < $count} {
            lappend hold {*}[raised $hold_start [expr {[dict get [lindex $rows [expr {$index + 1}]] start] + $release}] $level]
        } else {
            lappend hold [at $hold_start] 0 [at [expr {$hold_start + $edge}]] $level
        }
        foreach name {pulse park_pulse} {
            lappend lows [sequence_window $row $name $stretch_us]
        }
    }
    set vddpix [list 0 {{vdd}}]
    foreach window [lsort -real -index 0 $lows] {
        lassign $window start stop
        lappend vddpix [at $start] {{vdd}} [at [expr {$start + $edge}]] $low \
            [at $stop] $low [at [expr {$stop + $edge}]] {{vdd}}
    }
    set waves [dict create hold $hold vddpix $vddpix]
    dict for {name list} $windows {
        set pairs {}
        foreach {start stop} $list {
            lappend pairs [list $start $stop]
        }
        # Windows that overlap or touch become one, so the PWL only runs forward
        set merged {}
        foreach pair [lsort -real -index 0 $pairs] {
            lassign $pair start stop
            if {[llength $merged] > 0 && $start <= [lindex $merged end] + 2 * $edge} {
                lset merged end [expr {max([lindex $merged end], $stop)}]
            } else {
                lappend merged $start $stop
            }
        }
        set level [expr {[string match tx* $name] ? [dict get $timing vtxh] : "{vdd}"}]
        dict set waves $name [concat 0 0 [wave $level $merged]]
    }
    return $waves
}

# VDDPIX sits at the supply but for the fill of each listed flush (by its
# start, the first frame's flush if none is given) and two low pulses in
# each listed row, at the start of RST and at the park.
proc vddpix_wave {{rows 0} {flushes ""}} {
    global timing edge
    set low [dict get $timing vddpix_low]
    lassign [window flush] flush_start
    lassign [window fill] fill_start fill_stop
    set windows {}
    foreach flush [expr {$flushes eq "" ? $flush_start : $flushes}] {
        set shift [expr {$flush - $flush_start}]
        lappend windows [list [expr {$fill_start + $shift}] [expr {$fill_stop + $shift}]]
    }
    foreach row $rows {
        set shift [expr {$row * [dict get $timing row_us]}]
        foreach name {pulse park_pulse} {
            lassign [window $name] start stop
            lappend windows [list [expr {$start + $shift}] [expr {$stop + $shift}]]
        }
    }
    set points [list 0 {{vdd}}]
    foreach window [lsort -real -index 0 $windows] {
        lassign $window start stop
        lappend points [at $start] {{vdd}} [at [expr {$start + $edge}]] $low \
            [at $stop] $low [at [expr {$stop + $edge}]] {{vdd}}
    }
    return $points
}

# HOLD is high from the start of the deck until its release in the first
# row, clamp_drop under the supply through each listed row's reset sample
# (the clamp window), and high again from the end of its signal sample.
# With open set it stays high after the last row. Its high level is
# hold_drop under the supply.
proc hold_release {} {
    global timing
    lassign [window hold] start stop
    return [expr {$stop - [dict get $timing row_us]}]
}

proc hold_wave {{rows 0} {open 0}} {
    global timing edge
    set level "{vdd-[dict get $timing hold_drop]}"
    lassign [window hold] start stop
    set points [held [hold_release] $level]
    lassign [window clamp] clamp_start clamp_stop
    set clamp_level "{vdd-[dict get $timing clamp_drop]}"
    foreach row $rows {
        set shift [expr {$row * [dict get $timing row_us]}]
        lappend points {*}[raised [expr {$clamp_start + $shift}] [expr {$clamp_stop + $shift}] $clamp_level]
        if {$open && $row == [lindex $rows end]} {
            lappend points [at [expr {$start + $shift}]] 0 [at [expr {$start + $shift + $edge}]] $level
        } else {
            lappend points {*}[raised [expr {$start + $shift}] [expr {$stop + $shift}] $level]
        }
    }
    return $points
}

proc pwl {pairs} {
    set words {}
    foreach {time value} $pairs {
        lappend words [format %.7e $time] $value
    }
    return "pwl([join $words])"
}

# NETLIST COPIES
# Continuation lines are joined first, so every device is one line.
proc subcircuit {text cell} {
    regsub -all {\n\+} $text " " text
    set lines [split $text \n]
    set start -1
    set stop -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [regexp -all -inline {\S+} [string tolower [lindex $lines $index]]]
        if {$start < 0 && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set start $index
        } elseif {$start >= 0 && [lindex $words 0] eq ".ends"} {
            set stop $index
            break
        }
    }
    if {$start < 0 || $stop < 0} {
        error "the netlist has no complete .subckt $cell"
    }

    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] {
        if {[string match *=* $word]} {
            error "the $cell subcircuit takes a parameter ($word) that the bench does not set"
        }
        lappend ports [string tolower $word]
    }
    return [list $ports [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]]]
}

proc device_words {line} {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[string index [lindex $words 0] 0] in {* . ""}} {
        return {}
    }
    return $words
}

proc net_names {body} {
    set nets {}
    foreach line $body {
        foreach word [lrange [device_words $line] 1 end] {
            if {![string match *=* $word]} {
                dict set nets $word 1
            }
        }
    }
    return [dict keys $nets]
}

# The schematic netlist keeps the array and the columns as subcircuits,
# where the extracted one is flat. The copy of a cell is flattened with
# inner nets named as the extraction names them (xcol0_hr) and devices by
# their instance path (xarray_xr0c0_xmtx). Kit devices stay as they are,
# and an instance of one of our own subcircuits with a parameter fails.
proc flat_netlist {text cell} {
    regsub -all {\n\+} $text " " joined
    set cells {}
    foreach line [split $joined \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            dict set cells [lindex $words 1] {}
        }
    }
    if {![dict exists $cells $cell]} {
        error "the netlist has no complete .subckt $cell"
    }
    foreach name [dict keys $cells] {
        dict set cells $name [subcircuit $text $name]
    }
    lassign [dict get $cells $cell] ports body
    # A flat netlist, as the extraction writes it, goes on untouched
    set nested 0
    foreach line $body {
        set words [device_words $line]
        if {[string index [lindex $words 0] 0] ne "x"} continue
        foreach word [lrange $words 1 end] {
            if {[dict exists $cells $word]} {
                set nested 1
            }
        }
    }
    if {!$nested} {
        return $text
    }
    set lines [list ".subckt $cell [join $ports]"]
    lappend lines {*}[flat_body $cells $cell [dict create 0 0] "" 0] .ends
    return [join $lines \n]
}

proc flat_body {cells cell nodes prefix depth} {
    if {$depth > 8} {
        error "the $cell subcircuit nests more than 8 deep"
    }
    lassign [dict get $cells $cell] ports body
    set terminals {c 2 r 2 l 2 d 2 v 2 i 2 q 3 m 4}
    set lines {}
    foreach line $body {
        if {[string index [string trim $line] 0] eq "."} {
            error "the $cell holds a control line ([string trim $line]) that the bench does not flatten"
        }
        set words [device_words $line]
        if {$words eq ""} continue
        set name [lindex $words 0]
        set letter [string index $name 0]
        if {$letter eq "x"} {
            set first_parameter [lsearch -glob $words *=*]
            set count [expr {($first_parameter < 0 ? [llength $words] : $first_parameter) - 2}]
        } elseif {[dict exists $terminals $letter]} {
            set count [dict get $terminals $letter]
        } else {
            error "$name in the $cell is of a kind that the bench does not flatten"
        }
        set nets [lrange $words 1 $count]
        set target [lindex $words [expr {$count + 1}]]
        set rest [lrange $words [expr {$count + 1}] end]
        if {$letter eq "x" && [dict exists $cells $target]} {
            set rest [lrange $rest 1 end]
            if {$rest ne ""} {
                error "$name in the $cell, an instance of $target, takes a parameter ($rest) that the bench does not flatten"
            }
            set inner_ports [lindex [dict get $cells $target] 0]
            if {[llength $nets] != [llength $inner_ports]} {
                error "$name in the $cell has [llength $nets] nodes for the [llength $inner_ports] ports of $target"
            }
            set inner [dict create 0 0]
            foreach port $inner_ports net $nets {
                dict set inner $port [flat_net $nodes $prefix $net]
            }
            lappend lines {*}[flat_body $cells $target $inner ${prefix}${name}_ [expr {$depth + 1}]]
            continue
        }
        # An element keeps its letter in front, so that ngspice reads its kind
        set flat_name [expr {$letter eq "x" || $prefix eq "" ? "$prefix$name" : "$letter$prefix$name"}]
        set mapped [lmap net $nets {flat_net $nodes $prefix $net}]
        lappend lines [join [concat $flat_name $mapped $rest]]
    }
    return $lines
}

proc flat_net {nodes prefix net} {
    if {[dict exists $nodes $net]} {
        return [dict get $nodes $net]
    }
    if {$prefix eq ""} {
        return $net
    }
    return $prefix$net
}

# The copy brings inner nets out as extra ports, so stimuli and probes stay
# in the deck. Nets are found by their schematic names.
proc probed_copy {text cell nets copy} {
    lassign [subcircuit $text $cell] ports body
    set known [net_names $body]
    foreach net $nets {
        if {$net in $ports} {
            error "[string toupper $net] is already a port of the $cell"
        }
        if {$net ni $known} {
            error "the $cell netlist has no net [string toupper $net]"
        }
    }
    return [list $ports [join [list ".subckt $copy [join [concat $ports $nets]]" {*}$body .ends] \n]]
}

# PHOTODIODE SPLIT
# The kit's photodiode model stops ngspice at 0.1 V of forward bias through
# its sidewall term, which an overexposed pixel reaches. In a bench's copy each
# photodiode keeps its area in the kit's model and its sidewall becomes a
# linear capacitor of the same value at the flushed level. A small AC run
# gives that value and the error at the full-scale level.
# Returns the copy and the error in percent.
proc photodiode_split {text spice_options} {
    global env work
    set corner $env(SIGNOFF_CORNER)
    set split_bias {1.0 1.8}                ;# reverse voltages at full scale and flushed
    set diodes {}
    foreach line [split $text \n] {
        set words [device_words $line]
        if {[lsearch -exact $words sky130_fd_pr__diode_pw2nd_05v5] == 3} {
            lappend diodes $words
        }
    }
    if {[llength $diodes] != 16} {
        fail "the meadow_top holds [llength $diodes] photodiodes, not 16"
    }
    set shapes {}
    foreach words $diodes {
        set area ""
        set perimeter ""
        foreach word [lrange $words 4 end] {
            regexp {^area=(\S+)$} $word -> area
            regexp {^perim=(\S+)$} $word -> perimeter
        }
        if {![string is double -strict $area] || ![string is double -strict $perimeter]} {
            fail "photodiode [lindex $words 0] has no readable area and perimeter"
        }
        dict set shapes "$area $perimeter" 1
    }
    if {[dict size $shapes] != 1} {
        fail "the photodiodes are not all drawn alike: [dict keys $shapes]"
    }
    lassign [lindex [dict keys $shapes] 0] area perimeter

    set lines [list "* photodiode sidewall, $corner" ".include \"$env(SIGNOFF_HEADER)\"" ".option $spice_options"]
    set index 0
    foreach bias $split_bias {
        lappend lines "vfull$index full$index 0 dc $bias ac 1" \
            "xfull$index 0 full$index sky130_fd_pr__diode_pw2nd_05v5 area=$area perim=$perimeter" \
            "varea$index area$index 0 dc $bias ac 1" \
            "xarea$index 0 area$index sky130_fd_pr__diode_pw2nd_05v5 area=$area perim=0"
        incr index
    }
    lappend lines .control "set num_threads=1" "ac lin 1 1e3 1e3"
    set index 0
    foreach bias $split_bias {
        lappend lines "let full$index = abs(imag(i(vfull$index))) / (2 * pi * 1e3)" \
            "let area$index = abs(imag(i(varea$index))) / (2 * pi * 1e3)" \
            "echo \"full$index = \$&full$index\"" "echo \"area$index = \$&area$index\""
        incr index
    }
    lappend lines quit .endc .end
    write_text [file join $work split.sp] [join $lines \n]
    set log [file join $work split.log]
    if {[catch {exec ngspice -b [file join $work split.sp] >& $log}] || [regexp {(?i)^\s*error} [read_text $log]]} {
        fail "ngspice failed on split.sp; see $log"
    }
    set split {}
    foreach line [split [read_text $log] \n] {
        if {[regexp {^(full|area)(\d) = (\S+)$} [string trim $line] -> kind index value]} {
            dict set split $kind$index $value
        }
    }
    foreach key {full0 area0 full1 area1} {
        if {![dict exists $split $key] || ![string is double -strict [dict get $split $key]]} {
            fail "split.log gives no $key"
        }
    }
    # index 1 is the flushed level, index 0 the full-scale level
    set sidewall [expr {[dict get $split full1] - [dict get $split area1]}]
    set split_error [expr {abs([dict get $split area0] + $sidewall - [dict get $split full0]) / [dict get $split full0] * 100}]

    set copy {}
    set count 0
    foreach line [split $text \n] {
        set words [device_words $line]
        if {[lsearch -exact $words sky130_fd_pr__diode_pw2nd_05v5] == 3} {
            lassign $words name anode cathode
            lappend copy "$name $anode $cathode sky130_fd_pr__diode_pw2nd_05v5 area=$area perim=0" \
                "csidewall$count $cathode $anode [format %.6e $sidewall]"
            incr count
            continue
        }
        lappend copy $line
    }
    return [list [vector_safe [join $copy \n]] $split_error]
}

# TOP CELL DRIVES
# Sources for the top cell's inputs from the waves of sequence_waves, the
# two bias references and a capacitor on every bus, with the deck node of
# each port. Without selects every CSEL and CB sits at 0 V, so nothing is
# read and the hold nodes are never shorted.
proc top_drives {waves references bus_cap {selects 1}} {
    set lines [list "vdd vdd 0 {vdd}" \
        "vpix vddpix 0 [pwl [dict get $waves vddpix]]" \
        "vhold hold 0 [pwl [dict get $waves hold]]" \
        "iibias vdd ibias [dict get $references load]" \
        "iibus ibus 0 [dict get $references bus]"]
    foreach name {shr shs} {
        lappend lines "v$name $name 0 [pwl [dict get $waves $name]]"
    }
    set nodes [dict create vdd vdd vddpix vddpix vss 0 ibias ibias ibus ibus shr shr shs shs hold hold cb 0]
    if {$selects} {
        lappend lines "vcb cb 0 [pwl [dict get $waves cb]]"
        dict set nodes cb cb
    }
    for {set index 0} {$index < 4} {incr index} {
        foreach name {sel rst tx csel} {
            if {$name eq "csel" && !$selects} {
                dict set nodes $name\[$index\] 0
                continue
            }
            lappend lines "v$name$index $name$index 0 [pwl [dict get $waves $name$index]]"
            dict set nodes $name\[$index\] $name$index
        }
    }
    foreach port {outr_b outs_b outr_t outs_t} {
        lappend lines "c$port $port 0 $bus_cap"
        dict set nodes $port $port
    }
    return [list $lines $nodes]
}

# FRAMES
# A warm-up row with a flush of its own comes first and is not judged,
# because the first row after the DC solution reads 2 to 3 mV under the
# same row a frame later. It runs the whole row, CB and both reads
# included. Returns the sequence, the frame starts and the end of the last
# row, in us.
proc frame_sequence {frames lead_us} {
    global timing
    set row_us [dict get $timing row_us]
    set sequence [list [dict create start 0.0 row 0 stretch ""]]
    set starts {}
    for {set frame 0} {$frame < $frames} {incr frame} {
        set start [expr {$row_us + $lead_us + $frame * (4 * $row_us + $lead_us)}]
        lappend starts $start
        for {set row 0} {$row < 4} {incr row} {
            lappend sequence [dict create start [expr {$start + $row * $row_us}] row $row stretch ""]
        }
    }
    return [list $sequence $starts [expr {[dict get [lindex $sequence end] start] + $row_us}]]
}

# Moment of a column's first or crowbar read in a row of the sequence,
# before_us ahead of the end of its CSEL window, in s
proc read_moment {row column before_us {read first}} {
    lassign [read_window $row $column $read 0.0] start stop
    return [at [expr {$stop - $before_us}]]
}

# Both moments of a column's reads in a row, as the reads files give them
proc read_moments {row column before_us} {
    return [lmap read {first crowbar} {format %.7e [read_moment $row $column $before_us $read]}]
}

# Light of a row from the end of its frame's flush to its TX edge, in us
proc exposure {row frame_start} {
    set from [expr {$frame_start + [lindex [window flush] 1]}]
    lassign [sequence_window $row tx 0.0] to
    return [list $from $to]
}

# WINDOW CHECKS
# Windows of a PWL wave where it is not at 0 V, as {start stop} from the
# start of the rising edge to the end of the falling one. A wave that ends
# high has no end to judge and fails.
proc high_windows {points} {
    set windows {}
    set low_time ""
    set high 0
    foreach {time level} $points {
        set is_high [expr {!([string is double -strict $level] && $level == 0)}]
        if {$is_high && !$high} {
            if {$low_time eq ""} {
                error "the wave starts high at $time s"
            }
            set start $low_time
        } elseif {!$is_high && $high} {
            lappend windows [list $start $time]
        }
        if {!$is_high} {
            set low_time $time
        }
        set high $is_high
    }
    if {$high} {
        error "the wave ends high"
    }
    return $windows
}

# Time that two lists of windows in s overlap, summed over every pair.
# Windows that only touch can differ by rounding, so an overlap under 1 fs
# counts as none. The first reads of columns 2 and 3 end exactly where CB
# starts to rise.
proc overlap_time {windows others} {
    set total 0.0
    foreach window $windows {
        lassign $window start stop
        foreach other $others {
            lassign $other from to
            set piece [expr {min($stop, $to) - max($start, $from)}]
            if {$piece > 1e-15} {
                set total [expr {$total + $piece}]
            }
        }
    }
    return $total
}

# The parts of the windows outside every one of the cuts
proc windows_outside {windows cuts} {
    foreach cut $cuts {
        lassign $cut from to
        set pieces {}
        foreach window $windows {
            lassign $window start stop
            if {$to <= $start || $from >= $stop} {
                lappend pieces $window
                continue
            }
            if {$from > $start} {
                lappend pieces [list $start $from]
            }
            if {$to < $stop} {
                lappend pieces [list $to $stop]
            }
        }
        set windows $pieces
    }
    return $windows
}

# Each CB window must hold exactly one read of every column, and each
# column must have one read outside CB for every CB window. Returns the
# least time from CB being up to a crowbar read's start, and from the end
# of a crowbar read to CB's falling edge, in s and rounded to 1 fs as the
# overlaps are.
proc crowbar_margins {cb reads edge_s} {
    set lead ""
    set tail ""
    dict for {column windows} $reads {
        set outside 0
        foreach window $windows {
            if {[overlap_time [list $window] $cb] == 0} {
                incr outside
            }
        }
        if {$outside != [llength $cb]} {
            error "column $column has $outside reads outside CB for [llength $cb] CB windows"
        }
        foreach window $cb {
            lassign $window up down
            set inside {}
            foreach read $windows {
                if {[overlap_time [list $read] [list $window]] > 0} {
                    lappend inside $read
                }
            }
            if {[llength $inside] != 1} {
                error "the CB window at [format %.4g [expr {$up * 1e6}]] us holds [llength $inside] reads of column $column"
            }
            lassign [lindex $inside 0] start stop
            set before [expr {round(($start - $up - $edge_s) * 1e15) * 1e-15}]
            set after [expr {round(($down - $edge_s - $stop) * 1e15) * 1e-15}]
            if {$lead eq "" || $before < $lead} {
                set lead $before
            }
            if {$tail eq "" || $after < $tail} {
                set tail $after
            }
        }
    }
    if {$lead eq ""} {
        error "no crowbar read to judge"
    }
    return [list $lead $tail]
}

# The readout bench's checks of the waves it drives, in s: the time that
# any CSEL window overlaps SHR or SHS, the time that CB does so outside the
# precharge windows of the sequence's rows, and the margins of the crowbar
# reads inside CB.
proc sequence_checks {waves rows} {
    global edge
    set samples [concat [high_windows [dict get $waves shr]] [high_windows [dict get $waves shs]]]
    set overlap 0.0
    set reads {}
    foreach column {0 1 2 3} {
        set windows [high_windows [dict get $waves csel$column]]
        dict set reads $column $windows
        set overlap [expr {$overlap + [overlap_time $windows $samples]}]
    }
    set precharges [lmap row $rows {
        lassign [sequence_window $row precharge 0.0] start stop
        list [at $start] [at [expr {$stop + $edge}]]
    }]
    set cb [high_windows [dict get $waves cb]]
    lassign [crowbar_margins $cb $reads [expr {$edge * 1e-6}]] lead tail
    return [dict create csel_overlap $overlap cb_overlap [overlap_time [windows_outside $cb $precharges] $samples] \
        crowbar_lead $lead crowbar_tail $tail]
}

# BIAS CHAIN
# The NBIAS filter chain from NREF with its gate capacitors, the IBUS
# reference diode on PBIAS and the loads of both bus lines, as kit devices
# at the sizing code's sizes. Every instance and node name ends in suffix.
proc bias_chain {filter bus_load suffix} {
    set resistor [dict get $filter resistor]
    set capacitor [dict get $filter capacitor]
    lassign [filter_capacitor $capacitor] device rail
    set lines {}
    set count [dict get $resistor count]
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? "nref$suffix" : "nf[expr {$index - 1}]$suffix"}]
        set to [expr {$index == $count ? "nbias$suffix" : "nf$index$suffix"}]
        lappend lines "xfilter_r$index$suffix $from vdd $to 0 sky130_fd_pr__nfet_g5v0d10v5 w=[dict get $resistor w] l=[dict get $resistor l]"
    }
    for {set index 1} {$index <= [dict get $capacitor count]} {incr index} {
        lappend lines "xfilter_c$index$suffix $rail nbias$suffix $rail $rail sky130_fd_pr__$device w=[dict get $capacitor w] l=[dict get $capacitor l]"
    }
    lappend lines "xbuffer_reference$suffix pbias$suffix pbias$suffix vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=[dict get $bus_load reference_w] l=[dict get $bus_load l]"
    foreach bus {outr outs} {
        for {set index 1} {$index <= [dict get $bus_load fingers]} {incr index} {
            lappend lines "xbus_${bus}_$index$suffix $bus$suffix pbias$suffix vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=[dict get $bus_load w] l=[dict get $bus_load l]"
        }
    }
    return $lines
}

# NBIAS filter capacitor as the benches draw it: the kit device and the
# rail its channel and body sit on, VSS for an nfet gate and VDD for a pfet.
proc filter_capacitor {capacitor} {
    set device [dict get $capacitor device]
    switch -glob -- $device {
        nfet_* {return [list $device 0]}
        pfet_* {return [list $device vdd]}
        default {fail "the NBIAS filter capacitor is a $device, neither an nfet nor a pfet"}
    }
}

# The top cell with the listed inner nets brought out as ports after its
# own, which must be the ones that the top-level benches drive.
proc top_copy {netlist probes} {
    lassign [probed_copy [flat_netlist $netlist meadow_top] meadow_top $probes meadow_top_probed] ports text
    set expected {vdd vddpix vss ibias ibus sel[0] sel[1] sel[2] sel[3] rst[0] rst[1] rst[2] rst[3]
        tx[0] tx[1] tx[2] tx[3] shr shs hold cb csel[0] csel[1] csel[2] csel[3] outr_b outs_b outr_t outs_t}
    if {[lrange $ports 0 end] ne [lrange $expected 0 end]} {
        error "the meadow_top ports are [string toupper $ports], not the [llength $expected] that the bench drives"
    }
    return [list $ports $text]
}

# Each cell of the dict gets its probed copy as text, and as order its
# ports followed by the probed nets. The copy's ports must be exactly the
# ones the bench drives.
proc cell_copies {netlist cells} {
    dict for {cell settings} $cells {
        if {[catch {probed_copy $netlist $cell [dict get $settings nets] [dict get $settings copy]} result]} {
            fail $result
        }
        lassign $result ports text
        foreach port $ports {
            if {$port ni [dict get $settings ports]} {
                fail "the $cell has a port [string toupper $port] that the bench does not drive"
            }
        }
        foreach port [dict get $settings ports] {
            if {$port ni $ports} {
                fail "the $cell has no port [string toupper $port]"
            }
        }
        dict set cells $cell order [concat $ports [dict get $settings nets]]
        dict set cells $cell text $text
    }
    return $cells
}

# ngspice reads nf[22] in a vector name as an index, so bracketed nets
# are spelt nf_22 in a bench's copy. Decks connect ports by position.
proc vector_safe {text} {
    regsub -all {\[([0-9]+)\]} $text {_\1} text
    return $text
}

# RUNS
# A deck FILE.sp in the work folder logs to FILE.log and writes FILE.txt.
proc simulate {file} {
    global work
    file delete -force [file join $work [file rootname $file].txt] [file join $work [file rootname $file].log]
    set status [catch {exec ngspice -b [file join $work $file] >& [file join $work [file rootname $file].log]} message]
    return [run_verdict $file $status $message]
}

# Decks run side by side, one ngspice thread each. A pipeline opened for
# writing lets its output go to the log, and close waits for it.
proc simulate_together {files} {
    global work
    set channels {}
    foreach file $files {
        set log [file join $work [file rootname $file].log]
        file delete -force [file join $work [file rootname $file].txt] $log
        lappend channels [open |[list ngspice -b [file join $work $file] >& $log] w]
    }
    set tables {}
    foreach file $files channel $channels {
        set status [catch {close $channel} message]
        lappend tables [run_verdict $file $status $message]
    }
    return $tables
}

proc run_verdict {file status message} {
    global work
    set log [file join $work [file rootname $file].log]
    set data [file join $work [file rootname $file].txt]
    set text ""
    if {[file exists $log]} {
        set text [read_text $log]
    }
    set pattern {(?im)^\s*(error|fatal)\M.*$|timestep too small|simulation\(s\) aborted|undefined parameter|unable to open|no such vector|could not find.*$}
    if {[regexp $pattern $text found]} {
        fail "ngspice stopped on $file ([string trim $found]); see $log"
    }
    if {$status} {
        fail "ngspice failed on $file: [lindex [split $message \n] 0]"
    }
    if {![file exists $data]} {
        fail "ngspice wrote no [file tail $data]; see $log"
    }
    return $data
}

# OPERATING POINT
# On the whole top cell ngspice finds no operating point at gmin 1e-15, not
# even from .nodeset values, and a transient that starts from its failed
# attempt holds NBIAS near 4 V for longer than the filter's 60 us time
# constant. The circuit is solved first at gmin 1e-12, and every node
# voltage of that solution is returned as .ic lines, from which the real
# transient starts with uic and runs at 1e-15.
proc operating_conditions {name circuit} {
    global work
    set raw [file join $work $name.raw]
    file delete -force $raw
    write_text [file join $work $name.sp] [join [concat $circuit [list .control "set num_threads=1" \
        "option gmin=1e-12" op "set filetype=ascii" "write $raw" quit .endc .end]] \n]
    set log [file join $work $name.log]
    set status [catch {exec ngspice -b [file join $work $name.sp] >& $log} message]
    if {$status || ![file exists $raw]} {
        fail "ngspice found no operating point for $name at gmin 1e-12; see $log"
    }
    if {[regexp {(?i)stepping failed|timestep too small} [read_text $log]]} {
        fail "ngspice did not converge on $name at gmin 1e-12; see $log"
    }
    return [conditions_from_raw [read_text $raw] $raw]
}

proc conditions_from_raw {text what} {
    set lines [split $text \n]
    set names {}
    set values {}
    set section ""
    foreach line $lines {
        if {[regexp {^(Variables|Values):} $line -> section]} continue
        if {$section eq "Variables" && [regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name type]} {
            lappend names [list $name $type]
        } elseif {$section eq "Values"} {
            foreach word [regexp -all -inline {\S+} $line] {
                if {[string is double -strict $word]} {
                    lappend values $word
                }
            }
        }
    }
    # the first value of the point is its index
    set values [lrange $values 1 end]
    if {$names eq "" || [llength $values] != [llength $names]} {
        fail "$what holds [llength $names] names and [llength $values] values"
    }
    set settings {}
    foreach item $names value $values {
        lassign $item name type
        if {$type ne "voltage" || [string first # $name] >= 0} continue
        regexp {^v\((.*)\)$} $name -> name
        if {![string is double -strict $value] || $value in {nan inf -inf}} {
            fail "$what holds $value for $name"
        }
        lappend settings "v($name)=[format %.6g $value]"
    }
    if {$settings eq ""} {
        fail "$what holds no node voltage"
    }
    set result {}
    for {set index 0} {$index < [llength $settings]} {incr index 16} {
        lappend result ".ic [join [lrange $settings $index [expr {$index + 15}]]]"
    }
    return $result
}

proc post {script arguments} {
    return [dict create {*}[post_pairs $script $arguments]]
}

# The figures as a list of names and values, where one name may come more
# than once.
proc post_pairs {script arguments} {
    global root
    if {[catch {exec python3 [file join $root benches $script] {*}$arguments 2>@1} output]} {
        fail "post-processing failed: $output"
    }
    set found {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "post-processing printed an unreadable line: $line"
        }
        lappend found $name $value
    }
    return $found
}

# SWITCHES
# The 5 V transistors of a cell copy, found by the ports and probed nets
# that reach them, which an extracted netlist keeps.
proc kit_device {words} {
    set model [lindex $words 5]
    if {[string index [lindex $words 0] 0] ne "x" || ![regexp {^sky130_fd_pr__([np]fet)_g5v0d10v5$} $model -> type]} {
        return ""
    }
    return $type
}

# Kit transistors of one type in a netlist text. Conditions are gate NETS
# (gated by one of them), between PAIRS (a channel from one net of a pair
# to the other) and apart NETS (no channel end on any of them). Returns the
# devices that meet all of them and the pairs that none of them joins.
proc find_devices {text type conditions} {
    set found {}
    set joined {}
    foreach line [split $text \n] {
        set words [device_words $line]
        if {[kit_device $words] ne $type} continue
        lassign $words name drain gate source
        set pair ""
        set kept 1
        dict for {condition nets} $conditions {
            switch -- $condition {
                gate {set kept [expr {$kept && $gate in $nets}]}
                apart {set kept [expr {$kept && $drain ni $nets && $source ni $nets}]}
                between {
                    set pair [lsearch -inline -exact [lmap ends $nets {lsort $ends}] [lsort [list $drain $source]]]
                    set kept [expr {$kept && $pair ne ""}]
                }
                default {error "unknown device condition $condition"}
            }
        }
        if {$kept} {
            lappend found $name
            lappend joined $pair
        }
    }
    set missing {}
    if {[dict exists $conditions between]} {
        foreach ends [dict get $conditions between] {
            if {[lsort $ends] ni $joined} {
                lappend missing $ends
            }
        }
    }
    return [dict create found $found missing $missing]
}

proc condition_text {conditions missing} {
    set words {}
    dict for {condition nets} $conditions {
        set names [string toupper [join $nets /]]
        switch -- $condition {
            gate {lappend words "its gate on $names"}
            apart {lappend words "no channel end on $names"}
            between {
                set pairs [expr {$missing eq "" ? $nets : $missing}]
                lappend words "its channel [join [lmap ends $pairs {string cat "from " [join [lmap net $ends {string toupper $net}] { to }]}] { and }]"
            }
        }
    }
    return [join $words { and }]
}

# DEVICE VOLTAGES
# The 5 V transistors and photodiodes of one instance of a netlist copy, as
# {name kind node ...} with drain, gate, source and bulk, or anode and
# cathode. A port takes the deck's node, in the order of the instance line,
# and an inner net the instance's own (xpix.fd). Ground is 0. A kit device
# of any other kind but the MIM capacitor fails, so that none is passed over.
proc device_terminals {instance text cell nodes} {
    lassign [subcircuit $text $cell] ports body
    if {[llength $nodes] != [llength $ports]} {
        error "the $cell instance $instance has [llength $nodes] nodes for [llength $ports] ports"
    }
    set kinds {
        sky130_fd_pr__nfet_g5v0d10v5 {nfet 4}
        sky130_fd_pr__pfet_g5v0d10v5 {pfet 4}
        sky130_fd_pr__diode_pw2nd_05v5 {diode 2}
    }
    set devices {}
    foreach line $body {
        set words [device_words $line]
        if {[string index [lindex $words 0] 0] ne "x"} continue
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string match sky130_fd_pr__* $word]} {
                set model $word
                break
            }
        }
        if {$model eq "sky130_fd_pr__cap_mim_m3_1"} continue
        if {![dict exists $kinds $model]} {
            error "the $cell holds [lindex $words 0] of [expr {$model eq "" ? "no kit model" : $model}], whose voltages the bench does not judge"
        }
        lassign [dict get $kinds $model] kind count
        set terminals {}
        foreach net [lrange $words 1 $count] {
            set index [lsearch -exact $ports $net]
            if {$index >= 0} {
                lappend terminals [lindex $nodes $index]
            } else {
                lappend terminals $instance.$net
            }
        }
        lappend devices [list $instance.[lindex $words 0] $kind {*}$terminals]
    }
    if {$devices eq ""} {
        error "the $cell holds no 5 V transistor or photodiode"
    }
    return $devices
}

# Writes the device list for voltages.py and returns the vectors that the
# deck must write for it.
proc device_map {file devices} {
    set nodes {}
    set lines {}
    foreach device $devices {
        lappend lines [join $device]
        foreach node [lrange $device 2 end] {
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    write_text $file [join $lines \n]
    return [lmap node $nodes {string cat v( $node )}]
}

# The highest voltage across any device of DEVICES (a list written by
# device_map) in the run's NAME_voltages.txt, from the end of the flush on,
# before which FD holds whatever the DC solution left on it. The report
# goes to NAME_voltage.txt, and voltage_report returns it.
proc device_voltage {name devices} {
    global work flush_end edge
    return [post voltages.py [list --data [file join $work ${name}_voltages.txt] \
        --devices [file join $work $devices] --report [file join $work ${name}_voltage.txt] \
        --start [at [expr {$flush_end + $edge}]]]]
}

proc voltage_report {name} {
    global work
    return [string trim [read_text [file join $work ${name}_voltage.txt]]]
}
