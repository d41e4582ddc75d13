package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
source [file join $root sizing decks.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh sizing/size.tcl OUTPUT_FOLDER"
    exit 2
}
set output [file normalize [lindex $argv 0]]

# ASSUMPTIONS
set line_cap 2e-12                      ;# column line, as in every bench
set hold_target 1e-12
set hold_unit 5.44                      ;# um, square cap_mim_m3_1 unit
set hold_units 16
set step 1.1                            ;# V on the line after a full-scale transfer
set settle_error 1e-3
set settle_window 2e-6                  ;# each sample keeps this much
set nominal_current 8e-6
set bias_window {5e-6 10e-6}
set fault_current 0.8e-6                ;# load mirror output W cut to a tenth
set reference_current 1e-6
set lowest_fd_tt 2.4                    ;# pixel testbench at tt, full-scale charge
set fd_cap 8.2e-15                      ;# pixel testbench at tt
set full_scale_electrons 73600
set cg_col 14.7e-6                      ;# V per electron at the column line
set slope_factor 1.5                    ;# weak-inversion n of the reset device
set barrier_margin 0.2
set shr_clamp_margin 0.4                ;# V, of which RST's fall takes about 0.17
set dark_offset_limit 1.0e-3            ;# V sigma, the specification's dark offset rows
set select_limit 1000.0                 ;# ohm
set options "gmin=1e-15"
set seed 1

# A barrier current of 1 pA moves FD (8.2 fF) by 0.12 mV over the 1 us TX
# pulse, a tenth of the settling error, so FD sees the barrier as closed.
set barrier_current 1e-12

set corners {
    tt         {process tt temp 27  vdd 5.0 locked 1}
    ss_hot     {process ss temp 85  vdd 5.0 locked 1}
    ff_cold    {process ff temp -40 vdd 5.0 locked 1}
    ff_hot_low {process ff temp 85  vdd 4.5 locked 0}
}

# Ten unit output fingers, so that a fault can leave one (a tenth), and a
# wider reference finger at the top level sets the 1:8 ratio.
set load {device nfet_g5v0d10v5 w 0.42 l 8 fingers 10 reference_w 0.525}
set sample {device nfet_g5v0d10v5 w 2.0 l 0.5 level 2.2}        ;# top of the line range
set clamp {device nfet_g5v0d10v5 w 2.0 l 0.5}                   ;# line hold from VDD
# The bus loads and the standing sources copy the IBUS reference at one
# length. L is 16 um, the longest that still draws both standing sources
# in the column's 20 um pitch, because in strong inversion the current
# mismatch falls as 1/L whatever the width.
# The IBUS reference runs at ten times the standing current in a
# reference ten times as wide, because a bus step kicks PBIAS through the
# bus loads' gate overlap, and a 0.5 uA reference in strong inversion took
# microseconds to bring it back, which moved the bus by millivolts at the
# read. The bus load finger width is chosen below.
set bus_load {device pfet_g5v0d10v5 w 0.42 l 16 fingers 10 reference_w 4.2}
set standing {device pfet_g5v0d10v5 w 0.42 l 16}
# At 5 uA a bus that an overexposed column had left near 1.15 V came up
# to a dark column's level 1.6 to 3 mV short at the read, at ss 85 C, so
# the reference takes 6 uA and each standing source 0.6 uA.
set bus_reference_current 6e-6          ;# into IBUS

# NBIAS FILTER
# A chain of long nfets with their gates at VDD in series, into nfet gate
# capacitors with their channels at VSS. The limit is the plan's 10 kHz.
# Capacitors to VDD put VDD's ripple on NBIAS above the pole, and the
# line loads then turned 50 mV at 10 kHz into 18 mV at the output.
set filter {resistor {device nfet_g5v0d10v5 w 0.42 l 20 count 24}
    capacitor {device nfet_g5v0d10v5 w 100 l 20 count 2}}
set filter_limit 10e3
set trnoise_step 1e-9
set trnoise_window {5e-6 55e-6}         ;# s, after the line has settled
set clamp_sweep {2.0 5.0 0.005}                                 ;# HOLD level, for the lowest that clamps
set select {device pfet_g5v0d10v5 l 0.5 level 2.1 widths {2 4 6 8 10 12 16 20 24 32 40}}
# The nfet beside each select pfet passes the bus below about 1.5 V, where
# the pfet, its well at VDD, no longer carries the bus current.
set select_n {device nfet_g5v0d10v5 w 2.0 l 0.5}
# Buffer candidates per finger, two fingers per device in two rows (AB
# over BA), each finger in a well tied to its source.
# Fingers at L 5 um (5, 10, 20 and the old 100 um) took 0.83 to 1.15 us
# to settle in a run of 2026-12-23 and are left out.
set buffer_candidates {{w 5 l 1} {w 10 l 1} {w 20 l 1} {w 5 l 2} {w 10 l 2} {w 20 l 2}}
set buffer_fingers 2
set buffer_rows 2
set buffer_flatness 0.97                ;# least over greatest gain across the hold range
set buffer_noise_share 1.02
# An overexposed pixel holds the clamp level on HR and about 0 V on HS.
# Below about 1.5 V at 85 C the column select, its well at VDD, no longer
# passes the bus current, so the bus stops following the follower. The
# swing from the clamp down to 0 V must still beat the designed swing
# from the line's reset level to its lowest level, with margin for the
# dark offset, or the pixel reads under full scale.
set buffer_overexposed 1.05
set bus_widths {0.42 0.63}              ;# bus load finger widths
set bus_cap 2e-12
set bus_lines 4                         ;# on one PBIAS at the top level
set bus_settle_error 1e-4
set read_before 0.05                    ;# us, the benches read this long before CSEL falls
set noise_band {1 1e10}
# The crowbar switch's noise reaches the read through the bus's pole, in
# the ratio of that pole to the switch's own with the two hold capacitors
# in series, so the switch is four times the sampling switch's width.
set crowbar {device nfet_g5v0d10v5 w 8.0 l 0.5}
set mismatch {count 200 diode_current 2e-6 diode_size 10 mismatch_section tt_mm}

# REPORT
set report {}
set failures {}

proc say {args} {
    lappend ::report [join $args]
}

proc table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    foreach row [linsert $rows 0 $header] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        say [string trimright [join $cells "  "]]
    }
    say
}

# A failed check at a locked corner stops the run at the end. The crossing
# is printed with its verdict and gates nothing.
proc verdict {pass what {locked 1}} {
    if {!$locked} {
        return "[expr {$pass ? "pass" : "fail"}] (crossing)"
    }
    if {!$pass} {
        lappend ::failures $what
        return fail
    }
    return pass
}

proc micro {value {digits 3}} {
    format %.${digits}f [expr {$value * 1e6}]
}

file mkdir $output
file delete -force [file join $output sizes.tcl]
set status [catch {
    # INPUTS
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        sizing::fail "PDK_ROOT is not set"
    }
    set library [sizing::library $env(PDK_ROOT)]
    set timing [source [file join $root sizing timing.tcl]]
    set vtxh [sizing::positive [dict get $timing vtxh] "VTXH of the row timing"]
    set hold_drop [sizing::positive [dict get $timing hold_drop] "HOLD drop under VDD of the row timing"]
    set clamp_drop [sizing::positive [dict get $timing clamp_drop] "HOLD drop under VDD in the reset sample of the row timing"]
    lassign [sizing::pick least [dict create shr [dict get $timing shr width] shs [dict get $timing shs width]]] name window
    set window [expr {$window * 1e-6}]

    # ROW TABLE
    set rows {}
    foreach check [sizing::row_checks $timing [expr {$settle_window * 1e6}]] {
        lassign $check what value limit pass
        lappend rows [list $what [format %.2f $value] [format %.2f $limit] [verdict $pass "row table: $what"]]
    }
    say "Row table checks, times in us from the SEL edge (a HOLD release is read in the next row)"
    table {check time limit verdict} $rows

    # FD resets softly from the end of the VDDPIX pulse to the end of RST.
    lassign [sizing::window_times $timing rst] rst_start rst_end
    lassign [sizing::window_times $timing pulse] pulse_start pulse_end
    set edge [dict get $timing edge_us]
    set reset_width [expr {($rst_end - $pulse_end - $edge) * 1e-6}]
    lassign [sizing::window_times $timing hold] hold_start hold_end
    set release [expr {$hold_end + $edge - [dict get $timing row_us]}]
    set pixel [sizing::schematic_devices [file join $root xschem pixel.sch] {MTX MRST MSF MSEL}]
    dict for {name device} $pixel {
        if {[dict get $device model] ne "nfet_g5v0d10v5"} {
            sizing::fail "$name of the pixel schematic is [dict get $device model], not nfet_g5v0d10v5"
        }
    }
    set work [file join $output work]
    file delete -force $work
    file mkdir $work

    # KT/C
    set rows {}
    foreach kelvin {300 358} {
        set single [sizing::ktc $hold_target $kelvin]
        lappend rows [list $kelvin [micro $single 2] [micro [expr {sqrt(2.0) * $single}] 2]]
    }
    say "kT/C of one 1 pF hold capacitor and of the CDS difference"
    table {"T (K)" "one (uV rms)" "differential (uV rms)"} $rows

    # HOLD CAPACITOR
    set rows {}
    foreach corner {nom low high} {
        set capacitance [sizing::mim_capacitance $hold_unit $hold_unit $hold_units [sizing::mim_parameters $library $corner]]
        if {$corner eq "nom"} {
            set hold_cap $capacitance
        }
        lappend rows [list $corner [format %.2f [expr {$capacitance * 1e15}]] \
            [format %+.3f [expr {($capacitance / $hold_target - 1) * 100}]]]
    }
    say "Hold capacitor of $hold_units units of $hold_unit x $hold_unit um against 1.00 pF"
    table {"cap corner" "C (fF)" "error (%)"} $rows

    # CORNER RUNS
    # The typical corner runs first, because the others place their lowest FD
    # level by their reset level against the typical one.
    set currents [list $fault_current [lindex $bias_window 0] $nominal_current]
    set settings [dict create library $library options $options vtxh $vtxh pixel $pixel \
        currents $currents reference_current $reference_current load $load sample $sample \
        select $select lowest_fd $lowest_fd_tt margin $barrier_margin gate_sweep {1.8 4.0 0.005} \
        clamp $clamp hold_drop $hold_drop clamp_sweep $clamp_sweep filter $filter]
    set results {}
    set reference ""
    dict for {name corner} $corners {
        set folder [file join $work $name]
        file mkdir $folder
        set thermal [expr {$sizing::boltzmann * ([dict get $corner temp] + $sizing::celsius) / $sizing::electron}]
        set reset_end [expr {$fd_cap * $slope_factor * $thermal / $reset_width}]
        dict set settings reset_end [format %.4e $reset_end]
        dict set settings reference $reference
        lassign [sizing::corner_deck $folder [dict merge $corner [list name $name]] $settings] deck followers
        set file [file join $folder corner.sp]
        set handle [open $file w]
        puts $handle $deck
        close $handle
        set text [sizing::simulate $file]
        dict set results $name [sizing::corner_result $folder $text $followers [dict create \
            reset_end $reset_end barrier_current $barrier_current thermal $thermal margin $barrier_margin \
            select_widths [dict get $select widths] reference $reference lowest_fd_tt $lowest_fd_tt \
            clamp_gate [expr {[dict get $corner vdd] - $clamp_drop}]]]
        if {$reference eq ""} {
            set reference [dict get $results $name reset_level]
        }
    }
    set locked [dict filter $corners script {name corner} {dict get $corner locked}]

    # TX BARRIER
    set rows {}
    set margins {}
    set highest {}
    dict for {name corner} $corners {
        set result [dict get $results $name]
        if {[dict get $result barrier] eq ""} {
            set barrier above
            set margin "under [format %.3f [dict get $result margin_floor]]"
            set pass 0
        } else {
            set barrier [format %.3f [dict get $result barrier]]
            set margin [format %.3f [dict get $result margin]]
            set pass [sizing::at_least [dict get $result margin] $barrier_margin]
        }
        dict set highest $name [dict get $result highest_vtxh]
        lappend rows [list $name [dict get $corner process] [dict get $corner temp] [dict get $corner vdd] \
            [format %.3f [dict get $result reset_level]] [format %.3f [dict get $result lowest_fd]] $barrier $margin \
            [format %.3f [dict get $result highest_vtxh]] \
            [verdict $pass "barrier margin at $name" [dict get $corner locked]]]
    }
    say "TX barrier under VTXH = $vtxh V at [format %g [expr {$barrier_current * 1e12}]] pA, against the lowest FD level"
    table {corner process "T (C)" "VDD (V)" "reset (V)" "lowest FD (V)" "barrier (V)" "margin (V)" "VTXH max (V)" verdict} $rows
    lassign [sizing::pick least [dict filter $highest script {name value} {dict exists $locked $name}]] name value
    say "Highest VTXH that keeps $barrier_margin V at the locked corners: [format %.3f $value] V, set by $name."
    lassign [sizing::pick least $highest] name value
    say "With the crossing as well: [format %.3f $value] V, set by $name."
    say

    # SETTLING
    set rows {}
    set totals {}
    foreach current $currents {
        dict for {name corner} $corners {
            set result [dict get $results $name]
            set outputs {}
            foreach {tag level bias} [dict get $result followers] {
                if {$bias == $current} {
                    dict set outputs $level [dict get $result rout $tag]
                }
            }
            lassign [sizing::pick greatest $outputs] level resistance
            set figures [sizing::settling $step [expr {$line_cap + $hold_target}] $current $resistance $settle_error $window]
            if {$current == $fault_current} {
                set status "[expr {[dict get $figures pass] ? "pass" : "fail"}] (load cut to a tenth)"
            } else {
                set status [verdict [dict get $figures pass] "settling at $name, [micro $current 0] uA" [dict get $corner locked]]
                if {[dict get $corner locked]} {
                    dict set totals $current $name [dict get $figures total]
                }
            }
            lappend rows [list [micro $current 1] $name [format %.1f [expr {1e6 / $resistance}]] $level \
                [micro [dict get $figures slew]] [format %.1f [expr {[dict get $figures tau] * 1e9}]] \
                [format %.2f [dict get $figures count]] [micro [dict get $figures small]] \
                [micro [dict get $figures total]] $status]
        }
    }
    say "Column line settling to [expr {$settle_error * 1e3}] mV after a $step V step into [format %g [expr {($line_cap + $hold_target) * 1e12}]] pF, in a [micro $window 1] us window"
    table {"I (uA)" corner "g (uS)" "FD level" "slew (us)" "tau (ns)" taus "small (us)" "total (us)" verdict} $rows
    foreach current [dict keys $totals] {
        lassign [sizing::pick greatest [dict get $totals $current]] name value
        say "Slowest locked corner at [micro $current 0] uA: $name, [micro $value] us."
    }
    say "The full-scale charge times the column conversion gain is [format %.2f [expr {$full_scale_electrons * $cg_col}]] V."
    say

    # FOLLOWER
    set rows {}
    dict for {name corner} $corners {
        set result [dict get $results $name]
        foreach {tag level bias} [dict get $result followers] {
            if {$bias == $nominal_current} {
                lappend rows [list $name $level [format %.3f [dict get $result col $tag]] \
                    [micro [dict get $result gm $tag] 2] [micro [dict get $result gmbs $tag] 2] \
                    [format %.1f [expr {[dict get $result rout $tag] / 1e3}]]]
            }
        }
    }
    say "Pixel follower and select device at [micro $nominal_current 0] uA"
    table {corner "FD level" "line (V)" "gm (uS)" "gmbs (uS)" "into line (kohm)"} $rows

    # LINE LOAD
    set rows {}
    set mirror {}
    set ratios {}
    dict for {name corner} $locked {
        set result [dict get $results $name]
        foreach level {low high} {
            set current [dict get $result mirror $level]
            set ratio [expr {[dict get $result load_gm $level] / [dict get $result follower_gm $level]}]
            dict set mirror $name/$level $current
            dict set ratios $name/$level $ratio
            lappend rows [list $name $level [format %.3f [dict get $result line $level]] [micro $current] \
                [micro [dict get $result load_gm $level] 2] [format %.2f $ratio]]
        }
    }
    say "Line load of [dict get $load fingers] output fingers of [dict get $load w]/[dict get $load l] um against a [dict get $load reference_w]/[dict get $load l] um reference at [micro $reference_current 0] uA"
    table {corner "FD level" "line (V)" "I (uA)" "load gm (uS)" "load gm / follower gm"} $rows
    lassign [sizing::pick least $mirror] least_name least
    lassign [sizing::pick greatest $mirror] greatest_name greatest
    lassign $bias_window bottom top
    set status [verdict [expr {[sizing::at_least $least $bottom] && [sizing::at_most $greatest $top]}] "line load current"]
    say "Least [micro $least] uA ($least_name), greatest [micro $greatest] uA ($greatest_name), in a window of [micro $bottom 0] to [micro $top 0] uA: $status."
    lassign [sizing::pick greatest $ratios] name ratio
    say "Greatest load to follower gm ratio: [format %.2f $ratio] ($name)."
    say

    # LINE HOLD
    # The clamp must sit at or above the line's reset level, so that the line
    # never rises under a selected follower, and after its release the line
    # must come down to the follower's level and settle to 1 mV before RST
    # ends, so that the reset restores what the fall took from FD.
    set rows {}
    set lowest {}
    dict for {name corner} $corners {
        set result [dict get $results $name]
        set line [dict get $result line high]
        set level [dict get $result clamp_level]
        set step [expr {$level - $line}]
        foreach {tag fd bias} [dict get $result followers] {
            if {$fd eq "high" && $bias == $nominal_current} {
                set resistance [dict get $result rout $tag]
            }
        }
        set available [expr {($rst_end - $release) * 1e-6}]
        if {$step > $settle_error} {
            set figures [sizing::settling $step $line_cap [dict get $result mirror high] $resistance $settle_error $available]
            set total [dict get $figures total]
        } else {
            set total 0.0
        }
        set pass [expr {[sizing::at_least $level $line] && [sizing::at_most $total $available]}]
        if {[dict get $corner locked]} {
            dict set lowest $name [dict get $result lowest_hold]
        }
        lappend rows [list $name [format %.3f $line] [format %.3f $level] [format %.1f [expr {$step * 1e3}]] \
            [format %.3f [dict get $result lowest_hold]] [micro $total] [micro $available] \
            [verdict $pass "line hold at $name" [dict get $corner locked]]]
    }
    say "Line hold, [dict get $clamp w]/[dict get $clamp l] um from VDD with its gate $hold_drop V under VDD, released at [format %.2f $release] us, RST ending at [format %.2f $rst_end] us"
    table {corner "line reset (V)" "clamp (V)" "above (mV)" "lowest HOLD (V)" "settle (us)" "to RST end (us)" verdict} $rows
    lassign [sizing::pick greatest $lowest] name value
    say "Lowest HOLD level that keeps the clamp at the reset level at the locked corners: [format %.3f $value] V, set by $name."
    say

    # CLAMP IN THE RESET SAMPLE
    # The clamp must stay shut at the line's reset level, and must still
    # catch an overexposed line above the designed swing under the reset
    # level, so that the pixel reads at least full scale. The line's reset
    # level here is taken with RST still high. Its fall takes FD and the line
    # down by about 0.17 V in the pixel testbench, so the margin carries
    # that on top of the 0.25 V that keeps the clamp's current under a few nA.
    set rows {}
    dict for {name corner} $corners {
        set result [dict get $results $name]
        set line [dict get $result line high]
        set swing [expr {$line - [dict get $result line low]}]
        set level [dict get $result shr_clamp]
        set pass [sizing::shr_clamp_fits $level $line $swing $shr_clamp_margin]
        lappend rows [list $name [format %.3f $line] [format %.3f $swing] [format %.3f $level] \
            [format %.0f [expr {($line - $level) * 1e3}]] [format %.0f [expr {($level - $swing) * 1e3}]] \
            [verdict $pass "reset sample clamp at $name" [dict get $corner locked]]]
    }
    say "Reset sample clamp, HOLD $clamp_drop V under VDD, at least [format %.0f [expr {$shr_clamp_margin * 1e3}]] mV under the line's reset level and above the line's swing"
    table {corner "line reset (V)" "line swing (V)" "clamp (V)" "under reset (mV)" "above swing (mV)" verdict} $rows

    # NBIAS FILTER
    # Every element of the chain sits at the NBIAS level with no current, so
    # the chain is count times one element's on-resistance, and the pole is
    # that resistance into the gate capacitors. The gates of the 40 load
    # fingers on NBIAS add about 1 pF and are left out, which puts the pole
    # about 10 % high, on the side of the limit.
    set rows {}
    set poles {}
    set resistor [dict get $filter resistor]
    set capacitor [dict get $filter capacitor]
    dict for {name corner} $corners {
        set result [dict get $results $name]
        set chain [expr {[dict get $resistor count] * [dict get $result filter_r]}]
        set gates [expr {[dict get $capacitor count] * [dict get $result filter_c]}]
        set pole [expr {1.0 / (2 * acos(-1) * $chain * $gates)}]
        if {[dict get $corner locked]} {
            dict set poles $name $pole
        }
        lappend rows [list $name [format %.1f [expr {[dict get $result filter_r] / 1e3}]] \
            [format %.2f [expr {$chain / 1e6}]] [format %.2f [expr {$gates * 1e12}]] [format %.2f [expr {$pole / 1e3}]] \
            [verdict [sizing::at_most $pole $filter_limit] "NBIAS filter at $name" [dict get $corner locked]]]
    }
    say "NBIAS filter, [dict get $resistor count] x [dict get $resistor w]/[dict get $resistor l] um nfet with the gate at VDD into [dict get $capacitor count] x [dict get $capacitor w]/[dict get $capacitor l] um nfet gate, against [format %g [expr {$filter_limit / 1e3}]] kHz"
    table {corner "one R (kohm)" "R (Mohm)" "C (pF)" "pole (kHz)" verdict} $rows
    lassign [sizing::pick greatest $poles] name value
    say "Highest pole at the locked corners: [format %.2f [expr {$value / 1e3}]] kHz, at $name."
    say

    # TRNOISE ON THE HELD NODE
    # At the typical corner. The held node's noise from .noise is turned into
    # the amplitude of a trnoise source in series with the follower, by the
    # line's time constant, and a transient with that source must give the
    # same rms within 20 %.
    set result [dict get $results tt]
    set resistance ""
    foreach {tag fd bias} [dict get $result followers] {
        if {$fd eq "high" && $bias == $nominal_current} {
            set resistance [dict get $result rout $tag]
        }
    }
    set folder [file join $work trnoise]
    file mkdir $folder
    set noise_settings [dict merge [dict get $corners tt] [dict create name tt library $library \
        options $options pixel $pixel load $load reference_current $reference_current \
        fd [format %.4f [dict get $result reset_level]] line_cap $line_cap hold_cap $hold_target \
        switch [format %.1f [dict get $result hold_ron]] band {1 1e10} source 0 analysis noise]]
    set file [file join $folder noise.sp]
    set handle [open $file w]
    puts $handle [sizing::held_noise_deck $folder $noise_settings]
    close $handle
    set held [dict get [sizing::read_values [sizing::simulate $file] held_noise "the held node .noise run"] held_noise]
    set tau [expr {$resistance * ($line_cap + $hold_target)}]
    set amplitude [sizing::trnoise_amplitude $held $tau $trnoise_step]
    set file [file join $folder transient.sp]
    set handle [open $file w]
    puts $handle [sizing::held_noise_deck $folder [dict merge $noise_settings [dict create analysis transient \
        source "dc 0 trnoise([format %.4e $amplitude] [format %.4e $trnoise_step] 0 0)" \
        step [format %.4e $trnoise_step] window $trnoise_window]]]
    close $handle
    set transient [dict get [sizing::read_values [sizing::simulate $file] held_noise "the held node transient"] held_noise]
    set ratio [expr {$transient / $held}]
    set status [verdict [expr {abs($ratio - 1.0) <= 0.2}] "trnoise against .noise"]
    say "Held node noise at tt, column static, FD at [format %.3f [dict get $result reset_level]] V, switch as [format %.0f [dict get $result hold_ron]] ohm"
    say ".noise from 1 Hz to 10 GHz: [micro $held 2] uV rms. Line time constant [format %.1f [expr {$tau * 1e9}]] ns."
    say "trnoise amplitude [micro $amplitude 1] uV at a [format %g [expr {$trnoise_step * 1e9}]] ns step gives [micro $transient 2] uV rms over [lindex $trnoise_window 0] to [lindex $trnoise_window 1] s, [format %.3f $ratio] of the .noise figure: $status."
    say

    # SAMPLING SWITCH
    set resistances {}
    set taus {}
    dict for {name corner} $locked {
        set result [dict get $results $name]
        dict set resistances $name [dict get $result hold_ron]
        foreach {tag level bias} [dict get $result followers] {
            if {$bias == $nominal_current} {
                dict set taus $name/$level [expr {($line_cap + $hold_target) * [dict get $result rout $tag]}]
            }
        }
    }
    lassign [sizing::pick greatest $resistances] name resistance
    lassign [sizing::pick least $taus] fastest tau
    set hold_tau [expr {$resistance * $hold_target}]
    set status [verdict [sizing::at_most $hold_tau [expr {$tau / 10.0}]] "sampling switch time constant"]
    say "Sampling switch [dict get $sample w]/[dict get $sample l] um at [dict get $sample level] V: on-resistance up to [format %.0f $resistance] ohm ($name), [format %.2f [expr {$hold_tau * 1e9}]] ns into 1 pF, against a tenth of the fastest line time constant ([format %.1f [expr {$tau * 1e9}]] ns, $fastest): $status."
    say

    # COLUMN SELECT
    set rows {}
    set worst {}
    foreach width [dict get $select widths] {
        set values {}
        dict for {name corner} $locked {
            dict set values $name [dict get $results $name select_ron $width]
        }
        lassign [sizing::pick greatest $values] name value
        dict set worst $width $value
        lappend rows [list $width [dict get $select l] [format %.0f $value] $name]
    }
    set chosen [sizing::narrowest $worst $select_limit]
    say "Column select on-resistance at a [dict get $select level] V bus with the n-well at VDD, against [format %.0f $select_limit] ohm"
    table {"W (um)" "L (um)" "worst R (ohm)" corner} $rows
    verdict [expr {$chosen ne ""}] "column select size"
    if {$chosen eq ""} {
        sizing::fail "no column select width in the list meets [format %.0f $select_limit] ohm"
    }
    say "Chosen: W = [format %g $chosen] um, L = [dict get $select l] um, [format %.0f [dict get $worst $chosen]] ohm at worst."
    say

    # MISMATCH
    set folder [file join $work mismatch]
    file mkdir $folder
    set file [file join $folder mismatch.sp]
    set handle [open $file w]
    puts $handle [sizing::mismatch_deck $folder [dict merge $mismatch [dict create library $library options $options seed $seed]]]
    close $handle
    sizing::simulate $file
    set count [dict get $mismatch count]
    set coefficients [sizing::mismatch_result [file join $folder mismatch.txt] $count 5.0 [dict get $mismatch diode_size]]
    set rows {}
    foreach device {nfet pfet} {
        lassign [dict get $coefficients $device] sigma coefficient mean
        lappend rows [list ${device}_g5v0d10v5 [format %.4f $mean] [format %.4f [expr {$sigma * 1e3}]] \
            [format %.2f [expr {$coefficient * 1e9}]] [format %.2f [expr {$coefficient * 1e9 / sqrt(2.0 * ($count - 1))}]]]
    }
    say "Vgs mismatch of $count diode-connected [dict get $mismatch diode_size]/[dict get $mismatch diode_size] um devices of each kind at [micro [dict get $mismatch diode_current] 0] uA, [dict get $mismatch mismatch_section], seed $seed"
    table {device "mean |Vgs| (V)" "sigma (mV)" "A (mV um)" "standard error of A"} $rows

    # BUFFER AND BUS LOAD
    # The crowbar read takes the buffer pair's offset out, so the buffer is
    # sized for noise and the bus for its read windows. Each candidate is
    # run with every bus load width on two columns of one bus, between the
    # low and the high hold level of the corner. It must settle in each read
    # window up to the read moment, and its gain must stay flat over the
    # hold range. For each buffer the narrowest bus load that settles is
    # kept, and the pair's noise is run: the read phase under the weight of
    # the two reads a period apart, and the buffer noise that a sample
    # freezes on the hold node through the buffer's gate capacitance (k).
    set reads {}
    foreach key {csel crowbar_csel} {
        foreach window [dict get $timing $key] {
            lappend reads [list [dict get $window start] [dict get $window width]]
        }
    }
    set gaps {}
    set previous ""
    foreach read $reads {
        lassign $read start width
        if {$previous ne ""} {
            lappend gaps [expr {$start - $previous - $edge}]
        }
        set previous [expr {$start + $width}]
    }
    set gap [expr {[tcl::mathfunc::min {*}$gaps] * 1e-6}]
    set available [expr {([tcl::mathfunc::min {*}[lmap read $reads {lindex $read 1}]] - $read_before) * 1e-6}]
    set periods {}
    foreach first [dict get $timing csel] second [dict get $timing crowbar_csel] {
        lappend periods [expr {([dict get $second start] + [dict get $second width] - [dict get $first start] - [dict get $first width]) * 1e-6}]
    }
    set period [tcl::mathfunc::max {*}$periods]
    set cds_period [expr {([lindex [sizing::window_times $timing shs] 1] - [lindex [sizing::window_times $timing shr] 1]) * 1e-6}]

    set candidates {}
    set index 0
    foreach candidate $buffer_candidates {
        dict set candidate fingers $buffer_fingers
        lappend candidates $candidate
        incr index
    }
    set pairs {}
    for {set index 0} {$index < [llength $candidates]} {incr index} {
        foreach width $bus_widths {
            lappend pairs [list c${index}w[string map {. p} $width] $index $width]
        }
    }
    set bus_settings [dict create library $library options $options reference_current $bus_reference_current bus_lines $bus_lines \
        bus_load $bus_load standing $standing select [dict create w $chosen l [dict get $select l]] select_n $select_n bus_cap $bus_cap \
        candidates $candidates pairs $pairs windows [list 1e-6 $gap [expr {$available + 0.5e-6}]] \
        settle_error $bus_settle_error]
    set settles {}
    set flat {}
    set decks {}
    dict for {name corner} $corners {
        set result [dict get $results $name]
        set low [dict get $result line low]
        set high [dict get $result line high]
        set folder [file join $work bus_$name]
        file mkdir $folder
        lassign [sizing::bus_deck $folder [dict merge $corner $bus_settings [dict create name $name \
            hold_low 0.0 hold_high [format %.4f $high] \
            sweep [list 0.0 [format %.4f [expr {$high + 0.01}]] 0.01]]]] deck off end
        set file [file join $folder bus.sp]
        set handle [open $file w]
        puts $handle $deck
        close $handle
        lappend decks $file
    }
    sizing::simulate_decks $decks
    set names {}
    foreach pair $pairs {
        foreach bus {rise fall idle} {
            lappend names v(out_[lindex $pair 0]_$bus)
        }
    }
    dict for {name corner} $corners {
        set folder [file join $work bus_$name]
        set rows [sizing::read_table [file join $folder steps.txt] $names]
        set column 1
        foreach pair $pairs {
            foreach bus {rise fall idle} {
                dict set settles $name [lindex $pair 0] $bus [sizing::settle_time $rows $column $off $bus_settle_error \
                    "bus $bus of [lindex $pair 0] at $name"]
                incr column
            }
        }
        set rows [sizing::read_table [file join $folder gain.txt] [lmap pair $pairs {string cat v(out_ [lindex $pair 0] _rise)}]]
        set low [dict get $results $name line low]
        set high [dict get $results $name line high]
        set clamp_level [dict get $results $name shr_clamp]
        set range [lmap row $rows {expr {[lindex $row 0] >= $low - 1e-9 ? $row : [continue]}}]
        set column 1
        foreach pair $pairs {
            set tag [lindex $pair 0]
            dict set flat $name $tag [sizing::flatness $range $column "gain of $tag at $name"]
            set curve [lmap row $rows {list [lindex $row 0] [lindex $row $column]}]
            dict set overexposure $name $tag [sizing::overexposure $curve $clamp_level $low $high "overexposure of $tag at $name"]
            incr column
        }
    }

    # narrowest bus load that settles at every locked corner
    set rows {}
    set kept {}
    for {set index 0} {$index < [llength $candidates]} {incr index} {
        set candidate [lindex $candidates $index]
        set found ""
        foreach pair $pairs {
            lassign $pair tag number width
            if {$number != $index} continue
            set worst {}
            dict for {name corner} $locked {
                dict for {bus time} [dict get $settles $name $tag] {
                    dict set worst $name/$bus $time
                }
            }
            lassign [sizing::pick greatest $worst] where time
            set settled [sizing::at_most $time $available]
            lassign [sizing::pick least [dict map {name corner} $locked {lindex [dict get $flat $name $tag] 2}]] flat_name flat_ratio
            lassign [sizing::pick least [dict map {name corner} $locked {dict get $overexposure $name $tag}]] over_name over_ratio
            lappend rows [list [dict get $candidate w]/[dict get $candidate l] $width [format %.3f [expr {$time * 1e6}]] $where \
                [format %.4f $flat_ratio] $flat_name [format %.3f $over_ratio] $over_name]
            if {$settled && $found eq ""} {
                set found $pair
            }
        }
        if {$found ne ""} {
            lappend kept $found
        }
    }
    say "Buffer and bus load candidates, [dict get [lindex $candidates 0] fingers] fingers per device, bus step to [format %g [expr {$bus_settle_error * 1e3}]] mV in [format %.2f [expr {$available * 1e6}]] us (read windows less [format %g $read_before] us), slot gap [format %.2f [expr {$gap * 1e6}]] us, locked corners"
    table {"W/L per finger (um)" "bus finger W (um)" "settle (us)" "at" "least/greatest gain" "at" "overexposed" "at"} $rows

    # noise of the kept pairs
    set noises {}
    set couplings {}
    set decks {}
    dict for {name corner} $corners {
        set result [dict get $results $name]
        foreach {tag fd bias} [dict get $result followers] {
            if {$fd eq "high" && $bias == $nominal_current} {
                set follower_resistance [dict get $result rout $tag]
            }
        }
        set folder [file join $work buffer_noise_$name]
        file mkdir $folder
        set file [file join $folder noise.sp]
        set handle [open $file w]
        puts $handle [sizing::buffer_noise_deck $folder [dict merge $corner $bus_settings [dict create name $name \
            pairs $kept hold_high [format %.4f [dict get $result line high]] hold_cap $hold_target line_cap $line_cap \
            switch [format %.1f [dict get $result hold_ron]] select_resistance [format %.1f [dict get $result select_ron $chosen]] \
            follower_resistance [format %.1f $follower_resistance] band $noise_band]]]
        close $handle
        lappend decks $file
    }
    set texts [sizing::simulate_decks $decks]

    # The read and frozen parts are both channels'. The CDS weight already
    # counts both samples of the switch noise.
    foreach {name corner} $corners text $texts {
        set folder [file join $work buffer_noise_$name]
        set values [sizing::read_values $text [lmap pair $kept {string cat gate_cap_ [lindex $pair 0]}] "the buffer noise deck at $name"]
        foreach pair $kept {
            set tag [lindex $pair 0]
            set k [expr {[dict get $values gate_cap_$tag] / $hold_target}]
            set figures {}
            foreach phase {read track sample} weight [list $period $period $cds_period] {
                set printed [exec python3 [file join $root benches column_post.py] weighted \
                    --data [file join $folder noise_${tag}_$phase.raw] --period $weight --band {*}$noise_band]
                set figures [dict merge $figures [sizing::read_values $printed {plain_uv weighted_uv} "the $phase noise of $tag at $name"]]
                dict set figures $phase [dict get $figures weighted_uv]
                dict set figures ${phase}_plain [dict get $figures plain_uv]
            }
            set read [expr {sqrt(2.0) * [dict get $figures read]}]
            set frozen [expr {sqrt(2.0) * $k * [dict get $figures track_plain]}]
            set sampled [dict get $figures sample]
            dict set noises $name $tag [list $read $frozen $sampled [expr {sqrt($read ** 2 + $frozen ** 2 + $sampled ** 2)}] \
                [expr {sqrt(2.0) * [dict get $figures read_plain]}]]
            dict set couplings $name $tag $k
        }
    }
    set rows {}
    set choices {}
    foreach pair $kept {
        lassign $pair tag index width
        set candidate [lindex $candidates $index]
        set worst {}
        dict for {name corner} $corners {
            lassign [dict get $noises $name $tag] read frozen sampled total single
            lappend rows [list [dict get $candidate w]/[dict get $candidate l] $width $name \
                [format %.3f [dict get $couplings $name $tag]] [format %.1f $single] [format %.1f $read] \
                [format %.1f $frozen] [format %.1f $sampled] [format %.1f $total]]
            if {[dict get $corner locked]} {
                dict set worst $name $total
            }
        }
        lassign [sizing::pick greatest $worst] name total
        set flat_ratios [dict map {name corner} $locked {lindex [dict get $flat $name $tag] 2}]
        lassign [sizing::pick least $flat_ratios] flat_name flat_ratio
        lassign [sizing::pick least [dict map {name corner} $locked {dict get $overexposure $name $tag}]] over_name over_ratio
        set area [expr {[dict get $candidate w] * [dict get $candidate fingers]}]
        dict set choices $tag [list $area $total [expr {[sizing::at_least $flat_ratio $buffer_flatness] && [sizing::at_least $over_ratio $buffer_overexposed]}]]
    }
    say "Buffer noise of the kept pairs, both channels, in uV rms: one read, the first read less the crowbar read [format %.2f [expr {$period * 1e6}]] us later, the frozen part, and the switch's sampled noise on the hold node with the buffer's gate on it, after CDS over [format %.2f [expr {$cds_period * 1e6}]] us"
    table {"W/L per finger (um)" "bus finger W (um)" corner k "one read" "crowbar read" frozen sampled total} $rows
    set tag [sizing::choose_buffer $choices $buffer_noise_share]
    set pair [lsearch -inline -index 0 $kept $tag]
    lassign $pair tag index bus_width
    set buffer [lindex $candidates $index]
    set gate_area [expr {[dict get $buffer w] * [dict get $buffer l] * [dict get $buffer fingers]}]
    lassign [dict get $choices $tag] area total
    say "Chosen: [dict get $buffer fingers] fingers of [format %g [dict get $buffer w]]/[format %g [dict get $buffer l]] um per device ([format %g $area] um of W), bus load fingers of [format %g $bus_width] um, [format %.1f $total] uV at the worst locked corner, the least W within [format %.0f [expr {($buffer_noise_share - 1) * 100}]] % of the quietest candidate with a least to greatest gain of at least $buffer_flatness and an overexposed swing of at least $buffer_overexposed times the designed one."
    verdict 1 "buffer choice"
    dict set bus_load w $bus_width
    say

    # COLUMN OFFSET
    set coefficient [lindex [dict get $coefficients pfet] 1]
    # The estimate leaves out the pixel pedestal, the switch charge and the
    # hold capacitor mismatch, which the offset bench measures. The first
    # read alone carries the follower, standing and bus load terms; the
    # crowbar read removes all but k times the standing and bus load terms.
    set follower_sigma [expr {$coefficient / sqrt($gate_area * 1e-12)}]
    set standing_sigma [expr {$coefficient / sqrt([dict get $standing w] * [dict get $standing l] * 1e-12)}]
    set bus_sigma [expr {$coefficient / sqrt([dict get $bus_load w] * [dict get $bus_load l] * [dict get $bus_load fingers] * 1e-12)}]
    set unit_current [expr {$bus_reference_current / [dict get $bus_load reference_w]}]
    set bus_current [expr {[dict get $bus_load fingers] * [dict get $bus_load w] * $unit_current}]
    set standing_current [expr {[dict get $standing w] * $unit_current}]
    set rows {}
    set estimates {}
    dict for {name corner} $locked {
        set folder [file join $work offset_$name]
        file mkdir $folder
        set file [file join $folder offset.sp]
        set handle [open $file w]
        puts $handle [sizing::offset_deck $folder [dict merge $corner [dict create name $name library $library \
            options $options hold [format %.4f [dict get $results $name line high]] \
            buffer [dict create w [dict get $buffer w] l [dict get $buffer l] fingers [dict get $buffer fingers]] \
            bus_load $bus_load standing $standing standing_current $standing_current bus_current $bus_current]]]
        close $handle
        set values [sizing::read_values [sizing::simulate $file] {sample_gm read_gm standing_gm bus_gm gate_cap} \
            "the offset deck at $name"]
        dict with values {}
        set k [expr {$gate_cap / $hold_cap}]
        set offsets {}
        foreach subtracted {0 1} {
            set sensitivity [sizing::current_sensitivities $k $sample_gm $read_gm $standing_gm $bus_gm \
                $standing_current $bus_current $subtracted]
            dict set offsets $subtracted [sizing::column_offset [expr {$subtracted ? 0.0 : $follower_sigma}] $standing_sigma \
                [dict get $sensitivity standing] $bus_sigma [dict get $sensitivity bus]]
        }
        dict set estimates $name [dict get $offsets 1 neighbour]
        set pass [sizing::at_most [dict get $offsets 1 neighbour] $dark_offset_limit]
        lappend rows [list $name [format %.4f $k] [format %.2f $sample_gm] [format %.2f $read_gm] \
            [format %.2f $standing_gm] [format %.2f $bus_gm] \
            [format %.3f [expr {[dict get $offsets 0 neighbour] * 1e3}]] \
            [format %.4f [expr {[dict get $offsets 1 same] * 1e3}]] \
            [format %.4f [expr {[dict get $offsets 1 neighbour] * 1e3}]] \
            [verdict $pass "dark offset estimate at $name"]]
    }
    say "Dark offset between two columns from the mismatch coefficient, without the pixel pedestal, against [format %g [expr {$dark_offset_limit * 1e3}]] mV"
    say "Threshold sigma: follower [format %.3f [expr {$follower_sigma * 1e3}]] mV, standing source [format %.3f [expr {$standing_sigma * 1e3}]] mV, bus load [format %.3f [expr {$bus_sigma * 1e3}]] mV."
    table {corner k "gm/I sample" "gm/I read" "gm/I standing" "gm/I bus" "first read, neighbours (mV)" "crowbar, one bus (mV)" "crowbar, neighbours (mV)" verdict} $rows
    lassign [sizing::pick greatest $estimates] name value
    say "Highest estimate between neighbours after the crowbar read: [format %.4f [expr {$value * 1e3}]] mV, at $name."
    say

    # SIZES
    set sizes [dict create \
        load [dict create device [dict get $load device] w [dict get $load w] l [dict get $load l] \
            ratio [list 1 [dict get $load fingers]] reference_w [dict get $load reference_w] \
            reference $reference_current current $nominal_current] \
        sample [dict create device [dict get $sample device] w [dict get $sample w] l [dict get $sample l]] \
        clamp [dict create device [dict get $clamp device] w [dict get $clamp w] l [dict get $clamp l]] \
        bus_load [dict create {*}$bus_load current [format %g $bus_current]] \
        standing [dict create {*}$standing current [format %g $standing_current]] \
        bus_reference_current $bus_reference_current \
        filter $filter \
        trnoise [dict create amplitude [format %.4e $amplitude] step $trnoise_step node held \
            at "in series with the pixel follower, at tt"] \
        hold [dict create device cap_mim_m3_1 w $hold_unit l $hold_unit units $hold_units capacitance [format %.4e $hold_cap]] \
        buffer [dict create device pfet_g5v0d10v5 w [format %g [dict get $buffer w]] l [format %g [dict get $buffer l]] \
            fingers [dict get $buffer fingers] rows $buffer_rows] \
        crowbar $crowbar \
        select [dict create device [dict get $select device] w [format %g $chosen] l [dict get $select l]] \
        select_n $select_n \
        line_cap $line_cap]
    if {$failures eq ""} {
        set handle [open [file join $output sizes.tcl] w]
        puts $handle "dict create \\"
        dict for {key value} $sizes {
            puts $handle "    [list $key $value] \\"
        }
        puts $handle ""
        close $handle
    }
} message options]

if {$status} {
    if {[dict get $options -errorcode] ne "SIZING"} {
        set message [dict get $options -errorinfo]
    }
    lappend failures "sizing stopped: $message"
}
say [expr {$failures eq "" ? "Every sizing check passed." : "Failed: [join $failures {; }]"}]
set handle [open [file join $output report.txt] w]
puts $handle [join $report \n]
close $handle
puts [join $report \n]
exit [expr {$failures ne ""}]
