v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {meadow_top: 4x4 array, four columns, line and bus bias, NBIAS filter} -1200 -700 0 0 0.4 0.4 {}
T {Columns 0 and 2 drive the bottom bus, 1 and 3 the top bus. IBUS is the PBIAS reference.} -1200 -660 0 0 0.25 0.25 {}
C {iopin.sym} -1200 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -570 0 0 {name=p2 lab=VDDPIX}
C {iopin.sym} -1200 -540 0 0 {name=p3 lab=VSS}
C {ipin.sym} -1200 -510 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -1200 -480 0 0 {name=p5 lab=IBUS}
C {ipin.sym} -1200 -450 0 0 {name=p6 lab=SEL[0]}
C {ipin.sym} -1200 -420 0 0 {name=p7 lab=SEL[1]}
C {ipin.sym} -1200 -390 0 0 {name=p8 lab=SEL[2]}
C {ipin.sym} -1200 -360 0 0 {name=p9 lab=SEL[3]}
C {ipin.sym} -1200 -330 0 0 {name=p10 lab=RST[0]}
C {ipin.sym} -1200 -300 0 0 {name=p11 lab=RST[1]}
C {ipin.sym} -1200 -270 0 0 {name=p12 lab=RST[2]}
C {ipin.sym} -1200 -240 0 0 {name=p13 lab=RST[3]}
C {ipin.sym} -1200 -210 0 0 {name=p14 lab=TX[0]}
C {ipin.sym} -1200 -180 0 0 {name=p15 lab=TX[1]}
C {ipin.sym} -1200 -150 0 0 {name=p16 lab=TX[2]}
C {ipin.sym} -1200 -120 0 0 {name=p17 lab=TX[3]}
C {ipin.sym} -1200 -90 0 0 {name=p18 lab=SHR}
C {ipin.sym} -1200 -60 0 0 {name=p19 lab=SHS}
C {ipin.sym} -1200 -30 0 0 {name=p20 lab=HOLD}
C {ipin.sym} -1200 -15 0 0 {name=p29 lab=CB}
C {ipin.sym} -1200 0 0 0 {name=p21 lab=CSEL[0]}
C {ipin.sym} -1200 30 0 0 {name=p22 lab=CSEL[1]}
C {ipin.sym} -1200 60 0 0 {name=p23 lab=CSEL[2]}
C {ipin.sym} -1200 90 0 0 {name=p24 lab=CSEL[3]}
C {opin.sym} -1200 120 0 0 {name=p25 lab=OUTR_B}
C {opin.sym} -1200 150 0 0 {name=p26 lab=OUTS_B}
C {opin.sym} -1200 180 0 0 {name=p27 lab=OUTR_T}
C {opin.sym} -1200 210 0 0 {name=p28 lab=OUTS_T}
C {pixel_array.sym} -600 100 0 0 {name=xarray}
C {lab_pin.sym} -460 -240 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -460 -200 0 0 {name=l2 lab=VDDPIX}
C {lab_pin.sym} -460 -160 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -740 -240 0 0 {name=l4 lab=SEL[0]}
C {lab_pin.sym} -740 -120 0 0 {name=l5 lab=RST[0]}
C {lab_pin.sym} -740 0 0 0 {name=l6 lab=TX[0]}
C {lab_pin.sym} -460 -80 0 0 {name=l7 lab=COL0}
C {lab_pin.sym} -740 -220 0 0 {name=l8 lab=SEL[1]}
C {lab_pin.sym} -740 -100 0 0 {name=l9 lab=RST[1]}
C {lab_pin.sym} -740 20 0 0 {name=l10 lab=TX[1]}
C {lab_pin.sym} -460 -40 0 0 {name=l11 lab=COL1}
C {lab_pin.sym} -740 -200 0 0 {name=l12 lab=SEL[2]}
C {lab_pin.sym} -740 -80 0 0 {name=l13 lab=RST[2]}
C {lab_pin.sym} -740 40 0 0 {name=l14 lab=TX[2]}
C {lab_pin.sym} -460 0 0 0 {name=l15 lab=COL2}
C {lab_pin.sym} -740 -180 0 0 {name=l16 lab=SEL[3]}
C {lab_pin.sym} -740 -60 0 0 {name=l17 lab=RST[3]}
C {lab_pin.sym} -740 60 0 0 {name=l18 lab=TX[3]}
C {lab_pin.sym} -460 40 0 0 {name=l19 lab=COL3}
C {column.sym} -100 100 0 0 {name=xcol0}
C {lab_pin.sym} -200 0 0 0 {name=l20 lab=COL0}
C {lab_pin.sym} -200 40 0 0 {name=l21 lab=NBIAS}
C {lab_pin.sym} -200 80 0 0 {name=l22 lab=IBUS}
C {lab_pin.sym} -200 120 0 0 {name=l23 lab=SHR}
C {lab_pin.sym} -200 160 0 0 {name=l24 lab=SHS}
C {lab_pin.sym} -200 200 0 0 {name=l25 lab=CSEL[0]}
C {lab_pin.sym} -200 240 0 0 {name=l26 lab=HOLD}
C {lab_pin.sym} -200 280 0 0 {name=l120 lab=CB}
C {lab_pin.sym} 0 0 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 0 40 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 0 80 0 0 {name=l29 lab=OUTR_B}
C {lab_pin.sym} 0 120 0 0 {name=l30 lab=OUTS_B}
C {column.sym} 300 100 0 0 {name=xcol1}
C {lab_pin.sym} 200 0 0 0 {name=l31 lab=COL1}
C {lab_pin.sym} 200 40 0 0 {name=l32 lab=NBIAS}
C {lab_pin.sym} 200 80 0 0 {name=l33 lab=IBUS}
C {lab_pin.sym} 200 120 0 0 {name=l34 lab=SHR}
C {lab_pin.sym} 200 160 0 0 {name=l35 lab=SHS}
C {lab_pin.sym} 200 200 0 0 {name=l36 lab=CSEL[1]}
C {lab_pin.sym} 200 240 0 0 {name=l37 lab=HOLD}
C {lab_pin.sym} 200 280 0 0 {name=l121 lab=CB}
C {lab_pin.sym} 400 0 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 400 40 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 400 80 0 0 {name=l40 lab=OUTR_T}
C {lab_pin.sym} 400 120 0 0 {name=l41 lab=OUTS_T}
C {column.sym} 700 100 0 0 {name=xcol2}
C {lab_pin.sym} 600 0 0 0 {name=l42 lab=COL2}
C {lab_pin.sym} 600 40 0 0 {name=l43 lab=NBIAS}
C {lab_pin.sym} 600 80 0 0 {name=l44 lab=IBUS}
C {lab_pin.sym} 600 120 0 0 {name=l45 lab=SHR}
C {lab_pin.sym} 600 160 0 0 {name=l46 lab=SHS}
C {lab_pin.sym} 600 200 0 0 {name=l47 lab=CSEL[2]}
C {lab_pin.sym} 600 240 0 0 {name=l48 lab=HOLD}
C {lab_pin.sym} 600 280 0 0 {name=l122 lab=CB}
C {lab_pin.sym} 800 0 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 800 40 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 800 80 0 0 {name=l51 lab=OUTR_B}
C {lab_pin.sym} 800 120 0 0 {name=l52 lab=OUTS_B}
C {column.sym} 1100 100 0 0 {name=xcol3}
C {lab_pin.sym} 1000 0 0 0 {name=l53 lab=COL3}
C {lab_pin.sym} 1000 40 0 0 {name=l54 lab=NBIAS}
C {lab_pin.sym} 1000 80 0 0 {name=l55 lab=IBUS}
C {lab_pin.sym} 1000 120 0 0 {name=l56 lab=SHR}
C {lab_pin.sym} 1000 160 0 0 {name=l57 lab=SHS}
C {lab_pin.sym} 1000 200 0 0 {name=l58 lab=CSEL[3]}
C {lab_pin.sym} 1000 240 0 0 {name=l59 lab=HOLD}
C {lab_pin.sym} 1000 280 0 0 {name=l123 lab=CB}
C {lab_pin.sym} 1200 0 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1200 40 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1200 80 0 0 {name=l62 lab=OUTR_T}
C {lab_pin.sym} 1200 120 0 0 {name=l63 lab=OUTS_T}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 700 0 0 {name=MNREF
W="tcleval([dict get $::meadow_sizes load reference_w])"
L="tcleval([dict get $::meadow_sizes load l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -980 670 0 0 {name=l64 lab=IBIAS}
C {lab_pin.sym} -980 730 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} -1020 700 0 0 {name=l66 lab=IBIAS}
C {lab_pin.sym} -980 700 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 700 0 0 {name=MR[23:0]
W="tcleval([dict get $::meadow_sizes filter resistor w])"
L="tcleval([dict get $::meadow_sizes filter resistor l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -780 670 0 0 {name=l68 lab=IBIAS,NF[22:0]}
C {lab_pin.sym} -780 730 0 0 {name=l69 lab=NF[22:0],NBIAS}
C {lab_pin.sym} -820 700 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} -780 700 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 700 0 0 {name=MC[1:0]
W="tcleval([dict get $::meadow_sizes filter capacitor w])"
L="tcleval([dict get $::meadow_sizes filter capacitor l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -580 670 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} -580 730 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} -620 700 0 0 {name=l74 lab=NBIAS}
C {lab_pin.sym} -580 700 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 700 0 0 {name=MPREF
W="tcleval([dict get $::meadow_sizes bus_load reference_w])"
L="tcleval([dict get $::meadow_sizes bus_load l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -380 670 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} -380 730 0 0 {name=l77 lab=IBUS}
C {lab_pin.sym} -420 700 0 0 {name=l78 lab=IBUS}
C {lab_pin.sym} -380 700 0 0 {name=l79 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 700 0 0 {name=MBUS_OUTR_B[9:0]
W="tcleval([dict get $::meadow_sizes bus_load w])"
L="tcleval([dict get $::meadow_sizes bus_load l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} -180 730 0 0 {name=l81 lab=OUTR_B}
C {lab_pin.sym} -220 700 0 0 {name=l82 lab=IBUS}
C {lab_pin.sym} -180 700 0 0 {name=l83 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=MBUS_OUTS_B[9:0]
W="tcleval([dict get $::meadow_sizes bus_load w])"
L="tcleval([dict get $::meadow_sizes bus_load l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 20 730 0 0 {name=l85 lab=OUTS_B}
C {lab_pin.sym} -20 700 0 0 {name=l86 lab=IBUS}
C {lab_pin.sym} 20 700 0 0 {name=l87 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 700 0 0 {name=MBUS_OUTR_T[9:0]
W="tcleval([dict get $::meadow_sizes bus_load w])"
L="tcleval([dict get $::meadow_sizes bus_load l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 220 730 0 0 {name=l89 lab=OUTR_T}
C {lab_pin.sym} 180 700 0 0 {name=l90 lab=IBUS}
C {lab_pin.sym} 220 700 0 0 {name=l91 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 700 0 0 {name=MBUS_OUTS_T[9:0]
W="tcleval([dict get $::meadow_sizes bus_load w])"
L="tcleval([dict get $::meadow_sizes bus_load l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 420 730 0 0 {name=l93 lab=OUTS_T}
C {lab_pin.sym} 380 700 0 0 {name=l94 lab=IBUS}
C {lab_pin.sym} 420 700 0 0 {name=l95 lab=VDD}
