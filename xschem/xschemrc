source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set top_is_subckt 1
set lvs_netlist 1

# Column sizes from the sizing code, read by tcleval() in the column schematic
set meadow_sizes_file [file join [file dirname [file dirname [file normalize [info script]]]] build sizing sizes.tcl]
if {[file exists $meadow_sizes_file]} {
    set ::meadow_sizes [source $meadow_sizes_file]
}
