v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 100 -242 0 0 0.2 0.2 {}
L 4 -100 -220 100 -220 {}
L 4 -100 240 100 240 {}
L 4 -100 -220 -100 240 {}
L 4 100 -220 100 240 {}
B 5 117.5 -202.5 122.5 -197.5 {name=VDD dir=inout}
L 4 100 -200 120 -200 {}
T {VDD} 95 -204 0 1 0.2 0.2 {}
B 5 117.5 -182.5 122.5 -177.5 {name=VDDPIX dir=inout}
L 4 100 -180 120 -180 {}
T {VDDPIX} 95 -184 0 1 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=VSS dir=inout}
L 4 100 -160 120 -160 {}
T {VSS} 95 -164 0 1 0.2 0.2 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=IBIAS dir=in}
L 4 -120 -200 -100 -200 {}
T {IBIAS} -95 -204 0 0 0.2 0.2 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=IBUS dir=in}
L 4 -120 -180 -100 -180 {}
T {IBUS} -95 -184 0 0 0.2 0.2 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=SEL[0] dir=in}
L 4 -120 -160 -100 -160 {}
T {SEL[0]} -95 -164 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=SEL[1] dir=in}
L 4 -120 -140 -100 -140 {}
T {SEL[1]} -95 -144 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=SEL[2] dir=in}
L 4 -120 -120 -100 -120 {}
T {SEL[2]} -95 -124 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=SEL[3] dir=in}
L 4 -120 -100 -100 -100 {}
T {SEL[3]} -95 -104 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=RST[0] dir=in}
L 4 -120 -80 -100 -80 {}
T {RST[0]} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=RST[1] dir=in}
L 4 -120 -60 -100 -60 {}
T {RST[1]} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RST[2] dir=in}
L 4 -120 -40 -100 -40 {}
T {RST[2]} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RST[3] dir=in}
L 4 -120 -20 -100 -20 {}
T {RST[3]} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TX[0] dir=in}
L 4 -120 0 -100 0 {}
T {TX[0]} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=TX[1] dir=in}
L 4 -120 20 -100 20 {}
T {TX[1]} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TX[2] dir=in}
L 4 -120 40 -100 40 {}
T {TX[2]} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TX[3] dir=in}
L 4 -120 60 -100 60 {}
T {TX[3]} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=SHR dir=in}
L 4 -120 80 -100 80 {}
T {SHR} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=SHS dir=in}
L 4 -120 100 -100 100 {}
T {SHS} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=HOLD dir=in}
L 4 -120 120 -100 120 {}
T {HOLD} -95 116 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=CB dir=in}
L 4 -120 140 -100 140 {}
T {CB} -95 136 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=CSEL[0] dir=in}
L 4 -120 160 -100 160 {}
T {CSEL[0]} -95 156 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=CSEL[1] dir=in}
L 4 -120 180 -100 180 {}
T {CSEL[1]} -95 176 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=CSEL[2] dir=in}
L 4 -120 200 -100 200 {}
T {CSEL[2]} -95 196 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=CSEL[3] dir=in}
L 4 -120 220 -100 220 {}
T {CSEL[3]} -95 216 0 0 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=OUTR_B dir=out}
L 4 100 -140 120 -140 {}
T {OUTR_B} 95 -144 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=OUTS_B dir=out}
L 4 100 -120 120 -120 {}
T {OUTS_B} 95 -124 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=OUTR_T dir=out}
L 4 100 -100 120 -100 {}
T {OUTR_T} 95 -104 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTS_T dir=out}
L 4 100 -80 120 -80 {}
T {OUTS_T} 95 -84 0 1 0.2 0.2 {}
