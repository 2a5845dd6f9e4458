v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=VP}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=VM}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=VMIR}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
T {BIAS} -400 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -400 0 0 {name=MPB W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} -180 -370 0 1 {name=l3 lab=IB}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l4 lab=VDD}
T {W/L 4/2: 5 uA diode, matched to tail} -130 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -200 0 0 {name=MPBN W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l7 lab=VBO}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l8 lab=VDD}
T {W/L 4/4: half of IB into sink diode} -130 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 0 0 0 {name=MND W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l9 lab=VBO}
C {devices/lab_pin.sym} -220 0 0 0 {name=l10 lab=VBO}
C {devices/lab_pin.sym} -180 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -180 0 0 1 {name=l12 lab=VSS}
T {W/L 2/4: 2.5 uA, sets folding sinks} -130 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 200 0 0 {name=MPBC W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -220 200 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} -180 230 0 1 {name=l15 lab=VCN}
C {devices/lab_pin.sym} -180 200 0 1 {name=l16 lab=VDD}
T {W/L 4/8: 1.25 uA for cascode gate} -130 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 400 0 0 {name=MNC W=0.5 L=8 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 1 {name=l17 lab=VCN}
C {devices/lab_pin.sym} -220 400 0 0 {name=l18 lab=VCN}
C {devices/lab_pin.sym} -180 430 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -180 400 0 1 {name=l20 lab=VSS}
T {W/L 0.5/8: VCN near 1.4 V, folding nodes at 0.4 V} -130 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 600 0 0 {name=MNBP W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 570 0 1 {name=l21 lab=VCP}
C {devices/lab_pin.sym} -220 600 0 0 {name=l22 lab=VBO}
C {devices/lab_pin.sym} -180 630 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -180 600 0 1 {name=l24 lab=VSS}
T {W/L 1/4: 1.25 uA, half of MND} -130 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 800 0 0 {name=MPC W=0.5 L=6 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 770 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -220 800 0 0 {name=l26 lab=VCP}
C {devices/lab_pin.sym} -180 830 0 1 {name=l27 lab=VCP}
C {devices/lab_pin.sym} -180 800 0 1 {name=l28 lab=VDD}
T {W/L 0.5/6: VCP near VDD - 1.85 V} -130 750 0 0 0.2 0.2 {}
T {INPUT PAIR} 300 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=MPT W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l32 lab=VDD}
T {W/L 4/2: 5 uA tail} 470 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -200 0 0 {name=MP1 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l34 lab=VP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l35 lab=F1}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l36 lab=TAIL}
T {W/L 20/1: weak inversion for gm, input near 0.25 V} 370 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=MP2 W=20 L=1 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l37 lab=TAIL}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l38 lab=VM}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l39 lab=F2}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l40 lab=TAIL}
T {W/L 20/1: matched to MP1} 670 -250 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 1000 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -400 0 0 {name=MP5 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l42 lab=O1}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l43 lab=X1}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l44 lab=VDD}
T {W/L 2/4: 2 uA load, long for matching} 1070 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -400 0 0 {name=MP6 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l46 lab=O1}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l47 lab=X2}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l48 lab=VDD}
T {W/L 2/4: matched to MP5} 1370 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MP3 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l49 lab=X1}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l50 lab=VCP}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l51 lab=O1}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l52 lab=VDD}
T {W/L 4/1: low-voltage cascode} 1070 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -200 0 0 {name=MP4 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l53 lab=X2}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l54 lab=VCP}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l56 lab=VDD}
T {W/L 4/1: matched to MP3} 1370 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MN3 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l57 lab=O1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l58 lab=VCN}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l59 lab=F1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l60 lab=VSS}
T {W/L 4/1: 2 uA cascode} 1070 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MN4 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l61 lab=OUT}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l62 lab=VCN}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l63 lab=F2}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l64 lab=VSS}
T {W/L 4/1: matched to MN3} 1370 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MN1 W=3.6 L=4 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l65 lab=F1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l66 lab=VBO}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l68 lab=VSS}
T {W/L 3.6/4: 4.5 uA sink, 1.8 x MND} 1070 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 200 0 0 {name=MN2 W=3.6 L=4 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l69 lab=F2}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l70 lab=VBO}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l72 lab=VSS}
T {W/L 3.6/4: matched to MN1} 1370 150 0 0 0.2 0.2 {}
T {COMPENSATION} 1700 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=CC model=cap_mim_m3_1 W=22.25 L=22.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l74 lab=VSS}
T {1 pF: dominant pole with the cascode gate} 1840 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 -400 0 0 {name=MNB W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l200 lab=IB}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l201 lab=VMIR}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l203 lab=VSS}
T {W/L 2/4: 5 uA tail reference, mirrors the IREF diode} -730 -420 0 0 0.2 0.2 {}
