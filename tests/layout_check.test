package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set cases [file join $root tests cases layout_check]
set scratch /tmp/meadow-layout-check-[pid]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# Runs the check and returns its exit code, its last line and its finding
# lines. The check's own lines are kept in checked for printing.
proc check {args} {
    set code 0
    if {[catch {exec magic -dnull -noconsole -rcfile $::magicrc check/layout.tcl {*}$args \
            < /dev/null 2>@1} output]} {
        lassign $::errorCode kind pid code
        if {$kind ne "CHILDSTATUS"} {
            set code -1
        }
    }
    # Tcl's exec adds its own line when the child exits with a failure.
    set lines [split [string trimright $output \n] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    set ::checked [lsearch -all -inline -regexp $lines {^(rule [0-9]+|layout check): }]
    return [list $code [lindex $lines end] [lsearch -all -inline -regexp $lines {^rule [0-9]+: }]]
}

# Folder of one case drawn by the case script
proc draw {case} {
    set folder [file join $::scratch $case]
    if {![file isdirectory $folder]} {
        exec magic -dnull -noconsole -rcfile $::magicrc [file join $::cases draw.tcl] $case $folder \
            < /dev/null 2>@1
    }
    return $folder
}

# Copy of the base case with one cell file rewritten by a command that takes
# the file's text and returns the new text, or deleted when it returns
# nothing
proc variant {name cell change} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [draw base] $folder
    set file [file join $folder $cell.mag]
    set handle [open $file]
    set text [read $handle]
    close $handle
    set text [{*}$change $text]
    if {$text eq ""} {
        file delete $file
    } else {
        set handle [open $file w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

proc small {case {settings small}} {
    return [check small_top [draw $case] [file join $::cases $settings.settings]]
}

set pass {0 {layout check: pass} {}}

# MEADOW_TOP

test layout-top {the built meadow_top passes every rule} -body {
    set result [check meadow_top build/mag]
    puts [join $checked \n]
    set result
} -result $pass

# SMALL CELLS

test layout-small {the small top with two column pairs passes} -body {
    small base
} -result $pass

test layout-ring-side-removed {a ring with its left side removed is open on that side} -body {
    small ring_side_removed
} -result {1 {layout check: fail} {{rule 3: the guard ring of column pair column_0 is open on its left side between (-3, -9.77) and (-3, -3.77) um} {rule 3: the guard ring of column pair column_1 is open on its left side between (4, 8.3) and (4, 14.3) um}}}

test layout-ring-side-uncontacted {a ring side with tap but no contacts is uncontacted} -body {
    small ring_side_uncontacted
} -result {1 {layout check: fail} {{rule 4: the guard ring of column pair column_0 has no mvpsubdiffcont under viali on its top side, (-2.77, -3.77) to (4.23, -3.54) um} {rule 4: the guard ring of column pair column_1 has no mvpsubdiffcont under viali on its bottom side, (4.23, 8.07) to (11.23, 8.3) um}}}

test layout-device-on-edge {a device on the inner edge of the ring passes} -body {
    small device_on_edge
} -result $pass

test layout-device-step-outside {a device one grid step outside the inner edge fails} -body {
    small device_step_outside
} -result {1 {layout check: fail} {{rule 5: column_buffer_0 in column pair column_0 has mvpdiff outside the inner edge of its guard ring, (-2.77, -9.77) to (4.23, -3.77) um, over (-2.775, -8.27) to (-2.77, -7.27) um} {rule 5: column_buffer_0 in column pair column_1 has mvpdiff outside the inner edge of its guard ring, (4.23, 8.3) to (11.23, 14.3) um, over (4.225, 11.8) to (4.23, 12.8) um}}}

test layout-pair-without-ring {a column block without its ring cell fails} -body {
    small pair_without_ring
} -result {1 {layout check: fail} {{rule 2: column pair column_open_0 (cell column_open) holds column_buffer, column_clamp, column_crowbar, column_hold, column_sample but no guard ring cell column_ring}}}

test layout-crowbar-step-outside {a crowbar switch one grid step outside the inner edge fails} -body {
    small crowbar_step_outside
} -result {1 {layout check: fail} {{rule 5: column_crowbar_0 in column pair column_0 has mvndiff outside the inner edge of its guard ring, (-2.77, -9.77) to (4.23, -3.77) um, over (-2.775, -6.47) to (-2.77, -5.47) um} {rule 5: column_crowbar_0 in column pair column_1 has mvndiff outside the inner edge of its guard ring, (4.23, 8.3) to (11.23, 14.3) um, over (4.225, 10) to (4.23, 11) um}}}

test layout-pair-without-crowbar {a column block without its crowbar switch fails} -body {
    small pair_without_crowbar
} -result {1 {layout check: fail} {{rule 2: column pair column_0 lacks the cell column_crowbar} {rule 2: column pair column_1 lacks the cell column_crowbar}}}

# N-WELL RING

test layout-well-ring-side-removed {an n-well ring with its left side removed is open on that side} -body {
    small well_ring_side_removed
} -result {1 {layout check: fail} {{rule 7: the n-well ring of column pair column_0 is open on its left side between (-2.99, -9.57) and (-2.99, -6.77) um} {rule 7: the n-well ring of column pair column_1 is open on its left side between (4.01, 11.3) and (4.01, 14.1) um}}}

test layout-well-ring-side-uncontacted {an n-well ring side with tap but no contacts is uncontacted} -body {
    small well_ring_side_uncontacted
} -result {1 {layout check: fail} {{rule 7: the n-well ring of column pair column_0 has no mvnsubdiffcont under viali on its bottom side, (-2.82, -9.74) to (4.03, -9.57) um} {rule 7: the n-well ring of column pair column_1 has no mvnsubdiffcont under viali on its top side, (4.18, 14.1) to (11.03, 14.27) um}}}

test layout-well-on-edge {a buffer well on the inner edge of the n-well ring passes} -body {
    small well_on_edge
} -result $pass

test layout-well-step-outside {a buffer well one grid step outside the n-well ring fails} -body {
    small well_step_outside
} -result {1 {layout check: fail} {{rule 7: column_buffer_0 in column pair column_0 has nwell outside the inner edge of its n-well ring, (-2.82, -9.57) to (4.03, -6.77) um, over (-2.825, -8.27) to (-2.82, -7.27) um} {rule 7: column_buffer_0 in column pair column_1 has nwell outside the inner edge of its n-well ring, (4.18, 11.3) to (11.03, 14.1) um, over (4.175, 11.8) to (4.18, 12.8) um}}}

test layout-pair-without-well-ring {a column block without its n-well ring fails} -body {
    small pair_without_well_ring
} -result {1 {layout check: fail} {{rule 7: column pair column_0 holds 0 n-well ring cells column_well_ring, expected one} {rule 7: column pair column_1 holds 0 n-well ring cells column_well_ring, expected one}}}

test layout-well-ring-no-tap {an n-well ring cell without tap fails and names the layers} -body {
    small well_ring_no_tap
} -result {1 {layout check: fail} {{rule 7: the n-well ring of column pair column_0 has no tap (mvnsubdiff, mvnsubdiffcont)} {rule 7: the n-well ring of column pair column_1 has no tap (mvnsubdiff, mvnsubdiffcont)}}}

test layout-well-ring-unlabelled {an n-well ring without its VDD label fails} -body {
    small well_ring_unlabelled
} -result {1 {layout check: fail} {{rule 7: the n-well ring of column pair column_0 carries no label VDD} {rule 7: the n-well ring of column pair column_1 carries no label VDD}}}

test layout-buffer-without-well {a buffer cell without n-well fails, since its wells cannot be checked} -body {
    small buffer_without_well
} -result {1 {layout check: fail} {{rule 7: column_buffer_0 in column pair column_0 has no nwell} {rule 7: column_buffer_0 in column pair column_1 has no nwell}}}

test layout-shield-step-hole {a shield hole of one grid step fails} -body {
    small shield_step_hole
} -result {1 {layout check: fail} {{rule 6: the shield leaves 0.000025 um2 of the periphery uncovered, 0.005 x 0.005 um at (12, -9) to (12.005, -8.995) um}}}

test layout-pin-opening {a shield hole inside a listed pin opening passes} -body {
    small shield_pin_opening opening
} -result $pass

test layout-pin-opening-unlisted {the same hole fails when no opening is listed} -body {
    small shield_pin_opening
} -result {1 {layout check: fail} {{rule 6: the shield leaves 2.56 um2 of the periphery uncovered, 1.6 x 1.6 um at (9.7, -6.8) to (11.3, -5.2) um}}}

test layout-pin-opening-past {a hole one grid step wider than its listed opening fails} -body {
    small shield_pin_opening opening_past
} -result {1 {layout check: fail} {{rule 6: the shield leaves 0.008 um2 of the periphery uncovered, 0.005 x 1.6 um at (9.7, -6.8) to (9.705, -5.2) um}}}

# MISSING INPUTS

test layout-no-shield {a top without metal 5 fails and names the layer} -body {
    lrange [small no_shield] 0 1
} -result {1 {layout check: fail}}

test layout-no-shield-lines {the missing shield is named, with its label and the bare periphery} -body {
    lindex [small no_shield] 2
} -result {{rule 6: small_top has no shield layer (metal5, via4, rmetal5, mimcap2contact, mrdlcontact)} {rule 6: no label VSS on a shield layer ties the shield} {rule 6: the shield leaves 314.7614 um2 of the periphery uncovered, 14.46 x 24.53 um at (-3, -10) to (11.46, 14.53) um}}

test layout-ring-no-tap {a ring cell without tap fails and names the layers} -body {
    small ring_no_tap
} -result {1 {layout check: fail} {{rule 3: the guard ring of column pair column_0 has no tap (mvpsubdiff, mvpsubdiffcont)} {rule 3: the guard ring of column pair column_1 has no tap (mvpsubdiff, mvpsubdiffcont)}}}

test layout-ring-unlabelled {a ring without its VSS label fails} -body {
    small ring_unlabelled
} -result {1 {layout check: fail} {{rule 4: the guard ring of column pair column_0 carries no label VSS} {rule 4: the guard ring of column pair column_1 carries no label VSS}}}

test layout-pin-opening-unlabelled {a listed pin opening without its pin label fails, though its hole is excused} -body {
    small shield_pin_opening opening_unlabelled
} -result {1 {layout check: fail} {{rule 6: the shield's pin opening PIN, (9.7, -6.8) to (11.3, -5.2) um, holds no label PIN in small_top}}}

test layout-missing-cell {a cell file missing from the path fails and names the cell} -body {
    set folder [variant missing_cell column_ring {apply {text {}}}]
    lassign [check small_top $folder [file join $cases small.settings]] code last findings
    list $code $last [string map [list $folder FOLDER] $findings]
} -result {1 {layout check: fail} {{rule 1: the cell column_ring, used in column, is not in FOLDER}}}

test layout-missing-top {a top cell that is not on the path fails} -body {
    set folder [draw base]
    lassign [check absent_top $folder [file join $cases small.settings]] code last findings
    list $code $last [string map [list $folder FOLDER] $findings]
} -result {1 {layout check: fail} {{rule 1: the cell absent_top is not in FOLDER}}}

test layout-wrong-kit {a cell drawn for another kit fails} -body {
    set folder [variant wrong_kit column_load {apply {text {string map {"tech sky130A" "tech nokit"} $text}}}]
    lassign [check small_top $folder [file join $cases small.settings]] code last findings
    list $code $last [string map [list $folder FOLDER] $findings]
} -result {1 {layout check: fail} {{rule 1: the cell column_load in FOLDER/column_load.mag is drawn for nokit, but Magic runs sky130A}}}

# The cut falls on the last line of the file, whichever line that is.
test layout-truncated {a cell file cut short fails} -body {
    set folder [variant truncated column {apply {text {string range $text 0 [string first "use column_ring" $text]+10}}}]
    set handle [open [file join $folder column.mag]]
    set last [llength [split [read $handle] \n]]
    close $handle
    lassign [check small_top $folder [file join $cases small.settings]] code verdict findings
    list $code $verdict [string map [list $folder FOLDER "line $last " "line LAST "] $findings]
} -result {1 {layout check: fail} {{rule 1: FOLDER/column.mag line LAST is not understood: "use column_"}}}

test layout-unknown-layer {a layer the kit does not know fails} -body {
    set folder [variant unknown_layer column_hold {apply {text {string map {"<< mimcap >>" "<< nokitcap >>"} $text}}}]
    lassign [check small_top $folder [file join $cases small.settings]] code last findings
    list $code $last [string map [list $folder FOLDER] $findings]
} -result {1 {layout check: fail} {{rule 1: FOLDER/column_hold.mag line 4 names the layer "nokitcap", which the sky130A tech does not know}}}

test layout-no-array-ring {a top without the array's ring cell fails} -body {
    small base no_array_ring
} -result {1 {layout check: fail} {{rule 1: small_top holds 0 array guard rings nokit_ring below it, expected one, so the periphery that the shield must cover is not known}}}

# SETTINGS

test layout-column-count {fewer column pairs than the settings ask fails} -body {
    small base three
} -result {1 {layout check: fail} {{rule 2: small_top holds 2 column pairs, the settings ask 3}}}

test layout-unknown-setting {a settings file with an unknown key fails} -body {
    lassign [small base unknown_key] code last findings
    list $code $last [string map [list $cases CASES] $findings]
} -result {1 {layout check: fail} {{rule 1: the settings file CASES/unknown_key.settings sets the unknown key "colums"}}}

test layout-missing-settings {a settings file that is not there fails} -body {
    lassign [small base absent] code last findings
    list $code $last [string map [list $cases CASES] $findings]
} -result {1 {layout check: fail} {{rule 1: cannot read the settings file CASES/absent.settings}}}

test layout-crash {an error inside the check ends in fail} -body {
    lassign [small base garbled_list] code last findings
    list $code $last $findings [string match "layout check: stopped by an error: *" [lindex $checked end-1]]
} -result {1 {layout check: fail} {} 1}

file delete -force $scratch
cleanupTests
