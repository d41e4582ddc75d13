drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contact cut of 0.17 um centred on a point
proc cut {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Via stack from local interconnect up to metal 2 or metal 3
proc stack {x y top} {
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    cut mcon $x $y
    rect metal1 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$top eq "metal2"} return
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

load pixel -silent

# PHOTODIODE
rect ndiode 0.55 5.55 4.55 9.55
cut ndiodec 4.2 5.8

# TRANSFER AND RESET
# One diffusion strip carries PD, MTX, FD, MRST and the reset drain.
# The strip is 0.6 um wide under MRST and 0.42 um under MTX, and it
# narrows 0.1 um below the MTX gate to keep field poly off the wide part.
rect mvndiff 4.95 2.55 5.55 4.20
rect mvndiff 4.95 4.20 5.37 5.50
rect poly 4.82 3.30 6.10 3.80
rect poly 4.82 4.30 6.10 4.80
cut mvndc 5.25 2.90
cut mvndc 5.25 4.00
cut mvndc 5.16 5.135

# SOURCE FOLLOWER AND SELECT
rect mvndiff 6.95 0.95 7.95 2.35
rect mvndiff 6.95 2.35 9.45 7.65
rect poly 6.82 2.95 9.58 6.95
rect poly 6.44 3.835 6.82 4.165
rect poly 6.22 1.65 8.08 2.15
foreach x {7.25 7.65} {
    cut mvndc $x 1.30
}
foreach x {7.20 7.60 8.00 8.40 8.80 9.20} {
    cut mvndc $x 7.30
}

# SUBSTRATE TAP
rect psd 0.60 0.35 4.40 0.75
foreach x {0.85 1.25 1.65 2.05 2.45 2.85 3.25 3.65 4.05} {
    cut psc $x 0.55
}

# POLY CONTACTS
cut pc 5.935 3.55
cut pc 5.935 4.55
cut pc 6.605 4.00
cut pc 6.385 1.90

# LOCAL INTERCONNECT
rect locali 4.115 5.05 5.325 5.22   ;# PD to MTX source
rect locali 4.115 5.05 4.285 5.965
rect locali 5.085 3.915 6.77 4.085  ;# FD to MSF gate
rect locali 0.685 0.465 4.215 0.635
rect locali 7.085 1.215 7.815 1.385
rect locali 7.035 7.215 9.365 7.385

# ROW LINES
rect metal1 0.00 0.30 10.00 0.80     ;# VSS
rect metal2 0.00 1.75 10.00 2.05     ;# SEL
rect metal2 0.00 3.40 10.00 3.70     ;# RST
rect metal2 0.00 4.40 10.00 4.70     ;# TX
foreach x {0.85 1.65 2.45 3.25 4.05} {
    cut mcon $x 0.55
}
stack 6.385 1.90 metal2
stack 5.935 3.55 metal2
stack 5.935 4.55 metal2

# COLUMN LINES
rect metal3 5.00 0.00 5.50 10.00     ;# VDDPIX
rect metal3 9.00 0.00 9.40 10.00     ;# COL
stack 5.25 2.90 metal3
rect metal1 5.085 7.17 9.365 7.43
foreach x {7.20 8.00 8.80} {
    cut mcon $x 7.30
}
stack 5.25 7.30 metal3
rect metal1 7.085 1.17 9.365 1.43
foreach x {7.25 7.65} {
    cut mcon $x 1.30
}
stack 9.20 1.30 metal3

# PORTS
port_label VDDPIX metal3 5.00 9.40 5.50 9.80 1
port_label VSS metal1 0.10 0.30 0.50 0.80 2
port_label COL metal3 9.00 9.40 9.40 9.80 3
port_label SEL metal2 0.10 1.75 0.50 2.05 4
port_label RST metal2 0.10 3.40 0.50 3.70 5
port_label TX metal2 0.10 4.40 0.50 4.70 6
box values 5.60um 3.915um 5.80um 4.085um
label FD c locali
box values 4.115um 5.40um 4.285um 5.60um
label PD c locali

# OUTPUT
# Magic names a cell after the path it is saved to, so save from its folder.
set root [pwd]
file mkdir build/mag build/gds
cd build/mag
save pixel
cd $root
gds write build/gds/pixel.gds

drc style drc(full)
drc on
box values 0 0 10um 10um
drc check
drc catchup
puts "pixel DRC errors: [drc listall count total]"
units microns
foreach {why boxes} [drc listall why] {
    foreach area $boxes {
        puts "  $why: $area"
    }
}
quit -noprompt
