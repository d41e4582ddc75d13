* pixel, extracted by Magic
.subckt pixel VDDPIX VSS COL SEL RST TX
X0 fd RST VDDPIX VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.141 pd=1.1 as=0.45 ps=2.7 w=0.6 l=0.5
X1 VSS pd sky130_fd_pr__diode_pw2nd_05v5 perim=16 area=16
X2 VDDPIX fd sfout VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.75 pd=6.4 as=0.85 ps=3.3 w=2.5 l=4
X3 pd TX fd VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.294 pd=2.24 as=0.141 ps=1.1 w=0.42 l=0.5
X4 sfout SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.85 pd=3.3 as=0.7 ps=3.4 w=1 l=0.5
.ends pixel

* column, extracted by Magic
.subckt column COL NBIAS PBIAS SHR SHS CSEL HOLD CB VDD VSS OUTR OUTS
X0 hr VSS sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
X2 hs SHS COL VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X3 VDD PBIAS fr VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.1218 ps=1.42
+ w=0.42 l=8
X4 cselb CSEL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
X5 VSS hr fr fr sky130_fd_pr__pfet_g5v0d10v5 ad=29 pd=200.58 as=29 ps=200.58 w=100 l=5
X6 OUTR cselb fr VDD sky130_fd_pr__pfet_g5v0d10v5 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.5
X7 VSS hr fr fr sky130_fd_pr__pfet_g5v0d10v5 ad=29 pd=200.58 as=29 ps=200.58 w=100 l=5
X8 VSS hs fs fs sky130_fd_pr__pfet_g5v0d10v5 ad=29 pd=200.58 as=29 ps=200.58 w=100 l=5
X9 COL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=8
X10 fs cselb OUTS VDD sky130_fd_pr__pfet_g5v0d10v5 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.5
X17 fr CSEL OUTR VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X18 OUTS CSEL fs VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X11 COL SHR hr VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X12 COL HOLD VDD VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X13 cselb CSEL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X14 VSS hs fs fs sky130_fd_pr__pfet_g5v0d10v5 ad=29 pd=200.58 as=29 ps=200.58 w=100 l=5
X15 hs VSS sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
Cw6 COL hr 5.7265e-16
Cw52 VDD hr 5.69202e-15
X16 hr CB hs VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
.ends column
