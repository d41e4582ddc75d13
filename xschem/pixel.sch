v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4T pixel, 10 um pitch} -260 -340 0 0 0.4 0.4 {}
T {TX high is VTXH (3.0 V), so the TX channel is a barrier below FD} -260 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/diode.sym} -200 60 0 0 {name=DPD
model=diode_pw2nd_05v5
area=16
perim=16
spiceprefix=X}
C {lab_pin.sym} -200 90 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -200 30 0 0 {name=l2 lab=PD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 0 0 0 {name=MTX
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l3 lab=FD}
C {lab_pin.sym} -120 0 0 0 {name=l4 lab=TX}
C {lab_pin.sym} -80 30 0 0 {name=l5 lab=PD}
C {lab_pin.sym} -80 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 -160 0 0 {name=MRST
W=0.6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -80 -190 0 0 {name=l7 lab=VDDPIX}
C {lab_pin.sym} -120 -160 0 0 {name=l8 lab=RST}
C {lab_pin.sym} -80 -130 0 0 {name=l9 lab=FD}
C {lab_pin.sym} -80 -160 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 -160 0 0 {name=MSF
W=2.5
L=4.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 80 -190 0 0 {name=l11 lab=VDDPIX}
C {lab_pin.sym} 40 -160 0 0 {name=l12 lab=FD}
C {lab_pin.sym} 80 -130 0 0 {name=l13 lab=SFOUT}
C {lab_pin.sym} 80 -160 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 0 0 0 {name=MSEL
W=1.0
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l15 lab=SFOUT}
C {lab_pin.sym} 40 0 0 0 {name=l16 lab=SEL}
C {lab_pin.sym} 80 30 0 0 {name=l17 lab=COL}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=VSS}
C {iopin.sym} 200 -260 0 0 {name=p1 lab=VDDPIX}
C {iopin.sym} 200 -230 0 0 {name=p2 lab=VSS}
C {iopin.sym} 200 -200 0 0 {name=p3 lab=COL}
C {ipin.sym} 200 -170 0 0 {name=p4 lab=SEL}
C {ipin.sym} 200 -140 0 0 {name=p5 lab=RST}
C {ipin.sym} 200 -110 0 0 {name=p6 lab=TX}
