v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 80 -82 0 0 0.2 0.2 {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VDDPIX dir=inout}
L 4 80 -40 100 -40 {}
T {VDDPIX} 75 -44 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 4 80 40 100 40 {}
T {VSS} 75 36 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=COL dir=inout}
L 4 80 0 100 0 {}
T {COL} 75 -4 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SEL dir=in}
L 4 -100 -40 -80 -40 {}
T {SEL} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RST dir=in}
L 4 -100 0 -80 0 {}
T {RST} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TX dir=in}
L 4 -100 40 -80 40 {}
T {TX} -75 36 0 0 0.2 0.2 {}
