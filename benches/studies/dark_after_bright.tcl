# Study of the second review's case C1, run outside CI on the schematics:
#   tclsh benches/studies/dark_after_bright.tcl build/studies/dark_after_bright
# Two rows share one column line. Row 1 is dark, row 0 is dark or at full
# scale, and the standing current of the buffer followers is on or off.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work [file normalize [lindex $argv 0]]
if {$work eq ""} {
    puts stderr "usage: tclsh dark_after_bright.tcl FOLDER"
    exit 1
}
file mkdir $work
set timing [source [file join $root sizing timing.tcl]]
set vtxh [dict get $timing vtxh]
set full_scale 2.95e-9                  ;# the pixel bench's full-scale photocurrent
set start 3.0                           ;# row 0 starts here, after the flush
set edge 0.01

proc us {value} {return [format %.4fu $value]}

# One PWL that is high over the given windows (start, width in us)
proc windows {level args} {
    global edge
    set points [list 0 0]
    foreach {from width} $args {
        lappend points [us $from] 0 [us [expr {$from + $edge}]] $level \
            [us [expr {$from + $width}]] $level [us [expr {$from + $width + $edge}]] 0
    }
    return "pwl([join $points])"
}

proc window {name} {
    global timing start
    set from [expr {$start + [dict get $timing $name start]}]
    return [list $from [dict get $timing $name width] [expr {$from + 10}] [dict get $timing $name width]]
}

# DECKS
set results {}
foreach {case bright standing} [list bright_on $full_scale 1 dark_on 0 1 bright_off $full_scale 0 dark_off 0 0] {
    set lines [list "* dark row after a bright or dark row, $case" \
        ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt" \
        ".include \"[file join $root build spice pixel.spice]\"" \
        ".include \"[file join $root build spice column.spice]\"" \
        ".option gmin=1e-15" \
        "vdd vdd 0 5" \
        "vsel0 sel0 0 pwl(0 5 [us [expr {$start + 10}]] 5 [us [expr {$start + 10 + $edge}]] 0)" \
        "vsel1 sel1 0 [windows 5 [expr {$start + 10}] 10]"]
    foreach row {0 1} {
        set offset [expr {$start + 10 * $row}]
        set rst [dict get $timing rst]
        set tx [dict get $timing tx]
        lappend lines "vrst$row rst$row 0 [windows 5 0 [expr {$start - 1}] [expr {$offset + [dict get $rst start]}] [dict get $rst width]]" \
            "vtx$row tx$row 0 [windows $vtxh [expr {$start - 2}] 1 [expr {$offset + [dict get $tx start]}] [dict get $tx width]]" \
            "xp$row vdd 0 col sel$row rst$row tx$row pixel"
    }
    set csel [lindex [dict get $timing csel] 0]
    lappend lines "vshr shr 0 [windows 5 {*}[window shr]]" \
        "vshs shs 0 [windows 5 {*}[window shs]]" \
        "vcsel csel 0 [windows 5 [expr {$start + [dict get $csel start]}] [dict get $csel width] [expr {$start + 10 + [dict get $csel start]}] [dict get $csel width]]" \
        "iph0 xp0.pd 0 pwl(0 0 [us [expr {$start - 1 + $edge}]] 0 [us [expr {$start - 1 + 2 * $edge}]] $bright [us [expr {$start + 3}]] $bright [us [expr {$start + 3 + $edge}]] 0)" \
        "ccol col 0 2p" \
        "iref vdd nbias 1u" \
        "xmref nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=0.42"
    if {$standing} {
        lappend lines "ipref pbias 0 0.5u" "xmpref pbias pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42"
    } else {
        lappend lines "vpbias pbias 0 5"
    }
    set read0 [expr {$start + [dict get $csel start] + [dict get $csel width] - 0.05}]
    set read1 [expr {$read0 + 10}]
    set reset1 [expr {$start + 10 + [dict get $timing shr start] + [dict get $timing shr width] - 0.1}]
    lappend lines "ibr vdd outr 5u" "ibs vdd outs 5u" "cbr outr 0 2p" "cbs outs 0 2p" \
        "xcol col nbias pbias shr shs csel vdd 0 outr outs column" \
        ".control" "set num_threads=1" "tran 2n [us [expr {$start + 20}]] 0 5n" \
        "meas tran r0r find v(outr) at=[us $read0]" "meas tran r0s find v(outs) at=[us $read0]" \
        "meas tran r1r find v(outr) at=[us $read1]" "meas tran r1s find v(outs) at=[us $read1]" \
        "meas tran fd1 find v(xp1.fd) at=[us $reset1]" \
        "let row0 = r0r - r0s" "let row1 = r1r - r1s" \
        "echo \"result $case row0 = \$&row0 row1 = \$&row1 fd1 = \$&fd1\"" \
        quit .endc .end
    set deck [file join $work $case.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        puts stderr "ngspice failed on $case: [lindex [split $output \n] end]"
        exit 1
    }
    if {![regexp -line {^result (\S+) row0 = (\S+) row1 = (\S+) fd1 = (\S+)$} $output -> name row0 row1 fd1]} {
        puts stderr "no result line from $case"
        exit 1
    }
    lappend results [format "%-10s  row 0 %8.2f mV  row 1 %8.2f mV  FD of row 1 at its reset sample %.3f V" \
        $case [expr {$row0 * 1e3}] [expr {$row1 * 1e3}] $fd1]
}
puts [join $results \n]
