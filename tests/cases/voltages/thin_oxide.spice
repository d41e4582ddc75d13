* a cell with a 1.8 V device
.subckt cell VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
