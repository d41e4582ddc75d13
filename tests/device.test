# magic
# Magic leaves its own options in argv, which tcltest would read as its own.
set argv {}
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require meadow

# GATE CONTACT INSET
# One cut drops out where the NPC gap between neighbours would be 0.265 um.

foreach {l inset} {
    0.5 0.08    0.68 0.08    0.685 0.09    0.69 0.08
    1.02 0.08   1.025 0.09   1.03 0.08     1.365 0.09
    5 0.08
} {
    test device-contact-inset-$l "gate contact inset at l $l um" -body {
        meadow::FingerContactInset $l
    } -result $inset
}

# TAP STRIPES
# With 0.37 um from an nfet's diffusion to its ring, the ring's top and
# bottom reach the whole diffusion up to w 27.86 um; a pfet's ring sits
# 0.27 um away, so its limit is 27.96 um.

set long {0 0 0 0 0}

test device-taps-nfet-under {an nfet at w 27.86 um needs no stripe} -body {
    meadow::FingerTaps nfet_g5v0d10v5 27.86 40 $long
} -result {}

test device-taps-nfet-over {an nfet one grid step wider gets a stripe in every gap of 40 um fingers} -body {
    meadow::FingerTaps nfet_g5v0d10v5 27.865 40 $long
} -result {0 1 2 3 4}

test device-taps-pfet-under {a pfet at w 27.96 um needs no stripe} -body {
    meadow::FingerTaps pfet_g5v0d10v5 27.96 40 $long
} -result {}

test device-taps-pfet-over {a pfet one grid step wider gets stripes} -body {
    meadow::FingerTaps pfet_g5v0d10v5 27.965 40 $long
} -result {0 1 2 3 4}

# Two fingers sharing a diffusion end 0.29 + 2 l + 0.58 um from the left
# ring's contact edge, which is 0.43 um (nfet) or 0.33 um (pfet) out.
test device-taps-nfet-reach {two nfet fingers of 6.6 um stay in reach, 6.605 um do not} -body {
    list [meadow::FingerTaps nfet_g5v0d10v5 50 6.6 {0}] [meadow::FingerTaps nfet_g5v0d10v5 50 6.605 {0}]
} -result {{} 0}

test device-taps-pfet-reach {two pfet fingers of 6.65 um stay in reach, 6.655 um do not} -body {
    list [meadow::FingerTaps pfet_g5v0d10v5 50 6.65 {0}] [meadow::FingerTaps pfet_g5v0d10v5 50 6.655 {0}]
} -result {{} 0}

test device-taps-symmetric {stripes in a row of short fingers are placed symmetrically} -body {
    set breaks [lrepeat 39 0]
    set taps [meadow::FingerTaps nfet_g5v0d10v5 60 1 $breaks]
    set mirrored [lsort -integer [lmap index $taps {expr {38 - $index}}]]
    list [expr {[llength $taps] > 0}] [expr {$taps eq $mirrored}]
} -result {1 1}

test device-taps-break {a break between fingers counts its own gap} -body {
    list [meadow::FingerTaps nfet_g5v0d10v5 50 6.31 {0}] [meadow::FingerTaps nfet_g5v0d10v5 50 6.31 {1}]
} -result {{} 0}

test device-taps-new-ring {a new ring starts its own reach} -body {
    meadow::FingerTaps pfet_g5v0d10v5 80 5 {2 2 2}
} -result {}

test device-taps-nokit {an unknown device fails} -body {
    meadow::FingerTaps nokit 50 10 {0}
} -returnCodes error -match glob -result {key "nokit" not known in dictionary}

# MODEL BINS
# The kit's models of both 5 V devices bin L from 0.5 to 20.2 um, while the
# primitives draw L up to 100 um. This case runs an operating point on the
# netlist of a drawn pair at L 57.31 um (the parameters of draw_diffpair_1).
test device-model-long-l {a pair drawn at L 57.31 um has a model to simulate with} -body {
    set scratch /tmp/meadow-device-[pid]
    file mkdir $scratch
    set parameters {device nfet_g5v0d10v5 w 53.535 l 57.31 fingers 2 rows 2 dummies 3 source shared well shared}
    set handle [open $scratch/long.sp w]
    puts $handle [join [list "* long gate" \
        ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt" \
        [meadow::Netlist diffpair long $parameters] \
        "vdd d 0 1.0" "vg g 0 1.5" "xpair d g d g 0 0 long" ".control" "op" "quit" ".endc" ".end"] \n]
    close $handle
    set status [catch {exec ngspice -b $scratch/long.sp 2>@1} output]
    file delete -force $scratch
    expr {!$status && ![regexp {could not find a valid modelname|Error} $output]}
} -result 1

cleanupTests
quit -noprompt
