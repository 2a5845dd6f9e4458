v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=VP}
C {devices/ipin.sym} -340 -700 0 0 {name=p2 lab=VM}
C {devices/opin.sym} -280 -700 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -220 -700 0 0 {name=p4 lab=VMIR}
C {devices/iopin.sym} -160 -700 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -100 -700 0 0 {name=p6 lab=VSS}
T {BIAS FROM IB} -400 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -500 0 0 {name=MPB W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l3 lab=IB}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l4 lab=VDD}
T {W/L 20/2: 5 uA diode, low Vdsat for MP3 and MP4} -330 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -200 0 0 {name=MPT W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l7 lab=BN}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l8 lab=VDD}
T {W/L 10/2: 2.5 uA, half of MPB} -330 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 0 0 0 {name=MNT W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l9 lab=BN}
C {devices/lab_pin.sym} -420 0 0 0 {name=l10 lab=BN}
C {devices/lab_pin.sym} -380 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -380 0 0 1 {name=l12 lab=VSS}
T {W/L 2/4: 2.5 uA diode, sets tail} -330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 250 0 0 {name=RCP L=96 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 220 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -400 280 0 1 {name=l14 lab=RP}
C {devices/lab_pin.sym} -420 250 0 0 {name=l15 lab=VSS}
T {L 96: 0.25 V at 2.5 uA, MP3 and MP4 headroom} -360 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 450 0 0 {name=MPC W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 420 0 1 {name=l16 lab=RP}
C {devices/lab_pin.sym} -420 450 0 0 {name=l17 lab=CP}
C {devices/lab_pin.sym} -380 480 0 1 {name=l18 lab=CP}
C {devices/lab_pin.sym} -380 450 0 1 {name=l19 lab=VDD}
T {W/L 10/1: same density as MP5} -330 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 650 0 0 {name=MNC W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 620 0 1 {name=l20 lab=CP}
C {devices/lab_pin.sym} -420 650 0 0 {name=l21 lab=BN}
C {devices/lab_pin.sym} -380 680 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -380 650 0 1 {name=l23 lab=VSS}
T {W/L 2/4: 2.5 uA sink, copy of MNT} -330 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 900 0 0 {name=MPN W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 870 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} -420 900 0 0 {name=l25 lab=IB}
C {devices/lab_pin.sym} -380 930 0 1 {name=l26 lab=CN}
C {devices/lab_pin.sym} -380 900 0 1 {name=l27 lab=VDD}
T {W/L 10/2: 2.5 uA, half of MPB} -330 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 1100 0 0 {name=MNN W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 1070 0 1 {name=l28 lab=CN}
C {devices/lab_pin.sym} -420 1100 0 0 {name=l29 lab=CN}
C {devices/lab_pin.sym} -380 1130 0 1 {name=l30 lab=RN}
C {devices/lab_pin.sym} -380 1100 0 1 {name=l31 lab=VSS}
T {W/L 4/1: same density as MN7} -330 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 1350 0 0 {name=RCN L=115 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 1320 0 1 {name=l32 lab=RN}
C {devices/lab_pin.sym} -400 1380 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} -420 1350 0 0 {name=l34 lab=VSS}
T {L 115: 0.3 V at 2.5 uA, MN9 and MN10 headroom} -360 1330 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 300 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -500 0 0 {name=MP3 W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l36 lab=IB}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l37 lab=FL}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l38 lab=VDD}
T {W/L 20/2: 5 uA fold source, copy of MPB} 370 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -500 0 0 {name=MP4 W=20 L=2 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l40 lab=IB}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l41 lab=FR}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l42 lab=VDD}
T {W/L 20/2: 5 uA fold source, copy of MPB} 870 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 0 {name=MN1 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l43 lab=FL}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l44 lab=VP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l46 lab=VSS}
T {W/L 10/2: gm 60 uS at 2.5 uA, low offset} 370 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -200 0 0 {name=MN2 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l47 lab=FR}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l48 lab=VM}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l49 lab=TAIL}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l50 lab=VSS}
T {W/L 10/2: matched to MN1} 870 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 50 0 0 {name=MNTAIL W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 570 20 0 1 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 530 50 0 0 {name=l52 lab=BN}
C {devices/lab_pin.sym} 570 80 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 570 50 0 1 {name=l54 lab=VSS}
T {W/L 4/4: 5 uA tail, twice MNT} 620 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 300 0 0 {name=MP5 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l55 lab=FL}
C {devices/lab_pin.sym} 280 300 0 0 {name=l56 lab=CP}
C {devices/lab_pin.sym} 320 330 0 1 {name=l57 lab=ML}
C {devices/lab_pin.sym} 320 300 0 1 {name=l58 lab=VDD}
T {W/L 10/1: 2.5 uA cascode, low headroom} 370 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=MP6 W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l59 lab=FR}
C {devices/lab_pin.sym} 780 300 0 0 {name=l60 lab=CP}
C {devices/lab_pin.sym} 820 330 0 1 {name=l61 lab=OUT}
C {devices/lab_pin.sym} 820 300 0 1 {name=l62 lab=VDD}
T {W/L 10/1: matched to MP5} 870 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=MN7 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l63 lab=ML}
C {devices/lab_pin.sym} 280 600 0 0 {name=l64 lab=CN}
C {devices/lab_pin.sym} 320 630 0 1 {name=l65 lab=SL}
C {devices/lab_pin.sym} 320 600 0 1 {name=l66 lab=VSS}
T {W/L 4/1: mirror cascode} 370 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 600 0 0 {name=MN8 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l67 lab=OUT}
C {devices/lab_pin.sym} 780 600 0 0 {name=l68 lab=CN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l69 lab=SR}
C {devices/lab_pin.sym} 820 600 0 1 {name=l70 lab=VSS}
T {W/L 4/1: matched to MN7} 870 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 850 0 0 {name=MN9 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 820 0 1 {name=l71 lab=SL}
C {devices/lab_pin.sym} 280 850 0 0 {name=l72 lab=ML}
C {devices/lab_pin.sym} 320 880 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 320 850 0 1 {name=l74 lab=VSS}
T {W/L 4/4: long mirror for matching} 370 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 850 0 0 {name=MN10 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 820 0 1 {name=l75 lab=SR}
C {devices/lab_pin.sym} 780 850 0 0 {name=l76 lab=ML}
C {devices/lab_pin.sym} 820 880 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 820 850 0 1 {name=l78 lab=VSS}
T {W/L 4/4: matched to MN9} 870 830 0 0 0.2 0.2 {}
T {COMPENSATION} 1300 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -400 0 0 {name=CC model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l80 lab=VDD}
T {2 pF: dominant pole at OUT, tied to VDD so the cascode gate follows VDD} 1340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 -500 0 0 {name=MNB W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -980 -530 0 1 {name=l200 lab=IB}
C {devices/lab_pin.sym} -1020 -500 0 0 {name=l201 lab=VMIR}
C {devices/lab_pin.sym} -980 -470 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} -980 -500 0 1 {name=l203 lab=VSS}
T {W/L 2/4: 5 uA tail reference, mirrors the IREF diode} -930 -520 0 0 0.2 0.2 {}
