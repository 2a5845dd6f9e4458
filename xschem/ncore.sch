v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=VBN}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=XN}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=MCS}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=MFG}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=N0}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=N1}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=N2}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=N3}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=N4}
C {devices/ipin.sym} -400 -160 0 0 {name=p12 lab=OF}
C {devices/ipin.sym} -400 -120 0 0 {name=p13 lab=S5}
C {devices/ipin.sym} -400 -80 0 0 {name=p14 lab=S5B}
C {devices/ipin.sym} -400 -40 0 0 {name=p15 lab=MCRB}
C {devices/ipin.sym} -400 0 0 0 {name=p16 lab=MFE}
T {NDAC UNITS AND BIT SWITCHES} 0 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -900 0 0 {name=MB0 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l1 lab=XN}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l2 lab=N0}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l3 lab=D0}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l4 lab=VSS}
T {W/L 2/0.5: 2/0.5 per unit, same drop per unit as bias replica} 70 -950 0 0 0.2 0.2 {}
T {W/L 4/2 each: 6 uA unit, matched to bias replica} 400 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -800 0 0 {name=MU0_0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -830 0 1 {name=l5 lab=D0}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -600 0 0 {name=MB1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l9 lab=XN}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l10 lab=N1}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l11 lab=D1}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l12 lab=VSS}
T {W/L 4/0.5: 2/0.5 per unit, same drop per unit as bias replica} 70 -650 0 0 0.2 0.2 {}
T {W/L 4/2 each: 6 uA unit, matched to bias replica} 400 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -500 0 0 {name=MU1_0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l13 lab=D1}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -500 0 0 {name=MU1_1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l17 lab=D1}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=MB2 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l21 lab=XN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l22 lab=N2}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l23 lab=D2}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l24 lab=VSS}
T {W/L 8/0.5: 2/0.5 per unit, same drop per unit as bias replica} 70 -350 0 0 0.2 0.2 {}
T {W/L 4/2 each: 6 uA unit, matched to bias replica} 400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=MU2_0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l25 lab=D2}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -200 0 0 {name=MU2_1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l29 lab=D2}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l30 lab=VBN}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -200 0 0 {name=MU2_2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l33 lab=D2}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MU2_3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l37 lab=D2}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB3 W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l41 lab=XN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l42 lab=N3}
C {devices/lab_pin.sym} 20 30 0 1 {name=l43 lab=D3}
C {devices/lab_pin.sym} 20 0 0 1 {name=l44 lab=VSS}
T {W/L 16/0.5: 2/0.5 per unit, same drop per unit as bias replica} 70 -50 0 0 0.2 0.2 {}
T {W/L 4/2 each: 6 uA unit, matched to bias replica} 400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MU3_0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l45 lab=D3}
C {devices/lab_pin.sym} 380 100 0 0 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 420 130 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MU3_1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l49 lab=D3}
C {devices/lab_pin.sym} 580 100 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 620 130 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MU3_2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l53 lab=D3}
C {devices/lab_pin.sym} 780 100 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 820 130 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MU3_3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l57 lab=D3}
C {devices/lab_pin.sym} 980 100 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MU3_4 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l61 lab=D3}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l62 lab=VBN}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=MU3_5 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l65 lab=D3}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l66 lab=VBN}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 100 0 0 {name=MU3_6 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l69 lab=D3}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l70 lab=VBN}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=MU3_7 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l73 lab=D3}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l74 lab=VBN}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MB4 W=32 L=0.5 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l77 lab=XN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l78 lab=N4}
C {devices/lab_pin.sym} 20 330 0 1 {name=l79 lab=D4}
C {devices/lab_pin.sym} 20 300 0 1 {name=l80 lab=VSS}
T {W/L 32/0.5: 2/0.5 per unit, same drop per unit as bias replica} 70 250 0 0 0.2 0.2 {}
T {W/L 4/2 each: 6 uA unit, matched to bias replica} 400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MU4_0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l81 lab=D4}
C {devices/lab_pin.sym} 380 400 0 0 {name=l82 lab=VBN}
C {devices/lab_pin.sym} 420 430 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MU4_1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l85 lab=D4}
C {devices/lab_pin.sym} 580 400 0 0 {name=l86 lab=VBN}
C {devices/lab_pin.sym} 620 430 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MU4_2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l89 lab=D4}
C {devices/lab_pin.sym} 780 400 0 0 {name=l90 lab=VBN}
C {devices/lab_pin.sym} 820 430 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=MU4_3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l93 lab=D4}
C {devices/lab_pin.sym} 980 400 0 0 {name=l94 lab=VBN}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MU4_4 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l97 lab=D4}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l98 lab=VBN}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=MU4_5 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l101 lab=D4}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l102 lab=VBN}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=MU4_6 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l105 lab=D4}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l106 lab=VBN}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=MU4_7 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l109 lab=D4}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l110 lab=VBN}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 400 0 0 {name=MU4_8 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l113 lab=D4}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l114 lab=VBN}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 400 0 0 {name=MU4_9 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l117 lab=D4}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l118 lab=VBN}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 400 0 0 {name=MU4_10 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l121 lab=D4}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l122 lab=VBN}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 400 0 0 {name=MU4_11 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l125 lab=D4}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l126 lab=VBN}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 400 0 0 {name=MU4_12 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l129 lab=D4}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l130 lab=VBN}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 400 0 0 {name=MU4_13 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3020 370 0 1 {name=l133 lab=D4}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l134 lab=VBN}
C {devices/lab_pin.sym} 3020 430 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 3020 400 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 400 0 0 {name=MU4_14 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l137 lab=D4}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l138 lab=VBN}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 400 0 0 {name=MU4_15 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3420 370 0 1 {name=l141 lab=D4}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l142 lab=VBN}
C {devices/lab_pin.sym} 3420 430 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 3420 400 0 1 {name=l144 lab=VSS}
T {OFFSET UNIT} 0 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MBO W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l145 lab=XN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l146 lab=OF}
C {devices/lab_pin.sym} 20 630 0 1 {name=l147 lab=DO}
C {devices/lab_pin.sym} 20 600 0 1 {name=l148 lab=VSS}
T {W/L 2/0.5: unit switch} 70 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 700 0 0 {name=MUO W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l149 lab=DO}
C {devices/lab_pin.sym} 380 700 0 0 {name=l150 lab=VBN}
C {devices/lab_pin.sym} 420 730 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 420 700 0 1 {name=l152 lab=VSS}
T {W/L 4/8: 1.5 uA, quarter of a unit} 470 650 0 0 0.2 0.2 {}
T {AUXILIARY SINK} 1800 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1200 0 0 {name=MC W=0.5 L=1 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l193 lab=XN}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l194 lab=MCG}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l195 lab=MCS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l196 lab=VSS}
T {W/L 0.5/1: triode at XN, 9 uA at 1.6 V gate, gm at most 16.5 uS} 1870 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1500 0 0 {name=MK W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l197 lab=MCG}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l198 lab=MCRB}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l200 lab=VSS}
T {W/L 0.42/4: clamp, long so its hold leakage is 0.2 pA at 85 C} 1870 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1300 0 0 {name=CS model=cap_mim_m3_1 W=22.25 L=22.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 1270 0 1 {name=l201 lab=MCG}
C {devices/lab_pin.sym} 2600 1330 0 1 {name=l202 lab=VSS}
T {1 pF hold, Mc gate} 2640 1250 0 0 0.2 0.2 {}
T {FOLLOWER AND SWITCH} 1800 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1900 0 0 {name=MF W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1870 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l204 lab=MFG}
C {devices/lab_pin.sym} 1820 1930 0 1 {name=l205 lab=MFS}
C {devices/lab_pin.sym} 1820 1900 0 1 {name=l206 lab=MFS}
T {W/L 40/0.5: near weak inversion, CAL below 2.4 V at ss_cold, body on source} 1870 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2150 0 0 {name=MFN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2120 0 1 {name=l207 lab=MFS}
C {devices/lab_pin.sym} 1780 2150 0 0 {name=l208 lab=MFE}
C {devices/lab_pin.sym} 1820 2180 0 1 {name=l209 lab=MFD}
C {devices/lab_pin.sym} 1820 2150 0 1 {name=l210 lab=VSS}
T {W/L 1/0.5: bias enable} 1870 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2400 0 0 {name=MFB W=4 L=5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l211 lab=MFD}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l212 lab=VBN}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l214 lab=VSS}
T {W/L 4/5: 2.5 uA from VBN, Mf bias} 1870 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 1900 0 0 {name=MSN W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1870 0 1 {name=l215 lab=MFS}
C {devices/lab_pin.sym} 2580 1900 0 0 {name=l216 lab=S5}
C {devices/lab_pin.sym} 2620 1930 0 1 {name=l217 lab=MCG}
C {devices/lab_pin.sym} 2620 1900 0 1 {name=l218 lab=VSS}
T {W/L 0.84/0.5: small channel charge} 2670 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 2150 0 0 {name=MSP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2120 0 1 {name=l219 lab=MCG}
C {devices/lab_pin.sym} 2580 2150 0 0 {name=l220 lab=S5B}
C {devices/lab_pin.sym} 2620 2180 0 1 {name=l221 lab=MFS}
C {devices/lab_pin.sym} 2620 2150 0 1 {name=l222 lab=VDD}
T {W/L 0.84/0.5: matched to MSN} 2670 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 2400 0 0 {name=MDN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2370 0 1 {name=l223 lab=MCG}
C {devices/lab_pin.sym} 2580 2400 0 0 {name=l224 lab=S5B}
C {devices/lab_pin.sym} 2620 2430 0 1 {name=l225 lab=MCG}
C {devices/lab_pin.sym} 2620 2400 0 1 {name=l226 lab=VSS}
T {W/L 0.42/0.5: half of MSN, takes its charge back} 2670 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 2650 0 0 {name=MDP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2620 0 1 {name=l227 lab=MCG}
C {devices/lab_pin.sym} 2580 2650 0 0 {name=l228 lab=S5}
C {devices/lab_pin.sym} 2620 2680 0 1 {name=l229 lab=MCG}
C {devices/lab_pin.sym} 2620 2650 0 1 {name=l230 lab=VDD}
T {W/L 0.42/0.5: half of MSP} 2670 2600 0 0 0.2 0.2 {}
