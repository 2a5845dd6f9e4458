v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=ELEC}
C {devices/ipin.sym} -60 -300 0 0 {name=p2 lab=VWH}
C {devices/ipin.sym} 80 -300 0 0 {name=p3 lab=VWL}
C {devices/ipin.sym} 220 -300 0 0 {name=p4 lab=STB}
C {devices/ipin.sym} 360 -300 0 0 {name=p5 lab=STBB}
C {devices/opin.sym} 500 -300 0 0 {name=p6 lab=ABOVE}
C {devices/opin.sym} 640 -300 0 0 {name=p7 lab=BELOW}
C {devices/iopin.sym} 780 -300 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 -360 0 0 {name=p9 lab=VDDL}
C {devices/iopin.sym} -60 -360 0 0 {name=p10 lab=VSS}
T {ELEC ABOVE VWH} -60 -100 0 0 0.3 0.3 {}
T {W/L 8/3: 24 um2 for matching, about 2.4 mV sigma across the pair (Pelgrom)} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MI1H W=8 L=3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=PNH}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ELEC}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TAILH}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W/L 8/3: 24 um2 for matching, about 2.4 mV sigma across the pair (Pelgrom)} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 0 0 0 {name=MI2H W=8 L=3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=PPH}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=VWH}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=TAILH}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {W/L 0.42/20: weak tail on VDDL, so the pair integrates near weak inversion for about 100 ns and kickback settles inside it} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MLH W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=TAILH}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=VDDL}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=TSH}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {W/L 1/0.5: strobe switch} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 0 0 0 {name=MTH W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=TSH}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=STB}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {W/L 1/1: latch nfet, L 1 for matching} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MC1H W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=LNH}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=LPH}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=PNH}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {W/L 1/1: latch nfet, L 1 for matching} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 300 0 0 {name=MC2H W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 1 {name=l21 lab=LPH}
C {devices/lab_pin.sym} 400 300 0 0 {name=l22 lab=LNH}
C {devices/lab_pin.sym} 440 330 0 1 {name=l23 lab=PPH}
C {devices/lab_pin.sym} 440 300 0 1 {name=l24 lab=VSS}
T {W/L 1/1: latch pfet, L 1 for matching} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 300 0 0 {name=MD1H W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l26 lab=LPH}
C {devices/lab_pin.sym} 860 330 0 1 {name=l27 lab=LNH}
C {devices/lab_pin.sym} 860 300 0 1 {name=l28 lab=VDD}
T {W/L 1/1: latch pfet, L 1 for matching} 1200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 300 0 0 {name=MD2H W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l30 lab=LNH}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l31 lab=LPH}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l32 lab=VDD}
T {W/L 0.5/0.5: reset while STB is low} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MR1H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=STB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=LNH}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
T {W/L 0.5/0.5: reset while STB is low} 360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 600 0 0 {name=MR2H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 400 600 0 0 {name=l38 lab=STB}
C {devices/lab_pin.sym} 440 630 0 1 {name=l39 lab=LPH}
C {devices/lab_pin.sym} 440 600 0 1 {name=l40 lab=VDD}
T {W/L 0.5/0.5: reset while STB is low} 780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 600 0 0 {name=MR3H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l42 lab=STB}
C {devices/lab_pin.sym} 860 630 0 1 {name=l43 lab=PNH}
C {devices/lab_pin.sym} 860 600 0 1 {name=l44 lab=VDD}
T {W/L 0.5/0.5: reset while STB is low} 1200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 600 0 0 {name=MR4H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l46 lab=STB}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l47 lab=PPH}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l48 lab=VDD}
T {W/L 0.5/0.5: buffer, so LN and LP see the same load whatever the hold latch holds} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MBP1H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 lab=LNH}
C {devices/lab_pin.sym} 20 930 0 1 {name=l51 lab=SNH}
C {devices/lab_pin.sym} 20 900 0 1 {name=l52 lab=VDD}
T {W/L 0.5/0.5: buffer} 360 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 900 0 0 {name=MBP2H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 870 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 400 900 0 0 {name=l54 lab=LPH}
C {devices/lab_pin.sym} 440 930 0 1 {name=l55 lab=SPH}
C {devices/lab_pin.sym} 440 900 0 1 {name=l56 lab=VDD}
T {W/L 0.5/0.5: buffer} 780 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 900 0 0 {name=MBN1H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 1 {name=l57 lab=SNH}
C {devices/lab_pin.sym} 820 900 0 0 {name=l58 lab=LNH}
C {devices/lab_pin.sym} 860 930 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 860 900 0 1 {name=l60 lab=VSS}
T {W/L 0.5/0.5: buffer} 1200 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 900 0 0 {name=MBN2H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l61 lab=SPH}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l62 lab=LPH}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1280 900 0 1 {name=l64 lab=VSS}
T {W/L 0.5/0.5: hold latch} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MQP1H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=SPH}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l67 lab=QXH}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=VDD}
T {W/L 0.5/0.5: hold latch} 360 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1200 0 0 {name=MQP2H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l69 lab=QXH}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l70 lab=QBH}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l71 lab=QH}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l72 lab=VDD}
T {W/L 0.5/0.5: hold latch} 780 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1200 0 0 {name=MQP3H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l74 lab=SNH}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l75 lab=QBXH}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l76 lab=VDD}
T {W/L 0.5/0.5: hold latch} 1200 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1200 0 0 {name=MQP4H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l77 lab=QBXH}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l78 lab=QH}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l79 lab=QBH}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l80 lab=VDD}
T {W/L 1/0.5: VDDL output, its gate swings to VDD so it shuts fully} 1620 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 1200 0 0 {name=MOPH W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l81 lab=VDDL}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l82 lab=QBH}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l83 lab=ABOVE}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l84 lab=VDDL}
T {W/L 0.5/0.5: hold latch} -60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=MQN1H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l85 lab=QH}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l86 lab=SPH}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l88 lab=VSS}
T {W/L 0.5/0.5: hold latch} 360 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 1500 0 0 {name=MQN2H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l89 lab=QH}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l90 lab=QBH}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 440 1500 0 1 {name=l92 lab=VSS}
T {W/L 0.5/0.5: hold latch} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1500 0 0 {name=MQN3H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l93 lab=QBH}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l94 lab=SNH}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 860 1500 0 1 {name=l96 lab=VSS}
T {W/L 0.5/0.5: hold latch} 1200 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1500 0 0 {name=MQN4H W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l97 lab=QBH}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l98 lab=QH}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1280 1500 0 1 {name=l100 lab=VSS}
T {W/L 0.5/0.5: VDDL output into 20 fF} 1620 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1500 0 0 {name=MONH W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=l101 lab=ABOVE}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l102 lab=QBH}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1700 1500 0 1 {name=l104 lab=VSS}
T {ELEC BELOW VWL} -60 1900 0 0 0.3 0.3 {}
T {W/L 8/3: 24 um2 for matching, about 2.4 mV sigma across the pair (Pelgrom)} -60 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2000 0 0 {name=MI1L W=8 L=3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l105 lab=PNL}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l106 lab=VWL}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l107 lab=TAILL}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l108 lab=VSS}
T {W/L 8/3: 24 um2 for matching, about 2.4 mV sigma across the pair (Pelgrom)} 360 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 2000 0 0 {name=MI2L W=8 L=3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 1970 0 1 {name=l109 lab=PPL}
C {devices/lab_pin.sym} 400 2000 0 0 {name=l110 lab=ELEC}
C {devices/lab_pin.sym} 440 2030 0 1 {name=l111 lab=TAILL}
C {devices/lab_pin.sym} 440 2000 0 1 {name=l112 lab=VSS}
T {W/L 0.42/20: weak tail on VDDL, so the pair integrates near weak inversion for about 100 ns and kickback settles inside it} 780 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 2000 0 0 {name=MLL W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1970 0 1 {name=l113 lab=TAILL}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l114 lab=VDDL}
C {devices/lab_pin.sym} 860 2030 0 1 {name=l115 lab=TSL}
C {devices/lab_pin.sym} 860 2000 0 1 {name=l116 lab=VSS}
T {W/L 1/0.5: strobe switch} 1200 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 2000 0 0 {name=MTL W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1970 0 1 {name=l117 lab=TSL}
C {devices/lab_pin.sym} 1240 2000 0 0 {name=l118 lab=STB}
C {devices/lab_pin.sym} 1280 2030 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1280 2000 0 1 {name=l120 lab=VSS}
T {W/L 1/1: latch nfet, L 1 for matching} -60 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2300 0 0 {name=MC1L W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l121 lab=LNL}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l122 lab=LPL}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l123 lab=PNL}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l124 lab=VSS}
T {W/L 1/1: latch nfet, L 1 for matching} 360 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 2300 0 0 {name=MC2L W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 2270 0 1 {name=l125 lab=LPL}
C {devices/lab_pin.sym} 400 2300 0 0 {name=l126 lab=LNL}
C {devices/lab_pin.sym} 440 2330 0 1 {name=l127 lab=PPL}
C {devices/lab_pin.sym} 440 2300 0 1 {name=l128 lab=VSS}
T {W/L 1/1: latch pfet, L 1 for matching} 780 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 2300 0 0 {name=MD1L W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 2270 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l130 lab=LPL}
C {devices/lab_pin.sym} 860 2330 0 1 {name=l131 lab=LNL}
C {devices/lab_pin.sym} 860 2300 0 1 {name=l132 lab=VDD}
T {W/L 1/1: latch pfet, L 1 for matching} 1200 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 2300 0 0 {name=MD2L W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1240 2300 0 0 {name=l134 lab=LNL}
C {devices/lab_pin.sym} 1280 2330 0 1 {name=l135 lab=LPL}
C {devices/lab_pin.sym} 1280 2300 0 1 {name=l136 lab=VDD}
T {W/L 0.5/0.5: reset while STB is low} -60 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2600 0 0 {name=MR1L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l138 lab=STB}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l139 lab=LNL}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l140 lab=VDD}
T {W/L 0.5/0.5: reset while STB is low} 360 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 2600 0 0 {name=MR2L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 2570 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 400 2600 0 0 {name=l142 lab=STB}
C {devices/lab_pin.sym} 440 2630 0 1 {name=l143 lab=LPL}
C {devices/lab_pin.sym} 440 2600 0 1 {name=l144 lab=VDD}
T {W/L 0.5/0.5: reset while STB is low} 780 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 2600 0 0 {name=MR3L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 2570 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l146 lab=STB}
C {devices/lab_pin.sym} 860 2630 0 1 {name=l147 lab=PNL}
C {devices/lab_pin.sym} 860 2600 0 1 {name=l148 lab=VDD}
T {W/L 0.5/0.5: reset while STB is low} 1200 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 2600 0 0 {name=MR4L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2570 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1240 2600 0 0 {name=l150 lab=STB}
C {devices/lab_pin.sym} 1280 2630 0 1 {name=l151 lab=PPL}
C {devices/lab_pin.sym} 1280 2600 0 1 {name=l152 lab=VDD}
T {W/L 0.5/0.5: buffer, so LN and LP see the same load whatever the hold latch holds} -60 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2900 0 0 {name=MBP1L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l154 lab=LNL}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l155 lab=SNL}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l156 lab=VDD}
T {W/L 0.5/0.5: buffer} 360 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 2900 0 0 {name=MBP2L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 2870 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 400 2900 0 0 {name=l158 lab=LPL}
C {devices/lab_pin.sym} 440 2930 0 1 {name=l159 lab=SPL}
C {devices/lab_pin.sym} 440 2900 0 1 {name=l160 lab=VDD}
T {W/L 0.5/0.5: buffer} 780 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 2900 0 0 {name=MBN1L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 2870 0 1 {name=l161 lab=SNL}
C {devices/lab_pin.sym} 820 2900 0 0 {name=l162 lab=LNL}
C {devices/lab_pin.sym} 860 2930 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 860 2900 0 1 {name=l164 lab=VSS}
T {W/L 0.5/0.5: buffer} 1200 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 2900 0 0 {name=MBN2L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2870 0 1 {name=l165 lab=SPL}
C {devices/lab_pin.sym} 1240 2900 0 0 {name=l166 lab=LPL}
C {devices/lab_pin.sym} 1280 2930 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1280 2900 0 1 {name=l168 lab=VSS}
T {W/L 0.5/0.5: hold latch} -60 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3200 0 0 {name=MQP1L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l170 lab=SPL}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l171 lab=QXL}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l172 lab=VDD}
T {W/L 0.5/0.5: hold latch} 360 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 3200 0 0 {name=MQP2L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 3170 0 1 {name=l173 lab=QXL}
C {devices/lab_pin.sym} 400 3200 0 0 {name=l174 lab=QBL}
C {devices/lab_pin.sym} 440 3230 0 1 {name=l175 lab=QL}
C {devices/lab_pin.sym} 440 3200 0 1 {name=l176 lab=VDD}
T {W/L 0.5/0.5: hold latch} 780 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 3200 0 0 {name=MQP3L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 3170 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 820 3200 0 0 {name=l178 lab=SNL}
C {devices/lab_pin.sym} 860 3230 0 1 {name=l179 lab=QBXL}
C {devices/lab_pin.sym} 860 3200 0 1 {name=l180 lab=VDD}
T {W/L 0.5/0.5: hold latch} 1200 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 3200 0 0 {name=MQP4L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3170 0 1 {name=l181 lab=QBXL}
C {devices/lab_pin.sym} 1240 3200 0 0 {name=l182 lab=QL}
C {devices/lab_pin.sym} 1280 3230 0 1 {name=l183 lab=QBL}
C {devices/lab_pin.sym} 1280 3200 0 1 {name=l184 lab=VDD}
T {W/L 1/0.5: VDDL output, its gate swings to VDD so it shuts fully} 1620 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 3200 0 0 {name=MOPL W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3170 0 1 {name=l185 lab=VDDL}
C {devices/lab_pin.sym} 1660 3200 0 0 {name=l186 lab=QBL}
C {devices/lab_pin.sym} 1700 3230 0 1 {name=l187 lab=BELOW}
C {devices/lab_pin.sym} 1700 3200 0 1 {name=l188 lab=VDDL}
T {W/L 0.5/0.5: hold latch} -60 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3500 0 0 {name=MQN1L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l189 lab=QL}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l190 lab=SPL}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l192 lab=VSS}
T {W/L 0.5/0.5: hold latch} 360 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 3500 0 0 {name=MQN2L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 3470 0 1 {name=l193 lab=QL}
C {devices/lab_pin.sym} 400 3500 0 0 {name=l194 lab=QBL}
C {devices/lab_pin.sym} 440 3530 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 440 3500 0 1 {name=l196 lab=VSS}
T {W/L 0.5/0.5: hold latch} 780 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 3500 0 0 {name=MQN3L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 3470 0 1 {name=l197 lab=QBL}
C {devices/lab_pin.sym} 820 3500 0 0 {name=l198 lab=SNL}
C {devices/lab_pin.sym} 860 3530 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 860 3500 0 1 {name=l200 lab=VSS}
T {W/L 0.5/0.5: hold latch} 1200 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 3500 0 0 {name=MQN4L W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3470 0 1 {name=l201 lab=QBL}
C {devices/lab_pin.sym} 1240 3500 0 0 {name=l202 lab=QL}
C {devices/lab_pin.sym} 1280 3530 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1280 3500 0 1 {name=l204 lab=VSS}
T {W/L 0.5/0.5: VDDL output into 20 fF} 1620 3550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 3500 0 0 {name=MONL W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3470 0 1 {name=l205 lab=BELOW}
C {devices/lab_pin.sym} 1660 3500 0 0 {name=l206 lab=QBL}
C {devices/lab_pin.sym} 1700 3530 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1700 3500 0 1 {name=l208 lab=VSS}
