v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -60 -300 0 0 {name=p2 lab=SAFE}
C {devices/opin.sym} 80 -300 0 0 {name=p3 lab=OUT}
C {devices/opin.sym} 220 -300 0 0 {name=p4 lab=OUTB}
C {devices/iopin.sym} 360 -300 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 500 -300 0 0 {name=p6 lab=VDDL}
C {devices/iopin.sym} 640 -300 0 0 {name=p7 lab=VSS}
T {W/L 1/0.5: input inverter on VDDL} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MIP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=INB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDL}
T {W/L 0.84/0.5: SAFE inverter, few fF load} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=MSP W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=SAFE}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=SAFEB}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {W/L 0.42/1: weak latch pfet, loses to the pull-down at VDDL 1.62 V} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=MP1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=OUTB}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {W/L 0.42/1: weak latch pfet, loses to the pull-down at VDDL 1.62 V} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=MP2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=OUTB}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {W/L 0.5/0.5: input inverter on VDDL} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MIN W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=INB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=IN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {W/L 0.42/0.5: SAFE inverter} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 300 0 0 {name=MSN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 1 {name=l21 lab=SAFEB}
C {devices/lab_pin.sym} 400 300 0 0 {name=l22 lab=SAFE}
C {devices/lab_pin.sym} 440 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 440 300 0 1 {name=l24 lab=VSS}
T {W/L 3/0.5: pull-down with only VDDL gate drive} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 300 0 0 {name=MN1 W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l25 lab=OUTB}
C {devices/lab_pin.sym} 820 300 0 0 {name=l26 lab=IN}
C {devices/lab_pin.sym} 860 330 0 1 {name=l27 lab=X1}
C {devices/lab_pin.sym} 860 300 0 1 {name=l28 lab=VSS}
T {W/L 3/0.5: pull-down with only VDDL gate drive} 1200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 300 0 0 {name=MN2 W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l30 lab=INB}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l31 lab=X2}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l32 lab=VSS}
T {W/L 1/0.5: overrides MP2 with full VDD gate drive} 360 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 600 0 0 {name=MN3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 570 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 400 600 0 0 {name=l34 lab=SAFE}
C {devices/lab_pin.sym} 440 630 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 440 600 0 1 {name=l36 lab=VSS}
T {W/L 3/0.5: SAFE cut-off in series, as wide as the pull-down} 780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 600 0 0 {name=MN1S W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 1 {name=l37 lab=X1}
C {devices/lab_pin.sym} 820 600 0 0 {name=l38 lab=SAFEB}
C {devices/lab_pin.sym} 860 630 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 860 600 0 1 {name=l40 lab=VSS}
T {W/L 3/0.5: SAFE cut-off in series, as wide as the pull-down} 1200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 600 0 0 {name=MN2S W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l41 lab=X2}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l42 lab=SAFEB}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l44 lab=VSS}
