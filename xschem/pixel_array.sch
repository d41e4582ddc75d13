v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4x4 pixel array, 10 um pitch} -120 -1100 0 0 0.4 0.4 {}
T {VDD biases the n-well guard ring only} -120 -1060 0 0 0.25 0.25 {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -970 0 0 {name=p2 lab=VDDPIX}
C {iopin.sym} -400 -940 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -910 0 0 {name=p4 lab=SEL[0]}
C {ipin.sym} -400 -880 0 0 {name=p5 lab=SEL[1]}
C {ipin.sym} -400 -850 0 0 {name=p6 lab=SEL[2]}
C {ipin.sym} -400 -820 0 0 {name=p7 lab=SEL[3]}
C {ipin.sym} -400 -790 0 0 {name=p8 lab=RST[0]}
C {ipin.sym} -400 -760 0 0 {name=p9 lab=RST[1]}
C {ipin.sym} -400 -730 0 0 {name=p10 lab=RST[2]}
C {ipin.sym} -400 -700 0 0 {name=p11 lab=RST[3]}
C {ipin.sym} -400 -670 0 0 {name=p12 lab=TX[0]}
C {ipin.sym} -400 -640 0 0 {name=p13 lab=TX[1]}
C {ipin.sym} -400 -610 0 0 {name=p14 lab=TX[2]}
C {ipin.sym} -400 -580 0 0 {name=p15 lab=TX[3]}
C {iopin.sym} -400 -550 0 0 {name=p16 lab=COL[0]}
C {iopin.sym} -400 -520 0 0 {name=p17 lab=COL[1]}
C {iopin.sym} -400 -490 0 0 {name=p18 lab=COL[2]}
C {iopin.sym} -400 -460 0 0 {name=p19 lab=COL[3]}
C {pixel.sym} 0 -400 0 0 {name=xr3c0}
C {lab_pin.sym} -100 -440 0 0 {name=l1 lab=SEL[3]}
C {lab_pin.sym} -100 -400 0 0 {name=l2 lab=RST[3]}
C {lab_pin.sym} -100 -360 0 0 {name=l3 lab=TX[3]}
C {lab_pin.sym} 100 -440 0 1 {name=l4 lab=VDDPIX}
C {lab_pin.sym} 100 -400 0 1 {name=l5 lab=COL[0]}
C {lab_pin.sym} 100 -360 0 1 {name=l6 lab=VSS}
C {pixel.sym} 320 -400 0 0 {name=xr3c1}
C {lab_pin.sym} 220 -440 0 0 {name=l7 lab=SEL[3]}
C {lab_pin.sym} 220 -400 0 0 {name=l8 lab=RST[3]}
C {lab_pin.sym} 220 -360 0 0 {name=l9 lab=TX[3]}
C {lab_pin.sym} 420 -440 0 1 {name=l10 lab=VDDPIX}
C {lab_pin.sym} 420 -400 0 1 {name=l11 lab=COL[1]}
C {lab_pin.sym} 420 -360 0 1 {name=l12 lab=VSS}
C {pixel.sym} 640 -400 0 0 {name=xr3c2}
C {lab_pin.sym} 540 -440 0 0 {name=l13 lab=SEL[3]}
C {lab_pin.sym} 540 -400 0 0 {name=l14 lab=RST[3]}
C {lab_pin.sym} 540 -360 0 0 {name=l15 lab=TX[3]}
C {lab_pin.sym} 740 -440 0 1 {name=l16 lab=VDDPIX}
C {lab_pin.sym} 740 -400 0 1 {name=l17 lab=COL[2]}
C {lab_pin.sym} 740 -360 0 1 {name=l18 lab=VSS}
C {pixel.sym} 960 -400 0 0 {name=xr3c3}
C {lab_pin.sym} 860 -440 0 0 {name=l19 lab=SEL[3]}
C {lab_pin.sym} 860 -400 0 0 {name=l20 lab=RST[3]}
C {lab_pin.sym} 860 -360 0 0 {name=l21 lab=TX[3]}
C {lab_pin.sym} 1060 -440 0 1 {name=l22 lab=VDDPIX}
C {lab_pin.sym} 1060 -400 0 1 {name=l23 lab=COL[3]}
C {lab_pin.sym} 1060 -360 0 1 {name=l24 lab=VSS}
C {pixel.sym} 0 -200 0 0 {name=xr2c0}
C {lab_pin.sym} -100 -240 0 0 {name=l25 lab=SEL[2]}
C {lab_pin.sym} -100 -200 0 0 {name=l26 lab=RST[2]}
C {lab_pin.sym} -100 -160 0 0 {name=l27 lab=TX[2]}
C {lab_pin.sym} 100 -240 0 1 {name=l28 lab=VDDPIX}
C {lab_pin.sym} 100 -200 0 1 {name=l29 lab=COL[0]}
C {lab_pin.sym} 100 -160 0 1 {name=l30 lab=VSS}
C {pixel.sym} 320 -200 0 0 {name=xr2c1}
C {lab_pin.sym} 220 -240 0 0 {name=l31 lab=SEL[2]}
C {lab_pin.sym} 220 -200 0 0 {name=l32 lab=RST[2]}
C {lab_pin.sym} 220 -160 0 0 {name=l33 lab=TX[2]}
C {lab_pin.sym} 420 -240 0 1 {name=l34 lab=VDDPIX}
C {lab_pin.sym} 420 -200 0 1 {name=l35 lab=COL[1]}
C {lab_pin.sym} 420 -160 0 1 {name=l36 lab=VSS}
C {pixel.sym} 640 -200 0 0 {name=xr2c2}
C {lab_pin.sym} 540 -240 0 0 {name=l37 lab=SEL[2]}
C {lab_pin.sym} 540 -200 0 0 {name=l38 lab=RST[2]}
C {lab_pin.sym} 540 -160 0 0 {name=l39 lab=TX[2]}
C {lab_pin.sym} 740 -240 0 1 {name=l40 lab=VDDPIX}
C {lab_pin.sym} 740 -200 0 1 {name=l41 lab=COL[2]}
C {lab_pin.sym} 740 -160 0 1 {name=l42 lab=VSS}
C {pixel.sym} 960 -200 0 0 {name=xr2c3}
C {lab_pin.sym} 860 -240 0 0 {name=l43 lab=SEL[2]}
C {lab_pin.sym} 860 -200 0 0 {name=l44 lab=RST[2]}
C {lab_pin.sym} 860 -160 0 0 {name=l45 lab=TX[2]}
C {lab_pin.sym} 1060 -240 0 1 {name=l46 lab=VDDPIX}
C {lab_pin.sym} 1060 -200 0 1 {name=l47 lab=COL[3]}
C {lab_pin.sym} 1060 -160 0 1 {name=l48 lab=VSS}
C {pixel.sym} 0 0 0 0 {name=xr1c0}
C {lab_pin.sym} -100 -40 0 0 {name=l49 lab=SEL[1]}
C {lab_pin.sym} -100 0 0 0 {name=l50 lab=RST[1]}
C {lab_pin.sym} -100 40 0 0 {name=l51 lab=TX[1]}
C {lab_pin.sym} 100 -40 0 1 {name=l52 lab=VDDPIX}
C {lab_pin.sym} 100 0 0 1 {name=l53 lab=COL[0]}
C {lab_pin.sym} 100 40 0 1 {name=l54 lab=VSS}
C {pixel.sym} 320 0 0 0 {name=xr1c1}
C {lab_pin.sym} 220 -40 0 0 {name=l55 lab=SEL[1]}
C {lab_pin.sym} 220 0 0 0 {name=l56 lab=RST[1]}
C {lab_pin.sym} 220 40 0 0 {name=l57 lab=TX[1]}
C {lab_pin.sym} 420 -40 0 1 {name=l58 lab=VDDPIX}
C {lab_pin.sym} 420 0 0 1 {name=l59 lab=COL[1]}
C {lab_pin.sym} 420 40 0 1 {name=l60 lab=VSS}
C {pixel.sym} 640 0 0 0 {name=xr1c2}
C {lab_pin.sym} 540 -40 0 0 {name=l61 lab=SEL[1]}
C {lab_pin.sym} 540 0 0 0 {name=l62 lab=RST[1]}
C {lab_pin.sym} 540 40 0 0 {name=l63 lab=TX[1]}
C {lab_pin.sym} 740 -40 0 1 {name=l64 lab=VDDPIX}
C {lab_pin.sym} 740 0 0 1 {name=l65 lab=COL[2]}
C {lab_pin.sym} 740 40 0 1 {name=l66 lab=VSS}
C {pixel.sym} 960 0 0 0 {name=xr1c3}
C {lab_pin.sym} 860 -40 0 0 {name=l67 lab=SEL[1]}
C {lab_pin.sym} 860 0 0 0 {name=l68 lab=RST[1]}
C {lab_pin.sym} 860 40 0 0 {name=l69 lab=TX[1]}
C {lab_pin.sym} 1060 -40 0 1 {name=l70 lab=VDDPIX}
C {lab_pin.sym} 1060 0 0 1 {name=l71 lab=COL[3]}
C {lab_pin.sym} 1060 40 0 1 {name=l72 lab=VSS}
C {pixel.sym} 0 200 0 0 {name=xr0c0}
C {lab_pin.sym} -100 160 0 0 {name=l73 lab=SEL[0]}
C {lab_pin.sym} -100 200 0 0 {name=l74 lab=RST[0]}
C {lab_pin.sym} -100 240 0 0 {name=l75 lab=TX[0]}
C {lab_pin.sym} 100 160 0 1 {name=l76 lab=VDDPIX}
C {lab_pin.sym} 100 200 0 1 {name=l77 lab=COL[0]}
C {lab_pin.sym} 100 240 0 1 {name=l78 lab=VSS}
C {pixel.sym} 320 200 0 0 {name=xr0c1}
C {lab_pin.sym} 220 160 0 0 {name=l79 lab=SEL[0]}
C {lab_pin.sym} 220 200 0 0 {name=l80 lab=RST[0]}
C {lab_pin.sym} 220 240 0 0 {name=l81 lab=TX[0]}
C {lab_pin.sym} 420 160 0 1 {name=l82 lab=VDDPIX}
C {lab_pin.sym} 420 200 0 1 {name=l83 lab=COL[1]}
C {lab_pin.sym} 420 240 0 1 {name=l84 lab=VSS}
C {pixel.sym} 640 200 0 0 {name=xr0c2}
C {lab_pin.sym} 540 160 0 0 {name=l85 lab=SEL[0]}
C {lab_pin.sym} 540 200 0 0 {name=l86 lab=RST[0]}
C {lab_pin.sym} 540 240 0 0 {name=l87 lab=TX[0]}
C {lab_pin.sym} 740 160 0 1 {name=l88 lab=VDDPIX}
C {lab_pin.sym} 740 200 0 1 {name=l89 lab=COL[2]}
C {lab_pin.sym} 740 240 0 1 {name=l90 lab=VSS}
C {pixel.sym} 960 200 0 0 {name=xr0c3}
C {lab_pin.sym} 860 160 0 0 {name=l91 lab=SEL[0]}
C {lab_pin.sym} 860 200 0 0 {name=l92 lab=RST[0]}
C {lab_pin.sym} 860 240 0 0 {name=l93 lab=TX[0]}
C {lab_pin.sym} 1060 160 0 1 {name=l94 lab=VDDPIX}
C {lab_pin.sym} 1060 200 0 1 {name=l95 lab=COL[3]}
C {lab_pin.sym} 1060 240 0 1 {name=l96 lab=VSS}
