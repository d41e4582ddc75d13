# The LEF of meadow_top is written from the built layout. The committed
# copy in lef/ is compared with this one by sign-off's rebuilt check.
drc off
set root [pwd]
file mkdir build/lef
cd build/mag
if {![file exists meadow_top.mag]} {
    puts stderr "lef: build/mag/meadow_top.mag is missing"
    exit 1
}
load meadow_top -silent

# Every shape but the pins is written as obstruction, so a router sees the
# block whole.
lef write [file join $root build lef meadow_top.lef] -hide
quit -noprompt
