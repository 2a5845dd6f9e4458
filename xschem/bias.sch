v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE MIRROR} -420 -560 0 0 0.3 0.3 {}
T {W/L 2/4: 5 uA near 1.3 V, long for matched mirror outputs} -480 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -160 0 0 {name=MN0 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -190 0 1 {name=l0 lab=IREF}
C {devices/lab_pin.sym} -420 -160 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -380 -160 0 1 {name=l3 lab=VSS}
T {level shifter sink} -300 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 -160 0 0 {name=MN1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -260 -190 0 1 {name=l4 lab=VGP}
C {devices/lab_pin.sym} -300 -160 0 0 {name=l5 lab=IREF}
C {devices/lab_pin.sym} -260 -130 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -260 -160 0 1 {name=l7 lab=VSS}
T {replica p sink} -180 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 -160 0 0 {name=MN2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -140 -190 0 1 {name=l8 lab=VBP}
C {devices/lab_pin.sym} -180 -160 0 0 {name=l9 lab=IREF}
C {devices/lab_pin.sym} -140 -130 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -140 -160 0 1 {name=l11 lab=VSS}
T {p mirror reference} 300 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -160 0 0 {name=MN6 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 -190 0 1 {name=l24 lab=PREF}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l25 lab=IREF}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 340 -160 0 1 {name=l27 lab=VSS}
T {W/L 4/4: 5 uA diode, long for matching} 300 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -440 0 0 {name=MP0 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 -470 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l29 lab=PREF}
C {devices/lab_pin.sym} 340 -410 0 1 {name=l30 lab=PREF}
C {devices/lab_pin.sym} 340 -440 0 1 {name=l31 lab=VDD}
T {5 uA into the VXN shifter} 440 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 -440 0 0 {name=MP1 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 -470 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 440 -440 0 0 {name=l33 lab=PREF}
C {devices/lab_pin.sym} 480 -410 0 1 {name=l34 lab=VGN}
C {devices/lab_pin.sym} 480 -440 0 1 {name=l35 lab=VDD}
T {W 4.8: 6 uA for the n replica} 580 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -440 0 0 {name=MP2 W=4.8 L=4 nf=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l37 lab=PREF}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l39 lab=VDD}
T {P REPLICA} -420 -900 0 0 0.3 0.3 {}
T {50 kOhm: VXP = VDD - 0.25 V at 5 uA} -480 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 -800 0 0 {name=R1 L=49 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -830 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} -400 -770 0 1 {name=l41 lab=VXP}
C {devices/lab_pin.sym} -420 -800 0 0 {name=l42 lab=VDD}
T {W/L 4/2: matches M2, same current} -300 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -280 -800 0 0 {name=M3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -260 -830 0 1 {name=l43 lab=VXP}
C {devices/lab_pin.sym} -300 -800 0 0 {name=l44 lab=VGP}
C {devices/lab_pin.sym} -260 -770 0 1 {name=l45 lab=VGP}
C {devices/lab_pin.sym} -260 -800 0 1 {name=l46 lab=VDD}
T {W/L 4/2: holds RP one Vsg above VGP} -180 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 -800 0 0 {name=M2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -140 -830 0 1 {name=l47 lab=RP}
C {devices/lab_pin.sym} -180 -800 0 0 {name=l48 lab=VGP}
C {devices/lab_pin.sym} -140 -770 0 1 {name=l49 lab=VBP}
C {devices/lab_pin.sym} -140 -800 0 1 {name=l50 lab=VDD}
T {pDAC unit copy} -60 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -40 -800 0 0 {name=MU W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -830 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} -60 -800 0 0 {name=l52 lab=VBP}
C {devices/lab_pin.sym} -20 -770 0 1 {name=l53 lab=RPS}
C {devices/lab_pin.sym} -20 -800 0 1 {name=l54 lab=VDD}
T {pDAC unit switch copy, always on} 60 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -800 0 0 {name=MS W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 100 -830 0 1 {name=l55 lab=RPS}
C {devices/lab_pin.sym} 60 -800 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 100 -770 0 1 {name=l57 lab=RP}
C {devices/lab_pin.sym} 100 -800 0 1 {name=l58 lab=VDD}
T {2 pF: holds VBP against bit switching} 180 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -800 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -830 0 1 {name=l59 lab=VBP}
C {devices/lab_pin.sym} 200 -770 0 1 {name=l60 lab=VDD}
T {N REPLICA} -420 -1200 0 0 0.3 0.3 {}
T {50 kOhm: VXN = 0.25 V at 5 uA} -480 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 -1100 0 0 {name=R2 L=49 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -1130 0 1 {name=l61 lab=VXN}
C {devices/lab_pin.sym} -400 -1070 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} -420 -1100 0 0 {name=l63 lab=VSS}
T {W/L 4/2: 5 uA shifter} -300 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 -1100 0 0 {name=M13 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -260 -1130 0 1 {name=l64 lab=VGN}
C {devices/lab_pin.sym} -300 -1100 0 0 {name=l65 lab=VGN}
C {devices/lab_pin.sym} -260 -1070 0 1 {name=l66 lab=VXN}
C {devices/lab_pin.sym} -260 -1100 0 1 {name=l67 lab=VSS}
T {W 4.8: 6 uA at the shifter's Vgs} -180 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 -1100 0 0 {name=M12 W=4.8 L=2 nf=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -140 -1130 0 1 {name=l68 lab=VBN}
C {devices/lab_pin.sym} -180 -1100 0 0 {name=l69 lab=VGN}
C {devices/lab_pin.sym} -140 -1070 0 1 {name=l70 lab=RN}
C {devices/lab_pin.sym} -140 -1100 0 1 {name=l71 lab=VSS}
T {nDAC unit switch copy, always on} -60 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -40 -1100 0 0 {name=MS1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -1130 0 1 {name=l72 lab=RN}
C {devices/lab_pin.sym} -60 -1100 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -20 -1070 0 1 {name=l74 lab=RNS}
C {devices/lab_pin.sym} -20 -1100 0 1 {name=l75 lab=VSS}
T {nDAC unit copy} 60 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -1100 0 0 {name=MU1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 100 -1130 0 1 {name=l76 lab=RNS}
C {devices/lab_pin.sym} 60 -1100 0 0 {name=l77 lab=VBN}
C {devices/lab_pin.sym} 100 -1070 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 100 -1100 0 1 {name=l79 lab=VSS}
T {2 pF: holds VBN against bit switching} 180 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1100 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1130 0 1 {name=l80 lab=VBN}
C {devices/lab_pin.sym} 200 -1070 0 1 {name=l81 lab=VSS}
C {devices/ipin.sym} -700 -1200 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -700 -1170 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -700 -1140 0 0 {name=p3 lab=VSS}
C {devices/opin.sym} -700 -1110 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -700 -1080 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -700 -1050 0 0 {name=p6 lab=VXP}
C {devices/opin.sym} -700 -1020 0 0 {name=p7 lab=VXN}
