package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set bench_name voltages
source [file join $root benches common.tcl]
set cases [file join $root tests cases voltages]
set post [file join $root benches voltages.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] voltages_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# Exit code, the figure (or "" when none is printed) and the report line
proc measure {data devices} {
    set reported [file join $::scratch report.txt]
    file delete -force $reported
    set code [catch {exec python3 $::post --data [file join $::cases $data] \
        --devices [file join $::cases $devices] --report $reported 2>@1} output]
    set value ""
    regexp -line {^device_voltage_v = (\S+)$} $output -> value
    set line ""
    if {[file exists $reported]} {
        set line [string trim [read_text $reported]]
    }
    return [list $code $value $line $output]
}

# MEASUREMENT
test voltages-just-past {a gate 5.505 V above its source reads 5.505 V, past the 5.5 V row} -body {
    lassign [measure one_fet.txt one_fet.map] code value line
    list $code $value [expr {$value > 5.5}] $line
} -result {0 5.505 1 {highest device voltage 5.5050 V, gate to source of x.m1 (nfet) at 1.0000e-06 s}}

test voltages-at-limit {a gate exactly 5.5 V above its source reads 5.5 V} -body {
    lrange [measure at_limit.txt one_fet.map] 0 1
} -result {0 5.5}

test voltages-order-ab {of two devices the worse is picked when it is listed second} -body {
    lrange [measure two_fets.txt two_fets_ab.map] 0 2
} -result {0 5 {highest device voltage 5.0000 V, gate to source of x.mb (nfet) at 2.0000e-06 s}}

test voltages-order-ba {of two devices the worse is picked when it is listed first} -body {
    lrange [measure two_fets.txt two_fets_ba.map] 0 2
} -result {0 5 {highest device voltage 5.0000 V, gate to source of x.mb (nfet) at 2.0000e-06 s}}

test voltages-pfet {a pfet gate 4.8 V under its source counts as 4.8 V} -body {
    lrange [measure pfet.txt pfet.map] 0 2
} -result {0 4.8 {highest device voltage 4.8000 V, gate to source of x.mp (pfet) at 1.0000e-06 s}}

test voltages-diode-reverse {a diode 4 V in reverse beats a 3 V gate} -body {
    lrange [measure diodes.txt diode_reverse.map] 0 2
} -result {0 4 {highest device voltage 4.0000 V, cathode to anode of x.d1 (diode) at 1.0000e-06 s}}

test voltages-diode-forward {a diode 5.2 V forward is not counted as reverse} -body {
    lrange [measure diodes.txt diode_forward.map] 0 2
} -result {0 3 {highest device voltage 3.0000 V, gate to source of x.m1 (nfet) at 1.0000e-06 s}}

test voltages-start {a peak before the start is not judged} -body {
    set code [catch {exec python3 $post --data [file join $cases one_fet.txt] \
        --devices [file join $cases one_fet.map] --start 1.5e-6 2>@1} output]
    list $code $output
} -result {0 {device_voltage_v = 2}}

test voltages-start-at-peak {a start on the peak judges it} -body {
    set code [catch {exec python3 $post --data [file join $cases one_fet.txt] \
        --devices [file join $cases one_fet.map] --start 1e-6 2>@1} output]
    list $code $output
} -result {0 {device_voltage_v = 5.505}}

test voltages-start-late {a start at or past the end of the table fails} -body {
    set code [catch {exec python3 $post --data [file join $cases one_fet.txt] \
        --devices [file join $cases one_fet.map] --start 2e-6 2>@1} output]
    list $code [regexp {cannot start at 2e-06 s} $output]
} -result {1 1}

# BAD INPUT
foreach {name data devices pattern} {
    missing-node one_fet.txt missing_node.map {has no column gate_absent}
    short-line one_fet.txt short_line.map {line 1 gives 3 nodes to a nfet}
    unknown-kind one_fet.txt unknown_kind.map {line 1 names no device kind}
    empty-list one_fet.txt empty.map {lists no device}
    garbled-table garbled.txt one_fet.map {line 3 holds a field that is not a number}
    missing-table absent.txt one_fet.map {No such file}
    missing-list one_fet.txt absent.map {No such file}
} {
    test voltages-$name "$name fails and prints no figure" -body {
        lassign [measure $data $devices] code value line output
        list $code $value [regexp -- $pattern $output]
    } -result {1 {} 1}
}

# DEVICE LIST
test terminals-cell {ports take the deck's nodes and inner nets the instance's own} -body {
    device_terminals xc [read_text [file join $cases cell.spice]] cell {vdd 0 in_deck out_deck}
} -result {{xc.x0 nfet xc.mid in_deck 0 0} {xc.x1 pfet out_deck xc.mid vdd vdd} {xc.x2 diode 0 xc.pd}}

test terminals-map {the map lists each device and the deck writes each node once} -body {
    set devices [device_terminals xc [read_text [file join $cases cell.spice]] cell {vdd 0 in_deck out_deck}]
    set vectors [device_map [file join $scratch cell.map] $devices]
    list $vectors [llength [split [string trim [read_text [file join $scratch cell.map]]] \n]]
} -result {{v(xc.mid) v(in_deck) v(out_deck) v(vdd) v(xc.pd)} 3}

test terminals-thin-oxide {a kit device of another kind fails} -body {
    catch {device_terminals xc [read_text [file join $cases thin_oxide.spice]] cell {vdd 0 a b}} message
    set message
} -result {the cell holds x0 of sky130_fd_pr__nfet_01v8, whose voltages the bench does not judge}

test terminals-no-device {a cell with no device fails} -body {
    catch {device_terminals xc [read_text [file join $cases no_device.spice]] cell {vdd 0 a b}} message
    set message
} -result {the cell holds no 5 V transistor or photodiode}

test terminals-node-count {an instance with one node short fails} -body {
    catch {device_terminals xc [read_text [file join $cases cell.spice]] cell {vdd 0 a}} message
    set message
} -result {the cell instance xc has 3 nodes for 4 ports}

# HAND VALUE
# An nfet with its gate ramped to 5.2 V and its bulk at -0.3 V has 5.5 V
# from gate to bulk, 5.2 V to the grounded source and 4.2 V to its drain
# at 1 V. The photodiode has 4 V across it in reverse.
test voltages-tiny-deck {the tiny deck reads the hand value of 5.5 V, gate to bulk} -body {
    set netlist [join [list \
        ".subckt cell VDD VSS IN OUT" \
        "X0 mid IN VSS bulk sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5" \
        "X2 VSS pd sky130_fd_pr__diode_pw2nd_05v5 perim=16 area=16" \
        "vbulk bulk VSS -0.3" "vmid mid VSS 1.0" "vpd pd VSS 4.0" ".ends"] \n]
    set devices [device_terminals xt $netlist cell {vdd 0 gate out}]
    set vectors [device_map [file join $scratch tiny.map] $devices]
    write_text [file join $scratch tiny.sp] [join [list "* tiny deck for the device voltages" \
        ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt" $netlist \
        "vdd vdd 0 5" "vgate gate 0 pwl(0 0 1u 5.2 2u 5.2)" "xt vdd 0 gate out cell" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "tran 10n 2u" \
        "wrdata [file join $scratch tiny.txt] [join $vectors]" "quit" ".endc" ".end"] \n]
    write_text [file join $scratch .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    set env(SPICE_USERINIT_DIR) $scratch
    exec ngspice -b [file join $scratch tiny.sp] > [file join $scratch tiny.log] 2>@1
    unset env(SPICE_USERINIT_DIR)
    set reported [file join $scratch tiny_report.txt]
    set output [exec python3 $post --data [file join $scratch tiny.txt] \
        --devices [file join $scratch tiny.map] --report $reported]
    regexp {device_voltage_v = (\S+)} $output -> value
    list $devices [expr {abs($value - 5.5) < 1e-3}] [regexp {gate to bulk of xt.x0} [read_text $reported]]
} -result {{{xt.x0 nfet xt.mid gate 0 xt.bulk} {xt.x2 diode 0 xt.pd}} 1 1}

file delete -force $scratch
cleanupTests
