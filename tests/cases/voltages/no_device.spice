* a cell with wiring only
.subckt cell VDD VSS IN OUT
Cw0 IN VSS 1e-16
.ends
