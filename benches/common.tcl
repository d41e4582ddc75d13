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

# RUNS
proc simulate {file} {
    global work
    set log [file join $work [file rootname $file].log]
    set data [file join $work [file rootname $file].txt]
    file delete -force $data $log
    set status [catch {exec ngspice -b [file join $work $file] >& $log} message]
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

proc post {script arguments} {
    global root
    if {[catch {exec python3 [file join $root benches $script] {*}$arguments 2>@1} output]} {
        fail "post-processing failed: $output"
    }
    set found {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "post-processing printed an unreadable line: $line"
        }
        dict set found $name $value
    }
    return $found
}
