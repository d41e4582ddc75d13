package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sizing.tcl]
source [file join $root sizing decks.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh sizing/crosscheck.tcl OUTPUT_FOLDER"
    exit 2
}
set output [file normalize [lindex $argv 0]]
file mkdir $output

set library [sizing::library $env(PDK_ROOT)]
set pixel [sizing::schematic_devices [file join $root xschem pixel.sch] {MSF MSEL}]
set msf [dict get $pixel MSF]
set msel [dict get $pixel MSEL]

proc run {name lines} {
    set folder [file join $::output $name]
    file mkdir $folder
    set file [file join $folder $name.sp]
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
    return [sizing::simulate $file]
}

# KT/C BY .NOISE
# A resistor into the 16 kit MIM units. The integrated output noise of an RC
# is kT/C whatever the resistor.
foreach {label celsius} {300K 26.85 358K 84.85} {
    set lines [sizing::header "kT/C of the hold capacitor at $label" $library tt $celsius gmin=1e-15]
    lappend lines "vin in 0 dc 0 ac 1" "rs in out 10k"
    for {set unit 1} {$unit <= 16} {incr unit} {
        lappend lines "xc$unit out 0 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44"
    }
    lappend lines .control "set num_threads=1" "noise v(out) vin dec 50 1 1e13" "setplot noise2" \
        {*}[sizing::echo ktc onoise_total] quit .endc .end
    set values [sizing::read_values [run ktc_$label $lines] ktc "kT/C at $label"]
    puts [format "ktc_%s_uv = %.3f" $label [expr {[dict get $values ktc] * 1e6}]]
}

# SETTLING BY TRANSIENT
# The pixel follower and select device drive 3 pF against an ideal 8 uA
# load. FD falls at 1 us from its reset level by the amount that moves the
# line by about 1.1 V, and the run is long enough to give the final value.
# The slew rate is taken between 0.9 V and 0.3 V from the final value, and
# the tail time constant between 10 mV and 1 mV.
foreach {corner process celsius reset} {tt tt 27 3.953 ss_hot ss 85 3.964} {
    set lines [sizing::header "follower settling at $corner" $library $process $celsius gmin=1e-15]
    set low [expr {$reset - 1.36}]
    lappend lines "vdd vdd 0 5.0" \
        "vfd fd 0 pwl(0 $reset 1u $reset 1.001u $low)" \
        [sizing::instance sf {vdd fd source 0} nfet_g5v0d10v5 [dict get $msf w] [dict get $msf l]] \
        [sizing::instance sel {source vdd col 0} nfet_g5v0d10v5 [dict get $msel w] [dict get $msel l]] \
        "iload col 0 8u" "cline col 0 3p"
    lappend lines .control "set num_threads=1" "tran 1n 8u 0 1n" \
        {*}[sizing::echo start "v(col)\[0\]"] \
        {*}[sizing::echo final "v(col)\[length(v(col)) - 1\]"] \
        "let error = v(col) - final" \
        "meas tran t100 when error=100e-3 fall=last" \
        "meas tran t10 when error=10e-3 fall=last" \
        "meas tran t1 when error=1e-3 fall=last" \
        "meas tran slew_start when error=0.9 fall=1" \
        "meas tran slew_end when error=0.3 fall=1" \
        {*}[sizing::echo settle "t1 - 1u"] \
        {*}[sizing::echo tail "(t1 - t10) / ln(10)"] \
        {*}[sizing::echo rate "0.6 / (slew_end - slew_start)"] \
        quit .endc .end
    set values [sizing::read_values [run settle_$corner $lines] {start final settle tail rate} "settling at $corner"]
    puts [format "%s_step_v = %.3f" $corner [expr {[dict get $values start] - [dict get $values final]}]]
    puts [format "%s_slew_rate_v_per_us = %.3f" $corner [expr {[dict get $values rate] * 1e-6}]]
    puts [format "%s_tail_tau_ns = %.1f" $corner [expr {[dict get $values tail] * 1e9}]]
    puts [format "%s_settle_us = %.3f" $corner [expr {[dict get $values settle] * 1e6}]]
}

# NBIAS FILTER BY AC
# The whole filter as drawn at the top level: the reference diode at 1 uA,
# the chain of long nfets and the gate capacitors, with the gates of the 40
# load fingers on NBIAS. A small signal at the reference's current gives
# the pole where NBIAS is 3 dB down on its low-frequency value.
set sizes [source [file join $root build sizing sizes.tcl]]
set load [dict get $sizes load]
set resistor [dict get $sizes filter resistor]
set capacitor [dict get $sizes filter capacitor]
foreach {corner process celsius} {tt tt 27 ss_hot ss 85 ff_cold ff -40} {
    set lines [sizing::header "NBIAS filter at $corner" $library $process $celsius gmin=1e-15]
    lappend lines "vdd vdd 0 5.0" "iref vdd nref dc 1u ac 1n" \
        [sizing::instance ref {nref nref 0 0} nfet_g5v0d10v5 [dict get $load reference_w] [dict get $load l]]
    set count [dict get $resistor count]
    for {set index 1} {$index <= $count} {incr index} {
        set from [expr {$index == 1 ? "nref" : "n[expr {$index - 1}]"}]
        set to [expr {$index == $count ? "nbias" : "n$index"}]
        lappend lines [sizing::instance r$index [list $from vdd $to 0] nfet_g5v0d10v5 [dict get $resistor w] [dict get $resistor l]]
    }
    for {set index 1} {$index <= [dict get $capacitor count]} {incr index} {
        lappend lines [sizing::instance c$index {0 nbias 0 0} nfet_g5v0d10v5 [dict get $capacitor w] [dict get $capacitor l]]
    }
    for {set index 1} {$index <= 40} {incr index} {
        lappend lines "vload$index drain$index 0 1.5" \
            [sizing::instance load$index [list drain$index nbias 0 0] nfet_g5v0d10v5 [dict get $load w] [dict get $load l]]
    }
    lappend lines .control "set num_threads=1" "ac dec 200 10 1e6" \
        "let gain = mag(v(nbias)) / mag(v(nbias)\[0\])" \
        "meas ac pole when gain=0.7071 fall=1" {*}[sizing::echo pole pole] quit .endc .end
    set values [sizing::read_values [run filter_$corner $lines] pole "NBIAS filter at $corner"]
    puts [format "%s_filter_pole_khz = %.3f" $corner [expr {[dict get $values pole] / 1e3}]]
}
