* The cells of bench column
* pixel
.subckt pixel VDDPIX VSS COL SEL RST TX
XDPD VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=16 perim=16
XMTX FD TX PD VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 nf=1 m=1
XMRST VDDPIX RST FD VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.6 nf=1 m=1
XMSF VDDPIX FD SFOUT VSS sky130_fd_pr__nfet_g5v0d10v5 l=4.0 w=2.5 nf=1 m=1
XMSEL SFOUT SEL COL VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1.0 nf=1 m=1
.ends pixel
