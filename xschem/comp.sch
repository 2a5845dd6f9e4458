v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -60 -300 0 0 {name=p2 lab=INM}
C {devices/ipin.sym} 80 -300 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} 220 -300 0 0 {name=p4 lab=RSTB}
C {devices/ipin.sym} 360 -300 0 0 {name=p5 lab=STB}
C {devices/opin.sym} 500 -300 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} 640 -300 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 780 -300 0 0 {name=p8 lab=VDDL}
C {devices/iopin.sym} -200 -360 0 0 {name=p9 lab=VSS}
C {devices/iopin.sym} -60 -360 0 0 {name=p10 lab=VMIR}
T {W/L 20/2: IB diode, 5 uA at 0.2 V overdrive} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPB W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W/L 16/2: 4 uA tail, 0.2 V headroom at VDD 3.0 V} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=MPT W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {W/L 10/1: input pair near weak inversion, body on tail for headroom} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=MP1 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=OM}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=TAIL}
T {W/L 10/1: input pair near weak inversion, body on tail for headroom} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=MP2 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=INM}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=OP}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=TAIL}
T {W/L 1/2: input reset to VMID while no channel's mux is closed, about 20 kOhm with MEP at VDD/2; only the input node's 100 fF behind it} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 0 0 0 {name=MEN W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=INP}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=RST}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=INM}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {W/L 2/2: input reset, about 20 kOhm at VDD/2} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MEP W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=INM}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=RSTB}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=INP}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
T {W/L 1/4: diode load, about 12 uS at 2 uA} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MLD1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=OM}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=OM}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {W/L 0.5/4: half-size cross load, gain about 10 without hysteresis} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 300 0 0 {name=MLX1 W=0.5 L=4 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 1 {name=l29 lab=OM}
C {devices/lab_pin.sym} 400 300 0 0 {name=l30 lab=OP}
C {devices/lab_pin.sym} 440 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 440 300 0 1 {name=l32 lab=VSS}
T {W/L 0.5/4: half-size cross load, gain about 10 without hysteresis} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 300 0 0 {name=MLX2 W=0.5 L=4 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l33 lab=OP}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 lab=OM}
C {devices/lab_pin.sym} 860 330 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 860 300 0 1 {name=l36 lab=VSS}
T {W/L 1/4: diode load, about 12 uS at 2 uA} 1200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 300 0 0 {name=MLD2 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l37 lab=OP}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l38 lab=OP}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l40 lab=VSS}
T {W/L 0.5/0.5: reset while STB is low} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MR1 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=STB}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=LN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=VDD}
T {W/L 0.5/0.5: reset while STB is low} 360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 600 0 0 {name=MR3 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 400 600 0 0 {name=l46 lab=STB}
C {devices/lab_pin.sym} 440 630 0 1 {name=l47 lab=PN}
C {devices/lab_pin.sym} 440 600 0 1 {name=l48 lab=VDD}
T {W/L 1/0.5: latch pfet} 780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 600 0 0 {name=MD1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 820 600 0 0 {name=l50 lab=LP}
C {devices/lab_pin.sym} 860 630 0 1 {name=l51 lab=LN}
C {devices/lab_pin.sym} 860 600 0 1 {name=l52 lab=VDD}
T {W/L 1/0.5: latch pfet} 1200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 600 0 0 {name=MD2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l54 lab=LN}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l55 lab=LP}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l56 lab=VDD}
T {W/L 0.5/0.5: reset while STB is low} 1620 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 600 0 0 {name=MR4 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l58 lab=STB}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l59 lab=PP}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l60 lab=VDD}
T {W/L 0.5/0.5: reset while STB is low} 2040 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 600 0 0 {name=MR2 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l62 lab=STB}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l63 lab=LP}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l64 lab=VDD}
T {W/L 1/0.5: latch nfet} 780 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 900 0 0 {name=MC1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 1 {name=l65 lab=LN}
C {devices/lab_pin.sym} 820 900 0 0 {name=l66 lab=LP}
C {devices/lab_pin.sym} 860 930 0 1 {name=l67 lab=PN}
C {devices/lab_pin.sym} 860 900 0 1 {name=l68 lab=VSS}
T {W/L 1/0.5: latch nfet} 1200 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 900 0 0 {name=MC2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 870 0 1 {name=l69 lab=LP}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l70 lab=LN}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l71 lab=PP}
C {devices/lab_pin.sym} 1280 900 0 1 {name=l72 lab=VSS}
T {W/L 2/0.5: latch input, gate near 1.1 V} 780 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1200 0 0 {name=MI1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l73 lab=PN}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l74 lab=OP}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l75 lab=TAILL}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l76 lab=VSS}
T {W/L 2/0.5: latch input, gate near 1.1 V} 1200 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 1200 0 0 {name=MI2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l77 lab=PP}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l78 lab=OM}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l79 lab=TAILL}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l80 lab=VSS}
T {W/L 2/0.5: strobe, evaluates while STB is high} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1500 0 0 {name=MT W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l81 lab=TAILL}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l82 lab=STB}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 860 1500 0 1 {name=l84 lab=VSS}
T {W/L 0.5/0.5: hold latch} -60 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=MQP1 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l86 lab=LN}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l87 lab=Q}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l88 lab=VDD}
T {W/L 0.5/0.5: hold latch} 360 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 1800 0 0 {name=MQP2 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 1770 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 440 1830 0 1 {name=l91 lab=Q}
C {devices/lab_pin.sym} 440 1800 0 1 {name=l92 lab=VDD}
T {W/L 0.5/0.5: hold latch} 780 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 1800 0 0 {name=MQP3 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l94 lab=LP}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l95 lab=QB}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l96 lab=VDD}
T {W/L 0.5/0.5: hold latch} 1200 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 1800 0 0 {name=MQP4 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1770 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 1280 1830 0 1 {name=l99 lab=QB}
C {devices/lab_pin.sym} 1280 1800 0 1 {name=l100 lab=VDD}
T {W/L 1/0.5: VDDL output, gate swings to VDD so it shuts fully} 1620 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 1800 0 0 {name=MOP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l101 lab=VDDL}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l102 lab=QB}
C {devices/lab_pin.sym} 1700 1830 0 1 {name=l103 lab=OUT}
C {devices/lab_pin.sym} 1700 1800 0 1 {name=l104 lab=VDDL}
T {W/L 1/0.5: hold latch} -60 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2100 0 0 {name=MQN1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l105 lab=Q}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l106 lab=LN}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l107 lab=QN}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l108 lab=VSS}
T {W/L 1/0.5: hold latch} 360 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 2100 0 0 {name=MQN2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 2070 0 1 {name=l109 lab=QN}
C {devices/lab_pin.sym} 400 2100 0 0 {name=l110 lab=QB}
C {devices/lab_pin.sym} 440 2130 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 440 2100 0 1 {name=l112 lab=VSS}
T {W/L 1/0.5: hold latch} 780 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 2100 0 0 {name=MQN3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 2070 0 1 {name=l113 lab=QB}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l114 lab=LP}
C {devices/lab_pin.sym} 860 2130 0 1 {name=l115 lab=QBN}
C {devices/lab_pin.sym} 860 2100 0 1 {name=l116 lab=VSS}
T {W/L 1/0.5: hold latch} 1200 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 2100 0 0 {name=MQN4 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2070 0 1 {name=l117 lab=QBN}
C {devices/lab_pin.sym} 1240 2100 0 0 {name=l118 lab=Q}
C {devices/lab_pin.sym} 1280 2130 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1280 2100 0 1 {name=l120 lab=VSS}
T {W/L 0.5/0.5: VDDL output into 20 fF} 1620 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 2100 0 0 {name=MON W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2070 0 1 {name=l121 lab=OUT}
C {devices/lab_pin.sym} 1660 2100 0 0 {name=l122 lab=QB}
C {devices/lab_pin.sym} 1700 2130 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1700 2100 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 0 0 0 {name=MNB W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -580 -30 0 1 {name=l200 lab=IB}
C {devices/lab_pin.sym} -620 0 0 0 {name=l201 lab=VMIR}
C {devices/lab_pin.sym} -580 30 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} -580 0 0 1 {name=l203 lab=VSS}
T {W/L 2/4: 5 uA tail reference, mirrors the IREF diode} -530 -20 0 0 0.2 0.2 {}
