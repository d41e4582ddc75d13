v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 80 -142 0 0 0.2 0.2 {}
L 4 -80 -120 80 -120 {}
L 4 -80 200 80 200 {}
L 4 -80 -120 -80 200 {}
L 4 80 -120 80 200 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=COL dir=inout}
L 4 -100 -100 -80 -100 {}
T {COL} -75 -104 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=NBIAS dir=in}
L 4 -100 -60 -80 -60 {}
T {NBIAS} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PBIAS dir=in}
L 4 -100 -20 -80 -20 {}
T {PBIAS} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SHR dir=in}
L 4 -100 20 -80 20 {}
T {SHR} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SHS dir=in}
L 4 -100 60 -80 60 {}
T {SHS} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=CSEL dir=in}
L 4 -100 100 -80 100 {}
T {CSEL} -75 96 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=HOLD dir=in}
L 4 -100 140 -80 140 {}
T {HOLD} -75 136 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=CB dir=in}
L 4 -100 180 -80 180 {}
T {CB} -75 176 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=VDD dir=inout}
L 4 80 -100 100 -100 {}
T {VDD} 75 -104 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VSS dir=inout}
L 4 80 -60 100 -60 {}
T {VSS} 75 -64 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTR dir=inout}
L 4 80 -20 100 -20 {}
T {OUTR} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTS dir=inout}
L 4 80 20 100 20 {}
T {OUTS} 75 16 0 1 0.2 0.2 {}
