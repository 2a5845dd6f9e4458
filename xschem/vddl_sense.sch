v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=VDDL}
C {devices/opin.sym} -60 -300 0 0 {name=p2 lab=SAFE}
C {devices/iopin.sym} 80 -300 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 220 -300 0 0 {name=p4 lab=VSS}
T {W/L 0.42/20, two in series: about 0.8 uA trip current} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPL1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=LOAD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {W/L 0.42/20 in series with MPHS: adds about 0.8 uA while safe} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 0 0 0 {name=MPH W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=HYS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {W/L 0.42/1: small inverter, low crowbar current} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 0 0 0 {name=MPI W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=DET}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=DETB}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {W/L 2/0.5: drives 0.5 pF of SAFE inputs} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 0 0 0 {name=MPO W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=DETB}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=SAFE}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {W/L 0.42/20, two in series: about 0.8 uA trip current} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MPL2 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=LOAD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=DET}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
T {W/L 0.42/20: hysteresis switch, on while safe, long to share the load} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 300 0 0 {name=MPHS W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 1 {name=l21 lab=HYS}
C {devices/lab_pin.sym} 400 300 0 0 {name=l22 lab=DETB}
C {devices/lab_pin.sym} 440 330 0 1 {name=l23 lab=DET}
C {devices/lab_pin.sym} 440 300 0 1 {name=l24 lab=VDD}
T {W/L 0.42/1: small inverter, low crowbar current} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 300 0 0 {name=MNI W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l25 lab=DETB}
C {devices/lab_pin.sym} 820 300 0 0 {name=l26 lab=DET}
C {devices/lab_pin.sym} 860 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 860 300 0 1 {name=l28 lab=VSS}
T {W/L 1/0.5: drives 0.5 pF of SAFE inputs} 1200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 300 0 0 {name=MNO W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1280 270 0 1 {name=l29 lab=SAFE}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l30 lab=DETB}
C {devices/lab_pin.sym} 1280 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1280 300 0 1 {name=l32 lab=VSS}
T {W/L 0.42/3: VDDL sense, trips near 1.2 V against the load} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MNS W=0.42 L=3 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l33 lab=DET}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=VDDL}
C {devices/lab_pin.sym} 20 630 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=VSS}
