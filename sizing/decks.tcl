package require Tcl 8.6

# SCHEMATIC SIZES
# Pixel device sizes are read from the pixel schematic, which owns them.
proc sizing::schematic_devices {file names} {
    if {![file readable $file]} {
        fail "the schematic $file is missing"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set devices {}
    foreach name $names {
        set pattern "\\\{name=$name\n(\[^\\\}\]*)\\\}"
        if {![regexp $pattern $text -> body]} {
            fail "$file has no device $name"
        }
        set device {}
        foreach key {W L model} {
            if {![regexp -line "^$key=(\\S+)\$" $body -> value]} {
                fail "$name in $file has no $key"
            }
            dict set device $key $value
        }
        dict set devices $name [dict create model [dict get $device model] \
            w [positive [dict get $device W] "W of $name"] l [positive [dict get $device L] "L of $name"]]
    }
    return $devices
}

proc sizing::instance {name nodes model w l} {
    return "x$name [join $nodes] sky130_fd_pr__$model w=$w l=$l"
}

proc sizing::probe {name model field} {
    return "@m.x$name.msky130_fd_pr__$model\[$field\]"
}

proc sizing::echo {name expression} {
    return [list "let $name = $expression" "echo \"$name = \$&$name\""]
}

proc sizing::header {title library section temp options} {
    return [list "* $title" ".lib \"$library\" $section" ".option $options" ".temp $temp"]
}

# CORNER DECK
# One run per corner, because each run spends most of its time reading the
# kit's models. The control block finds the soft reset level first and moves
# FD to the lowest level of this corner before the barrier and follower runs,
# since both depend on it. The drain of MTX sits at that lowest FD level,
# because DIBL of the 0.5 um gate moves the barrier by about 45 mV per volt
# of drain.
proc sizing::corner_deck {folder corner settings} {
    dict with settings {}
    set nfet nfet_g5v0d10v5
    set pfet pfet_g5v0d10v5
    set mtx [dict get $pixel MTX]
    set mrst [dict get $pixel MRST]
    set msf [dict get $pixel MSF]
    set msel [dict get $pixel MSEL]
    dict with corner {}

    set lines [header "meadow sizing at $name ($process, $temp C, $vdd V)" $library $process $temp $options]
    lappend lines "vdd vdd 0 $vdd"

    # soft reset level
    lappend lines "vrst reset 0 3.0" \
        [instance rst {vdd vdd reset 0} $nfet [dict get $mrst w] [dict get $mrst l]]

    # barrier at VTXH, and the gate that puts it the margin under FD
    lappend lines "vfd fd 0 2.4" "vtxh txh 0 $vtxh" "vpd pd 0 1.0" \
        [instance tx {fd txh pd 0} $nfet [dict get $mtx w] [dict get $mtx l]] \
        "vgate gate 0 $vtxh" "vpdsweep pdsweep 0 1.0" \
        [instance txsweep {fd gate pdsweep 0} $nfet [dict get $mtx w] [dict get $mtx l]]

    # followers on ideal loads, at the lowest and the reset FD level
    lappend lines "vfdlow fdlow 0 2.4" "vfdhigh fdhigh 0 3.7"
    set followers {}
    foreach level {low high} {
        foreach current $currents {
            set tag ${level}_[expr {[llength $followers] / 3}]
            lappend followers $tag $level $current
            lappend lines \
                [instance sf_$tag [list vdd fd$level source_$tag 0] $nfet [dict get $msf w] [dict get $msf l]] \
                [instance sel_$tag [list source_$tag vdd col_$tag 0] $nfet [dict get $msel w] [dict get $msel l]] \
                "iload_$tag col_$tag 0 dc $current ac 1"
        }
    }

    # followers on the line load mirror
    lappend lines "iref vdd ref $reference_current" \
        [instance ref {ref ref 0 0} $nfet [dict get $load reference_w] [dict get $load l]]
    foreach level {low high} {
        lappend lines \
            [instance sf_m$level [list vdd fd$level source_m$level 0] $nfet [dict get $msf w] [dict get $msf l]] \
            [instance sel_m$level [list source_m$level vdd line_$level 0] $nfet [dict get $msel w] [dict get $msel l]] \
            "vload_$level line_$level drain_$level 0"
        for {set finger 1} {$finger <= [dict get $load fingers]} {incr finger} {
            lappend lines [instance load_${level}_$finger [list drain_$level ref 0 0] $nfet [dict get $load w] [dict get $load l]]
        }
    }

    # line hold, a follower from VDD into the line load
    lappend lines "vclampgate clampgate 0 [expr {$vdd - $hold_drop}]" \
        [instance clamp {vdd clampgate clamp 0} $nfet [dict get $clamp w] [dict get $clamp l]] \
        "vclamp clamp clampdrain 0"
    for {set finger 1} {$finger <= [dict get $load fingers]} {incr finger} {
        lappend lines [instance load_clamp_$finger {clampdrain ref 0 0} $nfet [dict get $load w] [dict get $load l]]
    }

    # NBIAS filter elements at the NBIAS level, from a reference of their own
    set resistor [dict get $filter resistor]
    set capacitor [dict get $filter capacitor]
    lappend lines "ifref vdd fref $reference_current" \
        [instance fref {fref fref 0 0} $nfet [dict get $load reference_w] [dict get $load l]] \
        "vfilter fend fref 0.001" \
        [instance fr {fend vdd fref 0} $nfet [dict get $resistor w] [dict get $resistor l]] \
        "vfgate fgate fref 0 ac 1" \
        [instance fc {0 fgate 0 0} $nfet [dict get $capacitor w] [dict get $capacitor l]]

    # sampling switch at the top of the line range, 1 mV across
    set level [dict get $sample level]
    lappend lines "vhold hold 0 $level" "vholdline holdline 0 [expr {$level + 0.001}]" \
        [instance hold {holdline vdd hold 0} $nfet [dict get $sample w] [dict get $sample l]]

    # column select candidates at the bottom of the bus range, n-well at VDD
    set level [dict get $select level]
    foreach width [dict get $select widths] {
        set tag [string map {. p} $width]
        lappend lines "vbus$tag bus$tag 0 $level" "vbuffer$tag buffer$tag 0 [expr {$level + 0.001}]" \
            [instance select$tag [list bus$tag 0 buffer$tag vdd] $pfet $width [dict get $select l]]
    }

    # CONTROL
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines "dc vrst 2.0 $vdd 0.005" "let reset_current = i(vrst)" \
        "wrdata [file join $folder reset.txt] reset_current" \
        "meas dc measured_reset find v(reset) when reset_current=$reset_end"
    lappend lines {*}[echo reset_level measured_reset]
    if {$reference eq ""} {
        lappend lines {*}[echo lowest_fd $lowest_fd]
    } else {
        lappend lines {*}[echo lowest_fd "$lowest_fd + reset_level - $reference"]
    }
    lappend lines "alter vfd dc = lowest_fd" "alter vfdlow dc = lowest_fd" "alter vfdhigh dc = reset_level" \
        "alter vpdsweep dc = lowest_fd - $margin"

    lappend lines op
    foreach {tag level current} $followers {
        lappend lines {*}[echo col_$tag v(col_$tag)] \
            {*}[echo gm_$tag [probe sf_$tag $nfet gm]] \
            {*}[echo gmbs_$tag [probe sf_$tag $nfet gmbs]]
    }
    foreach level {low high} {
        set terms {}
        for {set finger 1} {$finger <= [dict get $load fingers]} {incr finger} {
            lappend terms [probe load_${level}_$finger $nfet gm]
        }
        lappend lines {*}[echo line_$level v(line_$level)] \
            {*}[echo mirror_$level i(vload_$level)] \
            {*}[echo load_gm_$level [join $terms " + "]] \
            {*}[echo follower_gm_$level [probe sf_m$level $nfet gm]]
    }
    lappend lines {*}[echo hold_ron "0.001 / abs(i(vhold))"] {*}[echo clamp_level v(clamp)] \
        {*}[echo filter_r "0.001 / abs(i(vfilter))"]
    foreach width [dict get $select widths] {
        set tag [string map {. p} $width]
        lappend lines {*}[echo select_ron_$tag "0.001 / abs(i(vbus$tag))"]
    }

    lappend lines "ac lin 1 1 1"
    foreach {tag level current} $followers {
        lappend lines {*}[echo rout_$tag mag(v(col_$tag))]
    }
    lappend lines {*}[echo filter_c "abs(imag(i(vfgate))) / (2 * pi)"]

    lappend lines "dc vpd 0.5 3.5 0.005" "let barrier_current = i(vpd)" \
        "wrdata [file join $folder barrier.txt] v(fd) barrier_current"
    lassign $gate_sweep first last step
    lappend lines "dc vgate $first $last $step" \
        "let gate_current = i(vpdsweep)" "wrdata [file join $folder gate.txt] v(pdsweep) gate_current"
    lassign $clamp_sweep first last step
    lappend lines "dc vclampgate $first $last $step" "wrdata [file join $folder clamp.txt] v(clamp)"
    lappend lines quit .endc .end
    return [list [join $lines \n] $followers]
}

# MISMATCH DECK
# Diode-connected devices at one fixed seed. The pfet wells sit at their
# sources, as in the buffer pair.
proc sizing::mismatch_deck {folder settings} {
    dict with settings {}
    set lines [header "meadow sizing, Vgs mismatch of $count devices each at $mismatch_section" \
        $library $mismatch_section 27 "$options seed=$seed"]
    lappend lines "vdd vdd 0 5.0"
    set vectors {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "in$index vdd n$index $diode_current" \
            [instance n$index [list n$index n$index 0 0] nfet_g5v0d10v5 $diode_size $diode_size] \
            "ip$index p$index 0 $diode_current" \
            [instance p$index [list p$index p$index vdd vdd] pfet_g5v0d10v5 $diode_size $diode_size]
        lappend vectors v(n$index) v(p$index)
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" op \
        "wrdata [file join $folder mismatch.txt] [join $vectors]" quit .endc .end
    return [join $lines \n]
}

# HELD NODE NOISE DECK
# The column held static at one corner: the follower at FD's reset level
# through its select device onto the line, the line load mirror, the line
# capacitor, the sampling switch as its on-resistance and the hold
# capacitor. The .noise run gives the held node's noise over the band, and
# the transient gives its rms from a trnoise source in series with the
# follower and noiseless devices. Only the resistor and the source are
# noisy in a transient.
proc sizing::held_noise_deck {folder settings} {
    dict with settings {}
    set nfet nfet_g5v0d10v5
    set msf [dict get $pixel MSF]
    set msel [dict get $pixel MSEL]
    set lines [header "meadow sizing, held node noise at $name" $library $process $temp $options]
    lappend lines "vdd vdd 0 $vdd" "vfd fd 0 dc $fd ac 1" \
        [instance sf [list vdd fd source 0] $nfet [dict get $msf w] [dict get $msf l]] \
        [instance sel [list source vdd drive 0] $nfet [dict get $msel w] [dict get $msel l]] \
        "vtrn drive line $source" \
        "iref vdd ref $reference_current" \
        [instance ref {ref ref 0 0} $nfet [dict get $load reference_w] [dict get $load l]]
    for {set finger 1} {$finger <= [dict get $load fingers]} {incr finger} {
        lappend lines [instance load$finger {line ref 0 0} $nfet [dict get $load w] [dict get $load l]]
    }
    lappend lines "cline line 0 $line_cap" "rswitch line held $switch" "chold held 0 $hold_cap"
    lappend lines .control "set num_threads=1"
    if {$analysis eq "noise"} {
        lassign $band low high
        lappend lines "noise v(held) vfd dec 20 $low $high" "setplot noise2" {*}[echo held_noise onoise_total]
    } else {
        # Points are stored from the window's start only, at the trnoise
        # step, so a plain mean over the vector is a mean over time. The
        # deviation is taken from the vector, because meas rounds to six
        # digits and the noise is 1e-4 of the level.
        lassign $window from to
        lappend lines "tran $step $to $from $step" \
            "let deviation = v(held) - mean(v(held))" \
            {*}[echo held_noise "sqrt(mean(deviation * deviation))"]
    }
    lappend lines quit .endc .end
    return [join $lines \n]
}

# OFFSET DECK
# gm/I of the buffer follower in both phases, of the standing source and
# of the bus load, each from two operating points 1 % apart in current
# (plots op1 and op2), and the follower's gate capacitance to its source and well with the source
# held by a large capacitor. The follower's fingers stand as one device
# each.
proc sizing::offset_deck {folder settings} {
    dict with settings {}
    set pfet pfet_g5v0d10v5
    set lines [header "meadow sizing, column offset sensitivities at $name" $library $process $temp $options]
    lappend lines "vdd vdd 0 $vdd" "vgate gate 0 dc $hold ac 1"
    set sources {}
    foreach {tag current} [list sample $standing_current read [expr {$standing_current + $bus_current}]] {
        lappend lines "i$tag vdd f$tag $current"
        for {set finger 1} {$finger <= [dict get $buffer fingers]} {incr finger} {
            lappend lines [instance f${tag}_$finger [list 0 gate f$tag f$tag] $pfet [dict get $buffer w] [dict get $buffer l]]
        }
        lappend sources i$tag $current
    }
    lappend lines "vheld fsample held 0" "cheld held 0 1"
    lappend lines "istanding standing 0 $standing_current" \
        [instance standing {standing standing vdd vdd} $pfet [dict get $standing w] [dict get $standing l]]
    lappend lines "ibus bus 0 $bus_current"
    for {set finger 1} {$finger <= [dict get $bus_load fingers]} {incr finger} {
        lappend lines [instance bus_$finger {bus bus vdd vdd} $pfet [dict get $bus_load w] [dict get $bus_load l]]
    }
    lappend sources istanding $standing_current ibus $bus_current
    set nodes {sample fsample read fread standing standing bus bus}

    lappend lines .control "set num_threads=1" op
    foreach {tag node} $nodes {
        lappend lines {*}[echo ${tag}_level v($node)]
    }
    foreach {source current} $sources {
        lappend lines "alter $source dc = [format %.6e [expr {$current * 1.01}]]"
    }
    lappend lines op
    foreach {tag node} $nodes {
        lappend lines {*}[echo ${tag}_gm "ln(1.01) / abs(v($node) - op1.${tag}_level)"]
    }
    foreach {source current} $sources {
        lappend lines "alter $source dc = [format %.6e $current]"
    }
    lappend lines "ac lin 1 1e3 1e3" {*}[echo gate_cap "abs(imag(i(vheld))) / (2 * pi * 1e3)"] quit .endc .end
    return [join $lines \n]
}

# BUFFER CANDIDATES
# Each candidate sits in two columns on one bus line for every bus load
# width, as the top level has them: the follower's fingers in a well tied
# to its source, a standing source, the column select and the bus load
# fingers with 2 pF. Each bus reads its first column (early) in a long
# first window and its second column (late) after the slot gap. The low
# column holds 0 V, as an overexposed signal sample does. The rise bus goes
# from it to the high hold level, the fall bus the other way, and the idle
# bus selects nothing first, as at the start of a row,
# when the bus has floated up on its load since the last row. At the top
# level all bus lines step together and kick the one PBIAS line, so each
# bus here has a PBIAS of its own from a reference of a share of the
# top's width and current, one bus line's worth. No copy's noise reaches
# another. The DC sweep moves the low column's gate from 0 V over the hold
# range while it is selected on the rise bus.
set sizing::buses {rise {low high} fall {high low} idle {high low}}

proc sizing::bus_copy {tag candidate width settings} {
    dict with settings {}
    set pfet pfet_g5v0d10v5
    set lines {}
    foreach {bus gates} $sizing::buses {
        set bias pbias_${tag}_$bus
        lappend lines "iref_${tag}_$bus $bias 0 [format %.6e [expr {$reference_current / $bus_lines}]]" \
            [instance ref_${tag}_$bus [list $bias $bias vdd vdd] $pfet \
                [format %.6g [expr {[dict get $bus_load reference_w] / $bus_lines}]] [dict get $bus_load l]]
        foreach turn {early late} gate $gates {
            set source f_${tag}_${bus}_$turn
            for {set finger 1} {$finger <= [dict get $candidate fingers]} {incr finger} {
                lappend lines [instance buffer_${tag}_${bus}_${turn}_$finger [list 0 $gate $source $source] $pfet \
                    [dict get $candidate w] [dict get $candidate l]]
            }
            lappend lines [instance standing_${tag}_${bus}_$turn [list $source $bias vdd vdd] $pfet \
                    [dict get $standing w] [dict get $standing l]] \
                [instance select_${tag}_${bus}_$turn [list out_${tag}_$bus csel_${bus}_$turn $source vdd] $pfet \
                    [dict get $select w] [dict get $select l]] \
                [instance select_n_${tag}_${bus}_$turn [list out_${tag}_$bus on_${bus}_$turn $source 0] nfet_g5v0d10v5 \
                    [dict get $select_n w] [dict get $select_n l]]
        }
        for {set finger 1} {$finger <= [dict get $bus_load fingers]} {incr finger} {
            lappend lines [instance bus_${tag}_${bus}_$finger [list out_${tag}_$bus $bias vdd vdd] $pfet $width [dict get $bus_load l]]
        }
        lappend lines "cbus_${tag}_$bus out_${tag}_$bus 0 $bus_cap"
    }
    return $lines
}

proc sizing::bus_deck {folder settings} {
    dict with settings {}
    set lines [header "meadow sizing, buffer and bus candidates at $name" $library $process $temp $options]
    lappend lines "vdd vdd 0 $vdd" "vlow low 0 $hold_low" "vhigh high 0 $hold_high"

    # The select pfet is on at 0 V and its nfet at the supply.
    lassign $windows first gap second
    set edge 1e-8
    set off [expr {$first + $gap}]
    set end [expr {$off + $second}]
    foreach {bus gates} $sizing::buses {
        set early [expr {$bus eq "idle" ? $vdd : 0}]
        lappend lines "vcsel_${bus}_early csel_${bus}_early 0 pwl(0 $early [format %.4e $first] $early [format %.4e [expr {$first + $edge}]] $vdd)" \
            "vcsel_${bus}_late csel_${bus}_late 0 pwl(0 $vdd [format %.4e $off] $vdd [format %.4e [expr {$off + $edge}]] 0)"
        foreach turn {early late} {
            lappend lines "eon_${bus}_$turn on_${bus}_$turn 0 vdd csel_${bus}_$turn 1"
        }
    }
    set vectors {}
    set outputs {}
    foreach pair $pairs {
        lassign $pair tag index width
        lappend lines {*}[bus_copy $tag [lindex $candidates $index] $width $settings]
        foreach {bus gates} $sizing::buses {
            lappend outputs v(out_${tag}_$bus)
        }
        lappend vectors v(out_${tag}_rise)
    }

    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran 2n [format %.4e $end] 0 2n" "linearize [join $outputs]" \
        "wrdata [file join $folder steps.txt] [join $outputs]"
    lassign $sweep from to step
    lappend lines "dc vlow $from $to $step" "wrdata [file join $folder gain.txt] [join $vectors]"
    lappend lines quit .endc .end
    return [list [join $lines \n] $off $end]
}

# Noise of each chosen pair of buffer and bus load width. The read copy has
# the gate on a source at the high hold level, the select as its
# on-resistance and the bus load. The track copy has the gate on the hold
# capacitor behind the sampling switch's on-resistance from the line, and
# only the standing source, as between the reads. The sample copy has the
# line as 2 pF behind the follower's output resistance, noiseless, so that
# the held node shows the switch's sampled noise as the line's share
# leaves it with the buffer's gate on the hold capacitor. Each .noise run
# leaves its spectra in the odd-numbered noise plot, which is written as
# ASCII.
proc sizing::buffer_noise_deck {folder settings} {
    dict with settings {}
    set pfet pfet_g5v0d10v5
    set lines [header "meadow sizing, buffer noise at $name" $library $process $temp $options]
    lappend lines "vdd vdd 0 $vdd" "vhigh high 0 dc $hold_high ac 1"
    foreach pair $pairs {
        lassign $pair tag index width
        set candidate [lindex $candidates $index]
        lappend lines "iref_$tag pbias_$tag 0 $reference_current" \
            [instance ref_$tag [list pbias_$tag pbias_$tag vdd vdd] $pfet [dict get $bus_load reference_w] [dict get $bus_load l]] \
            "rline_$tag high held_$tag $switch" "chold_$tag held_$tag 0 $hold_cap"
        foreach phase {read track} gate [list high held_$tag] {
            set source f_${tag}_$phase
            for {set finger 1} {$finger <= [dict get $candidate fingers]} {incr finger} {
                lappend lines [instance buffer_${tag}_${phase}_$finger [list 0 $gate $source $source] $pfet \
                    [dict get $candidate w] [dict get $candidate l]]
            }
            lappend lines [instance standing_${tag}_$phase [list $source pbias_$tag vdd vdd] $pfet \
                [dict get $standing w] [dict get $standing l]]
        }
        lappend lines "rfollower_$tag high line_$tag $follower_resistance noisy=0" "cline_$tag line_$tag 0 $line_cap" \
            "rsample_$tag line_$tag sampled_$tag $switch" "csample_$tag sampled_$tag 0 $hold_cap"
        for {set finger 1} {$finger <= [dict get $candidate fingers]} {incr finger} {
            lappend lines [instance buffer_${tag}_sample_$finger [list 0 sampled_$tag f_${tag}_sample f_${tag}_sample] $pfet \
                [dict get $candidate w] [dict get $candidate l]]
        }
        lappend lines [instance standing_${tag}_sample [list f_${tag}_sample pbias_$tag vdd vdd] $pfet \
            [dict get $standing w] [dict get $standing l]]
        lappend lines "rselect_$tag f_${tag}_read out_$tag $select_resistance"
        for {set finger 1} {$finger <= [dict get $bus_load fingers]} {incr finger} {
            lappend lines [instance bus_${tag}_$finger [list out_$tag pbias_$tag vdd vdd] $pfet $width [dict get $bus_load l]]
        }
        lappend lines "cbus_$tag out_$tag 0 $bus_cap"
    }

    lappend lines .control "set num_threads=1" "set sqrnoise" "set filetype=ascii" op
    foreach pair $pairs {
        lassign $pair tag index
        set terms {}
        for {set finger 1} {$finger <= [dict get [lindex $candidates $index] fingers]} {incr finger} {
            foreach field {cgs cgb} {
                lappend terms "abs([probe buffer_${tag}_track_$finger $pfet $field])"
            }
        }
        lappend lines {*}[echo gate_cap_$tag [join $terms " + "]]
    }
    set plot 1
    foreach pair $pairs {
        lassign $pair tag
        foreach phase {read track sample} output [list v(out_$tag) "v(f_${tag}_track,held_$tag)" v(sampled_$tag)] {
            lappend lines "noise $output vhigh dec 20 [join $band] 1" "setplot noise$plot" \
                "write [file join $folder noise_${tag}_$phase.raw]"
            incr plot 2
        }
    }
    lappend lines quit .endc .end
    return [join $lines \n]
}
