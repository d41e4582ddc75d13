# Helpers shared by the layout suites that extract with Magic, sourced
# inside Magic. Each suite sets ::scratch to its own run folder.

# Lines of a flat Magic extraction of a cell, written in the named folder
# under the suite's scratch folder. A cthresh of 0 keeps every coupling
# capacitor; without one ext2spice keeps the threshold it has.
proc extract_lines {cell folder {cthresh {}}} {
    set folder [file join $::scratch $folder]
    file delete -force $folder
    file mkdir $folder
    load $cell -silent
    set here [pwd]
    cd $folder
    extract do local
    extract all
    ext2spice hierarchy off
    if {$cthresh ne {}} {
        ext2spice cthresh $cthresh
    }
    ext2spice -o $cell.spice
    cd $here
    set file [file join $folder $cell.spice]
    if {![file readable $file]} {
        error "extraction of $cell wrote no $cell.spice"
    }
    set handle [open $file]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Coupling capacitance in fF between each two nets of extracted lines,
# each pair once in sorted order; an extraction without one is an error.
proc coupling_caps {lines cell} {
    set caps [dict create]
    foreach line $lines {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpa]?)(\s.*)?$} $line -> a b value unit]} {
            set key [lsort [list $a $b]]
            set scale [dict get {f 1.0 p 1000.0 a 0.001 {} 1e15} $unit]
            dict set caps $key [expr {[coupling $caps $a $b] + $value * $scale}]
        }
    }
    if {[dict size $caps] == 0} {
        error "extraction of $cell holds no coupling capacitor"
    }
    return $caps
}

# The coupling between two nets, 0 where the extraction holds none
proc coupling {caps a b} {
    set key [lsort [list $a $b]]
    return [expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}]
}
