v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {@symname} -60 -196 0 0 0.3 0.3 {}
T {@name} 120 -402 0 0 0.2 0.2 {}
L 4 -120 -380 120 -380 {}
L 4 -120 0 120 0 {}
L 4 -120 -380 -120 0 {}
L 4 120 -380 120 0 {}
B 5 137.5 -342.5 142.5 -337.5 {name=VDD dir=inout}
L 4 140 -340 120 -340 {}
T {VDD} 115 -344 0 1 0.2 0.2 {}
B 5 137.5 -302.5 142.5 -297.5 {name=VDDPIX dir=inout}
L 4 140 -300 120 -300 {}
T {VDDPIX} 115 -304 0 1 0.2 0.2 {}
B 5 137.5 -262.5 142.5 -257.5 {name=VSS dir=inout}
L 4 140 -260 120 -260 {}
T {VSS} 115 -264 0 1 0.2 0.2 {}
B 5 -142.5 -342.5 -137.5 -337.5 {name=SEL[0] dir=in}
L 4 -140 -340 -120 -340 {}
T {SEL[0]} -115 -344 0 0 0.2 0.2 {}
B 5 -142.5 -322.5 -137.5 -317.5 {name=SEL[1] dir=in}
L 4 -140 -320 -120 -320 {}
T {SEL[1]} -115 -324 0 0 0.2 0.2 {}
B 5 -142.5 -302.5 -137.5 -297.5 {name=SEL[2] dir=in}
L 4 -140 -300 -120 -300 {}
T {SEL[2]} -115 -304 0 0 0.2 0.2 {}
B 5 -142.5 -282.5 -137.5 -277.5 {name=SEL[3] dir=in}
L 4 -140 -280 -120 -280 {}
T {SEL[3]} -115 -284 0 0 0.2 0.2 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=RST[0] dir=in}
L 4 -140 -220 -120 -220 {}
T {RST[0]} -115 -224 0 0 0.2 0.2 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=RST[1] dir=in}
L 4 -140 -200 -120 -200 {}
T {RST[1]} -115 -204 0 0 0.2 0.2 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=RST[2] dir=in}
L 4 -140 -180 -120 -180 {}
T {RST[2]} -115 -184 0 0 0.2 0.2 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=RST[3] dir=in}
L 4 -140 -160 -120 -160 {}
T {RST[3]} -115 -164 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=TX[0] dir=in}
L 4 -140 -100 -120 -100 {}
T {TX[0]} -115 -104 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=TX[1] dir=in}
L 4 -140 -80 -120 -80 {}
T {TX[1]} -115 -84 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=TX[2] dir=in}
L 4 -140 -60 -120 -60 {}
T {TX[2]} -115 -64 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=TX[3] dir=in}
L 4 -140 -40 -120 -40 {}
T {TX[3]} -115 -44 0 0 0.2 0.2 {}
B 5 137.5 -182.5 142.5 -177.5 {name=COL[0] dir=inout}
L 4 140 -180 120 -180 {}
T {COL[0]} 115 -184 0 1 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=COL[1] dir=inout}
L 4 140 -140 120 -140 {}
T {COL[1]} 115 -144 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=COL[2] dir=inout}
L 4 140 -100 120 -100 {}
T {COL[2]} 115 -104 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=COL[3] dir=inout}
L 4 140 -60 120 -60 {}
T {COL[3]} 115 -64 0 1 0.2 0.2 {}
