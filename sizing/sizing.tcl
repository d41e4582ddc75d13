package require Tcl 8.6

namespace eval sizing {
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19
    variable celsius 273.15
}

# CHECKED INPUT
proc sizing::fail {message} {
    return -code error -errorcode SIZING $message
}

proc sizing::number {text what} {
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $pattern $text] || !([string is double -strict $text] && abs($text) < Inf)} {
        fail "$what is not a finite number: \"$text\""
    }
    return [expr {double($text)}]
}

proc sizing::positive {text what} {
    set value [number $text $what]
    if {$value <= 0} {
        fail "$what must be positive, not $text"
    }
    return $value
}

# WORST OF A SET
# Ties keep the first key in order.
proc sizing::pick {sense values} {
    if {$sense ni {least greatest}} {
        fail "pick takes least or greatest, not $sense"
    }
    if {[dict size $values] == 0} {
        fail "nothing to pick the $sense value from"
    }
    set best ""
    dict for {key value} $values {
        set value [number $value "value of $key"]
        if {$best eq "" || ($sense eq "least" && $value < $found) || ($sense eq "greatest" && $value > $found)} {
            set best $key
            set found $value
        }
    }
    return [list $best $found]
}

# LIMITS
# Figures carry rounding residue, so a figure equal to its limit to within
# one part in 1e9 meets it.
proc sizing::at_least {value limit} {
    set value [number $value figure]
    set limit [number $limit limit]
    expr {$value >= $limit - 1e-9 * abs($limit)}
}

proc sizing::at_most {value limit} {
    set value [number $value figure]
    set limit [number $limit limit]
    expr {$value <= $limit + 1e-9 * abs($limit)}
}

proc sizing::within {value low high} {
    expr {[at_least $value $low] && [at_most $value $high]}
}

# Narrowest width whose worst figure is at most the limit, or "" if none is.
proc sizing::narrowest {figures limit} {
    set best ""
    dict for {width figure} $figures {
        set value [positive $width width]
        if {[at_most $figure $limit] && ($best eq "" || $value < $least)} {
            set best $width
            set least $value
        }
    }
    return $best
}

# KT/C
proc sizing::ktc {capacitance kelvin} {
    variable boltzmann
    set capacitance [positive $capacitance capacitance]
    set kelvin [positive $kelvin temperature]
    return [expr {sqrt($boltzmann * $kelvin / $capacitance)}]
}

# PIXEL BOUND
# The charge that both the photodiode and FD hold, the smaller of the two,
# over the photodiode's noise charge. Returns the bound in dB, the side
# that sets it and its charge in electrons.
proc sizing::pixel_bound {pd_cap pd_swing fd_cap fd_swing noise} {
    variable electron
    set sides [dict create \
        photodiode [expr {[positive $pd_cap "photodiode capacitance"] * [positive $pd_swing "photodiode swing"] / $electron}] \
        fd [expr {[positive $fd_cap "FD capacitance"] * [positive $fd_swing "FD swing"] / $electron}]]
    lassign [pick least $sides] side charge
    return [list [expr {20 * log10($charge / [positive $noise "noise charge"])}] $side $charge]
}

# SETTLING
# The line slews the whole step before the follower takes over, and the
# small-signal part is then counted from the whole step as well. Both are
# upper bounds, so the sum is too.
proc sizing::settling {step capacitance current resistance error window} {
    set step [positive $step step]
    set capacitance [positive $capacitance capacitance]
    set current [positive $current "bias current"]
    set resistance [positive $resistance "output resistance"]
    set error [positive $error "settling error"]
    set window [positive $window "sampling window"]
    if {$error >= $step} {
        fail "settling error $error V is not below the step $step V"
    }
    set slew [expr {$capacitance * $step / $current}]
    set tau [expr {$capacitance * $resistance}]
    set count [expr {log($step / $error)}]
    set total [expr {$slew + $count * $tau}]
    return [dict create slew $slew tau $tau count $count small [expr {$count * $tau}] \
        total $total window $window pass [at_most $total $window]]
}

# ROW TABLE
# Checks of the row sequence on its own, each {name value limit pass} with
# times in us. An edge takes edge_us, so a window that starts when another
# ends must wait for that edge.
# The reset sample's clamp sits at least margin under the line's reset
# level and above the line's swing.
proc sizing::shr_clamp_fits {level line swing margin} {
    expr {[at_most $level [expr {$line - $margin}]] && [at_least $level $swing]}
}

proc sizing::window_times {timing name} {
    if {![dict exists $timing $name start] || ![dict exists $timing $name width]} {
        fail "the row timing has no $name window with a start and a width"
    }
    set start [number [dict get $timing $name start] "$name start"]
    set width [positive [dict get $timing $name width] "$name width"]
    return [list $start [expr {$start + $width}] $width]
}

proc sizing::row_checks {timing sample} {
    foreach key {row_us edge_us} {
        if {![dict exists $timing $key]} {
            fail "the row timing has no $key"
        }
    }
    set row [positive [dict get $timing row_us] row_us]
    set edge [positive [dict get $timing edge_us] edge_us]
    foreach name {sel pulse rst shr clamp tx shs hold park park_pulse precharge flush fill flush_tx} {
        set $name [window_times $timing $name]
    }
    set checks {}
    foreach name {shr shs} {
        lappend checks [list "$name width" [lindex [set $name] 2] $sample             [at_least [lindex [set $name] 2] $sample]]
    }
    set next [expr {$row + [lindex $sel 0] - 1.0}]
    set crowbar [window_times $timing crowbar]
    set reads {}
    set bus {}
    foreach key {csel crowbar_csel} {
        if {![dict exists $timing $key]} {
            fail "the row timing has no $key windows"
        }
        if {[llength [dict get $timing $key]] != 2} {
            fail "the row timing gives [llength [dict get $timing $key]] $key windows, not one for each of the two slots"
        }
        set index 0
        foreach window [dict get $timing $key] {
            set what "[string map {_ " "} $key] $index"
            set start [number [dict get $window start] "$what start"]
            set end [expr {$start + [positive [dict get $window width] "$what width"] + $edge}]
            lappend checks [list "$what end" $end $next [at_most $end $next]]
            lappend reads $end
            lappend bus [list $what $start $end]
            incr index
        }
    }

    # Both slots of a bus share its lines, so the four reads follow each
    # other in the order first reads, crowbar reads, and none may start
    # before the signal sample is off.
    set early [expr {[lindex $shs 1] + $edge}]
    set before shs
    foreach window $bus {
        lassign $window what start end
        lappend checks [list "$what after $before" $start $early [at_least $start $early]]
        set early $end
        set before $what
    }
    lassign [lindex $bus 1] what start last_first
    lappend checks [list "crowbar after first reads" [lindex $crowbar 0] $last_first [at_least [lindex $crowbar 0] $last_first]]
    foreach window [lrange $bus 2 3] {
        lassign $window what start end
        set early [expr {[lindex $crowbar 0] + $edge}]
        lappend checks [list "$what after crowbar" $start $early [at_least $start $early]]
    }
    # window, its start (0) or end (1), the earlier window, its point, and
    # whether the earlier edge must be over first
    set order {
        "pulse with rst" pulse 0 rst 0 0
        "rst after pulse" rst 1 pulse 1 1
        "shr after rst" shr 0 rst 1 1
        "tx after shr" tx 0 shr 1 1
        "clamp with shr" clamp 0 shr 0 0
        "clamp after shr" clamp 1 shr 1 1
        "tx after clamp" tx 0 clamp 1 1
        "fill in flush" fill 0 flush 0 0
        "flush tx with fill" flush_tx 0 flush 0 0
        "spill after fill" flush_tx 1 fill 1 1
        "flush rst after spill" flush 1 flush_tx 1 1
        "shs after tx" shs 0 tx 1 1
        "park after hold" park 0 hold 0 1
        "park pulse with park" park_pulse 0 park 0 0
        "park pulse after park" park_pulse 1 park 1 1
    }
    foreach {what later point earlier before wait} $order {
        set late [lindex [set $later] $point]
        set early [expr {[lindex [set $earlier] $before] + $wait * $edge}]
        lappend checks [list $what $late $early [at_least $late $early]]
    }

    # HOLD moves the line, so it waits 0.1 us after SHS is off, and the
    # park is over before the next row.
    set early [expr {[lindex $shs 1] + $edge + 0.1}]
    lappend checks [list "hold 0.1 us after shs" [lindex $hold 0] $early [at_least [lindex $hold 0] $early]]
    set end [expr {[lindex $park_pulse 1] + $edge}]
    lappend checks [list "park before next sel" $end $row [at_most $end $row]]

    # The precharge returns both hold capacitors to the held line, so it
    # waits for the last read and ends before HOLD is released.
    set last [tcl::mathfunc::max {*}$reads]
    lappend checks [list "precharge after reads" [lindex $precharge 0] $last [at_least [lindex $precharge 0] $last]]
    lappend checks [list "precharge after hold" [lindex $precharge 0] [expr {[lindex $hold 0] + $edge}] \
        [at_least [lindex $precharge 0] [expr {[lindex $hold 0] + $edge}]]]
    set end [expr {[lindex $precharge 1] + $edge}]
    lappend checks [list "precharge before hold release" $end [lindex $hold 1] [at_most $end [lindex $hold 1]]]

    # CB opens while both samples are on, and after its last read.
    set open [lindex $crowbar 1]
    lappend checks [list "crowbar after its reads" $open $last [at_least $open $last]]
    set early [expr {[lindex $precharge 0] + $edge}]
    lappend checks [list "crowbar opens in precharge" $open $early [at_least $open $early]]
    set late [expr {[lindex $precharge 1] - $edge}]
    lappend checks [list "crowbar open before precharge ends" $open $late [at_most $open $late]]
    set release [expr {[lindex $hold 1] - $row}]
    lappend checks [list "hold release after pulse" $release [expr {[lindex $pulse 1] + $edge}] \
        [at_least $release [expr {[lindex $pulse 1] + $edge}]]]
    lappend checks [list "hold release before rst end" $release [lindex $rst 1] [at_most $release [lindex $rst 1]]]
    set fill_start [lindex $fill 0]
    lappend checks [list "flush tx up at fill" [lindex $flush_tx 0] $fill_start [at_most [lindex $flush_tx 0] $fill_start]]
    lappend checks [list "clamp after hold release" [lindex $clamp 0] [expr {$release + $edge}] \
        [at_least [lindex $clamp 0] [expr {$release + $edge}]]]
    return $checks
}

# TRNOISE
# A trnoise source of rms amplitude a, resampled every step t, is white to
# well under 1/t with a one-sided density of 2 a^2 t. Through one pole of
# time constant tau (noise bandwidth 1/(4 tau)) it gives a^2 t / (2 tau),
# so the amplitude for a held node rms v is v sqrt(2 tau / t).
proc sizing::trnoise_amplitude {rms tau step} {
    set rms [positive $rms "held node rms"]
    set tau [positive $tau "time constant"]
    set step [positive $step "trnoise step"]
    if {$step > $tau / 10.0} {
        fail "a trnoise step of $step s is not well under the time constant of $tau s"
    }
    return [expr {$rms * sqrt(2.0 * $tau / $step)}]
}

# OFFSET
proc sizing::sample_sigma {values} {
    if {[llength $values] < 3} {
        fail "a sigma needs at least three samples, not [llength $values]"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number $value sample]}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

# COLUMN OFFSET
# A pfet follower's output is the frozen hold node plus its source-gate
# voltage. When CSEL closes, the follower current steps from the standing
# current to standing plus bus current, and the hold node moves by k times
# the step in source-gate voltage, k being the buffer's gate capacitance to
# its source and well over the hold capacitance. So
#   out = hold + (1 + k) Vsg(read) - k Vsg(sample).
# A relative current error d gives d / (gm/I) of Vsg. The bus load's error
# is in the read phase only, the standing source's in both. Each
# sensitivity is the output shift for 1 V of threshold shift on one device
# and the gm/I are in 1/V.
# The crowbar read sees the hold nodes shorted, so it carries the read
# term without k, and its subtraction leaves k times the read and sample
# terms.
proc sizing::current_sensitivities {k sample read standing bus standing_current bus_current {crowbar 0}} {
    set k [positive $k "buffer coupling k"]
    foreach name {sample read standing bus standing_current bus_current} {
        set $name [positive [set $name] [string map {_ " "} $name]]
    }
    set total [expr {$standing_current + $bus_current}]
    set gain [expr {$crowbar ? $k : 1.0 + $k}]
    set share [expr {$gain / $read / $total}]
    return [dict create \
        standing [expr {$standing * abs($share * $standing_current - $k / $sample)}] \
        bus [expr {$bus * $share * $bus_current}]]
}

# Dark offset sigma between two columns, their difference over sqrt 2.
# Each column holds two followers, two standing sources, and two bus
# loads that it shares with the other columns of its bus, so columns on one
# bus differ by follower and standing terms and neighbours by the bus loads
# as well. The sigmas are of one device's threshold.
proc sizing::column_offset {follower standing standing_sensitivity bus bus_sensitivity} {
    foreach name {standing standing_sensitivity bus bus_sensitivity} {
        set $name [positive [set $name] [string map {_ " "} $name]]
    }
    set follower [number $follower "follower"]
    if {$follower < 0} {
        fail "follower sigma must not be negative, not $follower"
    }
    set same [expr {2.0 * $follower ** 2 + 2.0 * ($standing_sensitivity * $standing) ** 2}]
    set buses [expr {2.0 * ($bus_sensitivity * $bus) ** 2}]
    return [dict create same [expr {sqrt($same)}] neighbour [expr {sqrt($same + $buses)}]]
}

# SWEEP CROSSINGS
# A table is a list of {x y} rows with x rising and y passing through the
# target once, falling or rising. The crossing is interpolated in log(y),
# which is straight in weak inversion.
proc sizing::crossing {rows target what {sense falling}} {
    set target [positive $target "$what target"]
    if {$sense ni {falling rising}} {
        fail "$what: a crossing is falling or rising, not $sense"
    }
    if {[llength $rows] < 2} {
        fail "$what: the sweep has fewer than two points"
    }
    set sign [expr {$sense eq "falling" ? 1 : -1}]
    set previous ""
    set found ""
    foreach row $rows {
        lassign $row x y
        if {$previous ne "" && $x <= [lindex $previous 0]} {
            fail "$what: the sweep does not rise at x = $x"
        }
        if {$found eq ""} {
            if {$previous ne ""} {
                lassign $previous x0 y0
                if {$sign * ($y0 - $target) >= 0 && $sign * ($y - $target) < 0} {
                    if {$y <= 0 || $y0 <= 0} {
                        fail "$what: a point next to the crossing near x = $x is not positive"
                    }
                    set found [expr {$x0 + ($x - $x0) * log($y0 / $target) / log($y0 / $y)}]
                }
            }
        } elseif {$sign * ($y - $target) >= 0} {
            fail "$what: y comes back through the target at x = $x"
        }
        set previous $row
    }
    if {$found eq ""} {
        lassign [lindex $rows 0] first
        lassign [lindex $rows end] last
        fail "$what: y is not $sense through $target between x = $first and $last"
    }
    return $found
}

# Value of a swept table at one x, interpolated between its two neighbours
proc sizing::value_at {rows x what} {
    set x [number $x "$what x"]
    if {[llength $rows] < 2} {
        fail "$what: the sweep has fewer than two points"
    }
    set previous ""
    foreach row $rows {
        lassign $row x1 y1
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {$x1 <= $x0} {
                fail "$what: the sweep does not rise at x = $x1"
            }
            if {$x >= $x0 && $x <= $x1} {
                return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
            }
        }
        set previous $row
    }
    fail "$what: x = $x lies outside the sweep from [lindex $rows 0 0] to [lindex $rows end 0]"
}

# NGSPICE OUTPUT
# Lines of the form "name = value" that the deck echoes. Every name must be
# there exactly once and hold a finite number.
proc sizing::read_values {text names what} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} [string trim $line] -> name value] && $name in $names} {
            if {[dict exists $found $name]} {
                fail "$what prints $name twice"
            }
            dict set found $name [number [string trim $value] "$what: $name"]
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$what prints no $name"
        }
    }
    return $found
}

# A wrdata table written with wr_singlescale and wr_vecnames. Returns the
# rows as lists of numbers after checking the header names.
proc sizing::read_table {file names} {
    if {![file readable $file]} {
        fail "$file is missing"
    }
    set handle [open $file]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        fail "$file holds no row under its header"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lrange $header 1 end] ne $names} {
        fail "$file names the columns [lrange $header 1 end], not $names"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            fail "$file line $number has [llength $fields] fields against [llength $header] names"
        }
        lappend rows [lmap field $fields {number $field "$file line $number"}]
    }
    return $rows
}

proc sizing::log_errors {text} {
    set pattern {(?i)^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small|no such vector|could not find|unable to open|undefined parameter|failed!?\s*$|is not a valid}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend errors [string trim $line]
        }
    }
    return $errors
}

# The kit's start-up settings (hsa compatibility, no model check) and one
# thread go in a .spiceinit of the work folder, as sign-off does. Decks in
# one call run side by side, one ngspice each, and each must sit in a
# folder of its own, whose .spiceinit its run reads.
proc sizing::simulate {deck} {
    return [lindex [simulate_decks [list $deck]] 0]
}

proc sizing::simulate_decks {decks} {
    set folders {}
    foreach deck $decks {
        set folder [file dirname $deck]
        if {$folder in $folders} {
            fail "two decks share the folder $folder"
        }
        lappend folders $folder
    }
    set saved [array get ::env SPICE_USERINIT_DIR]
    set runs {}
    foreach deck $decks folder $folders {
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $handle
        set log [file rootname $deck].log
        file delete -force $log
        set ::env(SPICE_USERINIT_DIR) $folder
        lappend runs [open |[list ngspice -b $deck >& $log] w]
    }
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    array set ::env $saved

    set texts {}
    foreach deck $decks run $runs {
        set status [catch {close $run} message]
        set log [file rootname $deck].log
        if {![file readable $log]} {
            fail "ngspice left no log for [file tail $deck]: $message"
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        set errors [log_errors $text]
        if {$errors ne ""} {
            fail "ngspice failed on [file tail $deck] ([lindex $errors 0]); see $log"
        }
        if {$status} {
            fail "ngspice failed on [file tail $deck]: [lindex [split $message \n] 0]; see $log"
        }
        if {![string match "*ngspice-* done*" $text]} {
            fail "ngspice did not finish [file tail $deck]; see $log"
        }
        lappend texts $text
    }
    return $texts
}

# KIT FILES
proc sizing::library {pdk} {
    set file [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $file]} {
        fail "the model library $file is missing"
    }
    return $file
}

# The MIM density and the edge growth come from the kit's capacitor
# parameters, and the unit formula is checked against the kit's subcircuit.
# Every section of the kit's library sets corner_factor to 1.
proc sizing::mim_parameters {library {corner nom}} {
    set folder [file join [file dirname $library] continuous]
    set path [file join $folder parameters_cap_$corner.spice]
    if {![file readable $path]} {
        fail "the capacitor parameters $path are missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values {}
    foreach name {ca dw} {
        set pattern "(?n)^\\.param\\s+sw_cap_mim_$name\\s*=\\s*\\{(\[^+*\}\]+)\\+corner_factor\\*(\[^\}\]+)\\}"
        if {![regexp $pattern $text -> base shift]} {
            fail "$path has no readable sw_cap_mim_$name"
        }
        dict set values $name [expr {[number $base sw_cap_mim_$name] + [number $shift "sw_cap_mim_$name corner shift"]}]
    }

    set path [file join $folder models_capacitors.spice]
    if {![file readable $path]} {
        fail "the capacitor models $path are missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    # Tcl takes the greediness of a whole pattern from its first quantifier,
    # so the subcircuit's end is found by index and not by a lazy pattern.
    if {![regexp -indices {\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s} $text found]} {
        fail "$path has no sky130_fd_pr__cap_mim_m3_1"
    }
    set start [lindex $found 0]
    set end [string first .ends $text $start]
    if {$end < 0} {
        fail "sky130_fd_pr__cap_mim_m3_1 in $path has no .ends"
    }
    set flat [regsub -all {\s+} [string range $text $start $end] ""]
    set pieces [list "wc=\{w+sw_cap_mim_dw*1e6\}" "lc=\{l+sw_cap_mim_dw*1e6\}" \
        "carea=\{sw_cap_mim_ca*wc*lc*(1+" "c=\{carea\}"]
    foreach piece $pieces {
        if {[string first $piece $flat] < 0} {
            fail "sky130_fd_pr__cap_mim_m3_1 in $path no longer reads $piece"
        }
    }
    return $values
}

proc sizing::mim_capacitance {w l units parameters} {
    set growth [expr {[dict get $parameters dw] * 1e6}]
    return [expr {$units * [dict get $parameters ca] * ($w + $growth) * ($l + $growth)}]
}

# BARRIER
# Rows within three kT/q of the drain are left out, because there the drain
# itself pinches the current off and the crossing would sit under FD whatever
# the gate does. An empty result means the barrier is above that limit.
proc sizing::barrier_level {rows drain floor current what} {
    set kept {}
    foreach row $rows {
        lassign $row source value
        if {$source <= $drain - $floor} {
            lappend kept [list $source $value]
        }
    }
    if {[llength $kept] < 2} {
        fail "$what: fewer than two points lie below FD"
    }
    if {[lindex $kept end 1] >= $current} {
        return ""
    }
    return [crossing $kept $current $what]
}

# CORNER RESULTS
proc sizing::corner_names {followers widths} {
    set names {reset_level lowest_fd hold_ron clamp_level filter_r filter_c}
    foreach {tag level current} $followers {
        lappend names col_$tag gm_$tag gmbs_$tag rout_$tag
    }
    foreach level {low high} {
        lappend names line_$level mirror_$level load_gm_$level follower_gm_$level
    }
    foreach width $widths {
        lappend names select_ron_[string map {. p} $width]
    }
    return $names
}

proc sizing::corner_result {folder text followers settings} {
    dict with settings {}
    set values [read_values $text [corner_names $followers $select_widths] "the corner deck"]
    set result [dict create followers $followers hold_ron [positive [dict get $values hold_ron] hold_ron] \
        clamp_level [positive [dict get $values clamp_level] clamp_level] \
        filter_r [positive [dict get $values filter_r] filter_r] filter_c [positive [dict get $values filter_c] filter_c]]
    foreach {tag level current} $followers {
        foreach name {col gm gmbs rout} {
            dict set result $name $tag [dict get $values ${name}_$tag]
        }
        positive [dict get $values rout_$tag] rout_$tag
    }
    foreach level {low high} {
        foreach name {line mirror load_gm follower_gm} {
            dict set result $name $level [positive [dict get $values ${name}_$level] ${name}_$level]
        }
    }
    foreach width $select_widths {
        dict set result select_ron $width [positive [dict get $values select_ron_[string map {. p} $width]] "select_ron at $width um"]
    }

    # reset level, against the deck's own
    set rows [read_table [file join $folder reset.txt] reset_current]
    set reset [crossing $rows $reset_end "reset level"]
    if {abs($reset - [dict get $values reset_level]) > 2e-3} {
        fail "the deck found the reset level at [dict get $values reset_level] V and the table at $reset V"
    }
    set expected [expr {$reference eq "" ? $lowest_fd_tt : $lowest_fd_tt + $reset - $reference}]
    set lowest [dict get $values lowest_fd]
    if {abs($lowest - $expected) > 2e-3} {
        fail "the deck set FD to $lowest V, not $expected V"
    }
    dict set result reset_level $reset
    dict set result lowest_fd $lowest

    # barrier at VTXH
    set floor [expr {3.0 * $thermal}]
    set rows [read_table [file join $folder barrier.txt] {v(fd) barrier_current}]
    foreach row $rows {
        if {abs([lindex $row 1] - $lowest) > 1e-4} {
            fail "barrier.txt holds FD at [lindex $row 1] V, not $lowest V"
        }
    }
    set barrier [barrier_level [lmap row $rows {list [lindex $row 0] [lindex $row 2]}] \
        $lowest $floor $barrier_current "barrier at VTXH"]
    dict set result barrier $barrier
    dict set result margin [expr {$barrier eq "" ? "" : $lowest - $barrier}]
    dict set result margin_floor $floor

    # highest VTXH, where the barrier sits the margin under FD
    set rows [read_table [file join $folder gate.txt] {v(pdsweep) gate_current}]
    set source [expr {$lowest - $margin}]
    foreach row $rows {
        if {abs([lindex $row 1] - $source) > 1e-4} {
            fail "gate.txt holds the source at [lindex $row 1] V, not $source V"
        }
    }
    dict set result highest_vtxh [crossing [lmap row $rows {list [lindex $row 0] [lindex $row 2]}] \
        $barrier_current "highest VTXH" rising]

    # lowest HOLD level whose clamp meets the line's reset level, and the
    # clamp at the reset sample's HOLD level
    set rows [read_table [file join $folder clamp.txt] v(clamp)]
    dict set result lowest_hold [crossing $rows [dict get $result line high] "lowest HOLD level" rising]
    dict set result shr_clamp [value_at $rows $clamp_gate "clamp at the reset sample's HOLD level"]
    return $result
}

# MISMATCH RESULTS
# Returns sigma, coefficient and mean |Vgs| for each device kind, in V and V m.
proc sizing::mismatch_result {file count supply size} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names v(n$index) v(p$index)
    }
    set rows [read_table $file $names]
    if {[llength $rows] != 1} {
        fail "$file holds [llength $rows] operating points, not one"
    }
    set values [lrange [lindex $rows 0] 1 end]
    set nfet {}
    set pfet {}
    foreach {n p} $values {
        lappend nfet $n
        lappend pfet [expr {$supply - $p}]
    }
    set result {}
    foreach device {nfet pfet} {
        set samples [set $device]
        set sigma [sample_sigma $samples]
        set mean [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
        dict set result $device [list $sigma [expr {$sigma * $size * 1e-6}] $mean]
    }
    return $result
}

# BUS SETTLING
# Time from the select edge at start until a column of a tran table last
# lies further than error from its final value, or 0 if it never does
# after the edge. The final value is the table's last point.
proc sizing::settle_time {rows column start error what} {
    set error [positive $error "$what settling error"]
    if {[llength $rows] < 2} {
        fail "$what: the transient has fewer than two points"
    }
    if {$column < 1 || $column >= [llength [lindex $rows 0]]} {
        fail "$what: the transient has no column $column"
    }
    set final [lindex $rows end $column]
    if {[lindex $rows end 0] <= $start} {
        fail "$what: the transient ends before the select edge"
    }
    set last $start
    foreach row $rows {
        set time [lindex $row 0]
        if {$time > $start && abs([lindex $row $column] - $final) > $error} {
            set last $time
        }
    }
    return [expr {$last - $start}]
}

# Least and greatest incremental gain of a column of a DC sweep, and
# their ratio. The sweep must rise.
proc sizing::flatness {rows column what} {
    if {[llength $rows] < 3} {
        fail "$what: the sweep has fewer than three points"
    }
    set gains {}
    set previous ""
    foreach row $rows {
        set row [lmap value [lrange $row 0 $column] {number $value "$what sweep"}]
        if {$previous ne ""} {
            set dx [expr {[lindex $row 0] - [lindex $previous 0]}]
            if {$dx <= 0} {
                fail "$what: the sweep does not rise at x = [lindex $row 0]"
            }
            lappend gains [expr {([lindex $row $column] - [lindex $previous $column]) / $dx}]
        }
        set previous $row
    }
    set least [tcl::mathfunc::min {*}$gains]
    set greatest [tcl::mathfunc::max {*}$gains]
    if {$greatest <= 0} {
        fail "$what: the gain is nowhere positive"
    }
    return [list $least $greatest [expr {$least / $greatest}]]
}

# Swing of a DC transfer {x y} from the clamp level down to 0 V over its
# swing from high down to low.
proc sizing::overexposure {rows clamp low high what} {
    foreach name {clamp low high} {
        set $name [number [set $name] "$what $name"]
    }
    if {$high <= $low} {
        fail "$what: the high level $high V is not above the low level $low V"
    }
    set designed [expr {[value_at $rows $high $what] - [value_at $rows $low $what]}]
    if {$designed <= 0} {
        fail "$what: the transfer does not rise from $low to $high V"
    }
    return [expr {([value_at $rows $clamp $what] - [value_at $rows 0.0 $what]) / $designed}]
}

# The candidate with the least area whose noise is within share of the
# least noise, of those that pass. Ties in area keep the quieter one.
# Candidates is a dict of name to {area noise pass}, where the area is what
# the layout pays for, the fingers' summed W in a column of fixed pitch.
proc sizing::choose_buffer {candidates share} {
    set share [positive $share "noise share"]
    set passing [dict filter $candidates script {name values} {lindex $values 2}]
    if {[dict size $passing] == 0} {
        fail "no buffer candidate passes"
    }
    lassign [pick least [dict map {name values} $passing {lindex $values 1}]] quietest least
    set best ""
    dict for {name values} $passing {
        lassign $values area noise
        set area [positive $area "gate area of $name"]
        if {![at_most $noise [expr {$least * $share}]]} continue
        if {$best eq "" || $area < $best_area || ($area == $best_area && $noise < $best_noise)} {
            set best $name
            set best_area $area
            set best_noise $noise
        }
    }
    return $best
}
