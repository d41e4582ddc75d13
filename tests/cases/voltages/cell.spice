* a cell for the device list
.subckt cell VDD VSS IN OUT
X0 mid IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 OUT mid VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
X2 VSS pd sky130_fd_pr__diode_pw2nd_05v5 perim=16 area=16
X3 pd VSS sky130_fd_pr__cap_mim_m3_1 l=5.44 w=5.44
Cw0 mid VSS 1e-16
.ends
