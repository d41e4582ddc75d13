* The cells of bench column
* pixel
.subckt pixel VDDPIX VSS COL SEL RST TX
XDPD VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16
XMTX FD TX PD VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 nf=1 m=1
XMRST VDDPIX RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.6 nf=1 m=1
XMSF VDDPIX FD SFOUT VSS sky130_fd_pr__nfet_g5v0d10v5 l=4.0 w=2.5 nf=1 m=1
XMSEL SFOUT SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1.0 nf=1 m=1
.ends pixel

* column
.subckt column COL NBIAS PBIAS SHR SHS CSEL HOLD CB VDD VSS OUTR OUTS
XMHOLD VDD HOLD COL VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2.0 nf=1 m=1
XMLOAD1 COL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
XMLOAD2 COL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
XMLOAD3 COL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
XMLOAD4 COL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
XMLOAD5 COL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
XMLOAD6 COL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
XMLOAD7 COL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
XMLOAD8 COL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
XMSHR COL SHR HR VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 m=1
XMSHS COL SHS HS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 m=1
XCR HR VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
XCS HS VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44 m=16
XMBR1 VSS HR FR FR sky130_fd_pr__pfet_g5v0d10v5 l=5 w=80 nf=1 m=1
XMBR2 VSS HR FR FR sky130_fd_pr__pfet_g5v0d10v5 l=5 w=80 nf=1 m=1
XMBS1 VSS HS FS FS sky130_fd_pr__pfet_g5v0d10v5 l=5 w=80 nf=1 m=1
XMBS2 VSS HS FS FS sky130_fd_pr__pfet_g5v0d10v5 l=5 w=80 nf=1 m=1
XMIR FR PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
XMIS FS PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=8 w=0.42 nf=1 m=1
XMCR OUTR CSELB FR VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 m=1
XMCS OUTS CSELB FS VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 m=1
XMCRN FR CSEL OUTR VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 m=1
XMCSN FS CSEL OUTS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 m=1
XMINVP CSELB CSEL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.84 nf=1 m=1
XMCB HR CB HS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 m=1
.ends column
