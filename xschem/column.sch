v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column readout, one column at a 20 um pitch} -640 -380 0 0 0.4 0.4 {}
T {Each follower keeps a standing current from PBIAS while unselected, so its source and well track its gate} -640 -340 0 0 0.25 0.25 {}
T {Load, switch, hold capacitor, buffer and select sizes come from the sizing code (build/sizing/sizes.tcl)} -640 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 300 0 0 {name=MLOAD1
W="tcleval([dict get $::meadow_sizes load w])"
L="tcleval([dict get $::meadow_sizes load l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l1 lab=COL}
C {lab_pin.sym} -580 330 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -620 300 0 0 {name=l3 lab=NBIAS}
C {lab_pin.sym} -580 300 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -540 300 0 0 {name=MLOAD2
W="tcleval([dict get $::meadow_sizes load w])"
L="tcleval([dict get $::meadow_sizes load l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -520 270 0 0 {name=l5 lab=COL}
C {lab_pin.sym} -520 330 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -560 300 0 0 {name=l7 lab=NBIAS}
C {lab_pin.sym} -520 300 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 300 0 0 {name=MLOAD3
W="tcleval([dict get $::meadow_sizes load w])"
L="tcleval([dict get $::meadow_sizes load l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -460 270 0 0 {name=l9 lab=COL}
C {lab_pin.sym} -460 330 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -500 300 0 0 {name=l11 lab=NBIAS}
C {lab_pin.sym} -460 300 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -420 300 0 0 {name=MLOAD4
W="tcleval([dict get $::meadow_sizes load w])"
L="tcleval([dict get $::meadow_sizes load l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -400 270 0 0 {name=l13 lab=COL}
C {lab_pin.sym} -400 330 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -440 300 0 0 {name=l15 lab=NBIAS}
C {lab_pin.sym} -400 300 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -360 300 0 0 {name=MLOAD5
W="tcleval([dict get $::meadow_sizes load w])"
L="tcleval([dict get $::meadow_sizes load l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -340 270 0 0 {name=l17 lab=COL}
C {lab_pin.sym} -340 330 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -380 300 0 0 {name=l19 lab=NBIAS}
C {lab_pin.sym} -340 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 300 0 0 {name=MLOAD6
W="tcleval([dict get $::meadow_sizes load w])"
L="tcleval([dict get $::meadow_sizes load l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l21 lab=COL}
C {lab_pin.sym} -280 330 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -320 300 0 0 {name=l23 lab=NBIAS}
C {lab_pin.sym} -280 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -240 300 0 0 {name=MLOAD7
W="tcleval([dict get $::meadow_sizes load w])"
L="tcleval([dict get $::meadow_sizes load l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -220 270 0 0 {name=l25 lab=COL}
C {lab_pin.sym} -220 330 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -260 300 0 0 {name=l27 lab=NBIAS}
C {lab_pin.sym} -220 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -180 300 0 0 {name=MLOAD8
W="tcleval([dict get $::meadow_sizes load w])"
L="tcleval([dict get $::meadow_sizes load l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -160 270 0 0 {name=l29 lab=COL}
C {lab_pin.sym} -160 330 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -200 300 0 0 {name=l31 lab=NBIAS}
C {lab_pin.sym} -160 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -120 300 0 0 {name=MLOAD9
W="tcleval([dict get $::meadow_sizes load w])"
L="tcleval([dict get $::meadow_sizes load l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -100 270 0 0 {name=l89 lab=COL}
C {lab_pin.sym} -100 330 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} -140 300 0 0 {name=l91 lab=NBIAS}
C {lab_pin.sym} -100 300 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -60 300 0 0 {name=MLOAD10
W="tcleval([dict get $::meadow_sizes load w])"
L="tcleval([dict get $::meadow_sizes load l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -40 270 0 0 {name=l93 lab=COL}
C {lab_pin.sym} -40 330 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} -80 300 0 0 {name=l95 lab=NBIAS}
C {lab_pin.sym} -40 300 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -150 0 0 {name=MHOLD
W="tcleval([dict get $::meadow_sizes clamp w])"
L="tcleval([dict get $::meadow_sizes clamp l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -280 -180 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} -280 -120 0 0 {name=l86 lab=COL}
C {lab_pin.sym} -320 -150 0 0 {name=l87 lab=HOLD}
C {lab_pin.sym} -280 -150 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 0 0 0 {name=MSHR
W="tcleval([dict get $::meadow_sizes sample w])"
L="tcleval([dict get $::meadow_sizes sample l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l33 lab=COL}
C {lab_pin.sym} -280 30 0 0 {name=l34 lab=HR}
C {lab_pin.sym} -320 0 0 0 {name=l35 lab=SHR}
C {lab_pin.sym} -280 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 150 0 0 {name=MSHS
W="tcleval([dict get $::meadow_sizes sample w])"
L="tcleval([dict get $::meadow_sizes sample l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -280 120 0 0 {name=l37 lab=COL}
C {lab_pin.sym} -280 180 0 0 {name=l38 lab=HS}
C {lab_pin.sym} -320 150 0 0 {name=l39 lab=SHS}
C {lab_pin.sym} -280 150 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 0 0 0 {name=CR
model=cap_mim_m3_1
W="tcleval([dict get $::meadow_sizes hold w])"
L="tcleval([dict get $::meadow_sizes hold l])"
MF="tcleval([dict get $::meadow_sizes hold units])"
spiceprefix=X}
C {lab_pin.sym} -150 -30 0 0 {name=l41 lab=HR}
C {lab_pin.sym} -150 30 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 150 0 0 {name=CS
model=cap_mim_m3_1
W="tcleval([dict get $::meadow_sizes hold w])"
L="tcleval([dict get $::meadow_sizes hold l])"
MF="tcleval([dict get $::meadow_sizes hold units])"
spiceprefix=X}
C {lab_pin.sym} -150 120 0 0 {name=l43 lab=HS}
C {lab_pin.sym} -150 180 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MBR1
W="tcleval([dict get $::meadow_sizes buffer w])"
L="tcleval([dict get $::meadow_sizes buffer l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l45 lab=FR}
C {lab_pin.sym} 20 30 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l47 lab=HR}
C {lab_pin.sym} 20 0 0 0 {name=l48 lab=FR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 0 0 0 {name=MBR2
W="tcleval([dict get $::meadow_sizes buffer w])"
L="tcleval([dict get $::meadow_sizes buffer l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l49 lab=FR}
C {lab_pin.sym} 100 30 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 60 0 0 0 {name=l51 lab=HR}
C {lab_pin.sym} 100 0 0 0 {name=l52 lab=FR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 150 0 0 {name=MBS1
W="tcleval([dict get $::meadow_sizes buffer w])"
L="tcleval([dict get $::meadow_sizes buffer l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l53 lab=FS}
C {lab_pin.sym} 20 180 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l55 lab=HS}
C {lab_pin.sym} 20 150 0 0 {name=l56 lab=FS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 150 0 0 {name=MBS2
W="tcleval([dict get $::meadow_sizes buffer w])"
L="tcleval([dict get $::meadow_sizes buffer l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l57 lab=FS}
C {lab_pin.sym} 100 180 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 60 150 0 0 {name=l59 lab=HS}
C {lab_pin.sym} 100 150 0 0 {name=l60 lab=FS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -150 0 0 {name=MIR
W="tcleval([dict get $::meadow_sizes standing w])"
L="tcleval([dict get $::meadow_sizes standing l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 220 -120 0 0 {name=l62 lab=FR}
C {lab_pin.sym} 180 -150 0 0 {name=l63 lab=PBIAS}
C {lab_pin.sym} 220 -150 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -150 0 0 {name=MIS
W="tcleval([dict get $::meadow_sizes standing w])"
L="tcleval([dict get $::meadow_sizes standing l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 300 -120 0 0 {name=l66 lab=FS}
C {lab_pin.sym} 260 -150 0 0 {name=l67 lab=PBIAS}
C {lab_pin.sym} 300 -150 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MCR
W="tcleval([dict get $::meadow_sizes select w])"
L="tcleval([dict get $::meadow_sizes select l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l69 lab=FR}
C {lab_pin.sym} 420 30 0 0 {name=l70 lab=OUTR}
C {lab_pin.sym} 380 0 0 0 {name=l71 lab=CSELB}
C {lab_pin.sym} 420 0 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 150 0 0 {name=MCS
W="tcleval([dict get $::meadow_sizes select w])"
L="tcleval([dict get $::meadow_sizes select l])"
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l73 lab=FS}
C {lab_pin.sym} 420 180 0 0 {name=l74 lab=OUTS}
C {lab_pin.sym} 380 150 0 0 {name=l75 lab=CSELB}
C {lab_pin.sym} 420 150 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=MCRN
W="tcleval([dict get $::meadow_sizes select_n w])"
L="tcleval([dict get $::meadow_sizes select_n l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l101 lab=FR}
C {lab_pin.sym} 520 30 0 0 {name=l102 lab=OUTR}
C {lab_pin.sym} 480 0 0 0 {name=l103 lab=CSEL}
C {lab_pin.sym} 520 0 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 150 0 0 {name=MCSN
W="tcleval([dict get $::meadow_sizes select_n w])"
L="tcleval([dict get $::meadow_sizes select_n l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l105 lab=FS}
C {lab_pin.sym} 520 180 0 0 {name=l106 lab=OUTS}
C {lab_pin.sym} 480 150 0 0 {name=l107 lab=CSEL}
C {lab_pin.sym} 520 150 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MINVP
W=0.84
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 620 -70 0 0 {name=l78 lab=CSELB}
C {lab_pin.sym} 580 -100 0 0 {name=l79 lab=CSEL}
C {lab_pin.sym} 620 -100 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 50 0 0 {name=MINVN
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l81 lab=CSELB}
C {lab_pin.sym} 620 80 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 580 50 0 0 {name=l83 lab=CSEL}
C {lab_pin.sym} 620 50 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 450 0 0 {name=MCB
W="tcleval([dict get $::meadow_sizes crowbar w])"
L="tcleval([dict get $::meadow_sizes crowbar l])"
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -280 420 0 0 {name=l97 lab=HR}
C {lab_pin.sym} -280 480 0 0 {name=l98 lab=HS}
C {lab_pin.sym} -320 450 0 0 {name=l99 lab=CB}
C {lab_pin.sym} -280 450 0 0 {name=l100 lab=VSS}
C {iopin.sym} 800 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 800 -270 0 0 {name=p2 lab=VSS}
C {iopin.sym} 800 -240 0 0 {name=p3 lab=COL}
C {ipin.sym} 800 -210 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} 800 -180 0 0 {name=p5 lab=PBIAS}
C {ipin.sym} 800 -150 0 0 {name=p6 lab=SHR}
C {ipin.sym} 800 -120 0 0 {name=p7 lab=SHS}
C {ipin.sym} 800 -90 0 0 {name=p8 lab=CSEL}
C {ipin.sym} 800 -60 0 0 {name=p11 lab=HOLD}
C {ipin.sym} 800 -50 0 0 {name=p12 lab=CB}
C {iopin.sym} 800 -40 0 0 {name=p9 lab=OUTR}
C {iopin.sym} 800 -20 0 0 {name=p10 lab=OUTS}
