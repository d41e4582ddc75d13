* The cells of bench column
* pixel
.subckt pixel vddpix vss col sel rst tx
xdpd vss pd sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16
xmtx fd tx pd vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 nf=1 m=1
xmrst vddpix rst fd vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.6 nf=1 m=1
xmsf vddpix fd sfout vss sky130_fd_pr__nfet_g5v0d10v5 l=4.0 w=2.5 nf=1 m=1
xmsel sfout sel col vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1.0 nf=1 m=1
.ends pixel

* column
.subckt column col nbias pbias shr
+ shs csel hold cb vdd vss outr outs
xmhold vdd hold col vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 m=1
xmload1 col nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
xmload2 col nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
xmload3 col nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
xmload4 col nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
xmload5 col nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
xmload6 col nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
xmload7 col nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
xmload8 col nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
x7 col shr hr vss sky130_fd_pr__nfet_g5v0d10v5
+ l=0.5 w=2 nf=1 m=1
xmshs col shs hs vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 m=1
xcr hr vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xcs hs vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
xmbr1 vss hr fr fr sky130_fd_pr__pfet_g5v0d10v5 l=5 w=80 nf=1 m=1
xmbr2 vss hr fr fr sky130_fd_pr__pfet_g5v0d10v5 l=5 w=80 nf=1 m=1
xmbs1 vss hs fs fs sky130_fd_pr__pfet_g5v0d10v5 l=5 w=80 nf=1 m=1
xmbs2 vss hs fs fs sky130_fd_pr__pfet_g5v0d10v5 l=5 w=80 nf=1 m=1
xmir fr pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
xmis fs pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
xmcr outr cselb fr vdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 m=1
xmcs outs cselb fs vdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 m=1
x12 outr csel fr vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 m=1
x13 fs csel outs vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 m=1
xminvp cselb csel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.84 nf=1 m=1
xminvn cselb csel vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 nf=1 m=1
xmcb hr cb hs vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 m=1
.ends column
