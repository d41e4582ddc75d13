v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 0 0 0 {name=MTX
W=0.42
L=0.5
nf=1
model=nfet_g5v0d10v5
spiceprefix=X}
