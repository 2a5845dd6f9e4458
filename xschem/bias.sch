v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {N MIRRORS FROM IREF} -700 -1500 0 0 0.3 0.3 {}
T {Every mirror and its reference branch are cascoded, so that no unit current follows VDD.} -700 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 -1400 0 0 {name=MNC0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -680 -1430 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -720 -1400 0 0 {name=l2 lab=VCN}
C {devices/lab_pin.sym} -680 -1370 0 1 {name=l3 lab=NX0}
C {devices/lab_pin.sym} -680 -1400 0 1 {name=l4 lab=VSS}
T {W/L 4/2: cascode, the same density in every n branch} -720 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -700 -1200 0 0 {name=MN0 W=7.6 L=16 nf=1 mult=1 ad=2.204 as=2.204 pd=15.78 ps=15.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -680 -1230 0 1 {name=l5 lab=NX0}
C {devices/lab_pin.sym} -720 -1200 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} -680 -1170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -680 -1200 0 1 {name=l8 lab=VSS}
T {W/L 7.6/16: IREF diode at the 2/4 tail mirrors' Vgs, large for matching} -720 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 -1400 0 0 {name=MNS W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -980 -1430 0 1 {name=l9 lab=IREF}
C {devices/lab_pin.sym} -1020 -1400 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} -980 -1370 0 1 {name=l11 lab=NX0}
C {devices/lab_pin.sym} -980 -1400 0 1 {name=l12 lab=VSS}
T {W/L 0.42/4: path for IREF while VCN is absent, off once VCN is up} -1020 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -1400 0 0 {name=MNC1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -1430 0 1 {name=l13 lab=VGP}
C {devices/lab_pin.sym} -420 -1400 0 0 {name=l14 lab=VCN}
C {devices/lab_pin.sym} -380 -1370 0 1 {name=l15 lab=NX1}
C {devices/lab_pin.sym} -380 -1400 0 1 {name=l16 lab=VSS}
T {cascode} -420 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -1200 0 0 {name=MN1 W=7.6 L=16 nf=1 mult=1 ad=2.204 as=2.204 pd=15.78 ps=15.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -1230 0 1 {name=l17 lab=NX1}
C {devices/lab_pin.sym} -420 -1200 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} -380 -1170 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -380 -1200 0 1 {name=l20 lab=VSS}
T {5 uA into the p shifter} -420 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 -1400 0 0 {name=MNC2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -80 -1430 0 1 {name=l21 lab=VBP}
C {devices/lab_pin.sym} -120 -1400 0 0 {name=l22 lab=VCN}
C {devices/lab_pin.sym} -80 -1370 0 1 {name=l23 lab=NX2}
C {devices/lab_pin.sym} -80 -1400 0 1 {name=l24 lab=VSS}
T {cascode} -120 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 -1200 0 0 {name=MN2 W=7.38 L=16 nf=1 mult=1 ad=2.1402 as=2.1402 pd=15.34 ps=15.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -80 -1230 0 1 {name=l25 lab=NX2}
C {devices/lab_pin.sym} -120 -1200 0 0 {name=l26 lab=IREF}
C {devices/lab_pin.sym} -80 -1170 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -80 -1200 0 1 {name=l28 lab=VSS}
T {W 7.38: 4.86 uA, which gives 5 uA units through the composite replica} -120 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -1400 0 0 {name=MNC6 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1430 0 1 {name=l29 lab=PREF}
C {devices/lab_pin.sym} 180 -1400 0 0 {name=l30 lab=VCN}
C {devices/lab_pin.sym} 220 -1370 0 1 {name=l31 lab=NX6}
C {devices/lab_pin.sym} 220 -1400 0 1 {name=l32 lab=VSS}
T {cascode} 180 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -1200 0 0 {name=MN6 W=7.6 L=16 nf=1 mult=1 ad=2.204 as=2.204 pd=15.78 ps=15.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1230 0 1 {name=l33 lab=NX6}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l34 lab=IREF}
C {devices/lab_pin.sym} 220 -1170 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 -1200 0 1 {name=l36 lab=VSS}
T {5 uA p mirror reference} 180 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -1200 0 0 {name=MN7 W=1 L=10 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1230 0 1 {name=l37 lab=VCP}
C {devices/lab_pin.sym} 480 -1200 0 0 {name=l38 lab=IREF}
C {devices/lab_pin.sym} 520 -1170 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 -1200 0 1 {name=l40 lab=VSS}
T {W/L 1/10: about 1 uA for the cascode bias} 480 -1260 0 0 0.2 0.2 {}
T {P MIRRORS FROM PREF} -700 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 -900 0 0 {name=MP0 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -680 -930 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -720 -900 0 0 {name=l42 lab=PREF}
C {devices/lab_pin.sym} -680 -870 0 1 {name=l43 lab=PY0}
C {devices/lab_pin.sym} -680 -900 0 1 {name=l44 lab=VDD}
T {W/L 8/8: 5 uA diode, large for matching and low noise} -720 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 -700 0 0 {name=MPC0 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -680 -730 0 1 {name=l45 lab=PY0}
C {devices/lab_pin.sym} -720 -700 0 0 {name=l46 lab=VCP}
C {devices/lab_pin.sym} -680 -670 0 1 {name=l47 lab=PREF}
C {devices/lab_pin.sym} -680 -700 0 1 {name=l48 lab=VDD}
T {W/L 16/4: cascode, long because at L 2 its hot-carrier current grows with VDD at ff_hot} -720 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -900 0 0 {name=MP1 W=8 L=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -930 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -420 -900 0 0 {name=l50 lab=PREF}
C {devices/lab_pin.sym} -380 -870 0 1 {name=l51 lab=PY1}
C {devices/lab_pin.sym} -380 -900 0 1 {name=l52 lab=VDD}
T {5 uA into the n shifter} -420 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -700 0 0 {name=MPC1 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l53 lab=PY1}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l54 lab=VCP}
C {devices/lab_pin.sym} -380 -670 0 1 {name=l55 lab=VGN}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l56 lab=VDD}
T {cascode} -420 -760 0 0 0.2 0.2 {}
T {CASCODE BIAS} -700 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -700 -400 0 0 {name=MPB0 W=0.5 L=12 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -680 -430 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -720 -400 0 0 {name=l66 lab=VCP}
C {devices/lab_pin.sym} -680 -370 0 1 {name=l67 lab=VCP}
C {devices/lab_pin.sym} -680 -400 0 1 {name=l68 lab=VDD}
T {W/L 0.5/12: VCP leaves the p mirrors 0.65 V of Vsd} -720 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -400 0 0 {name=MPB1 W=0.5 L=12 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l70 lab=VCP}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l71 lab=VCN}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l72 lab=VDD}
T {1 uA into the VCN diode} -420 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -200 0 0 {name=MNB W=0.42 L=18 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l73 lab=VCN}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l74 lab=VCN}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l76 lab=VSS}
T {W/L 0.42/18: VCN leaves the n mirrors 0.55 V of Vds} -420 -260 0 0 0.2 0.2 {}
T {P REPLICA} 400 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -900 0 0 {name=R1 L=49 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -930 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 400 -870 0 1 {name=l78 lab=VXP}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l79 lab=VDD}
T {50 kOhm: VXP = VDD - 0.25 V at 5 uA} 320 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -900 0 0 {name=M3 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -930 0 1 {name=l80 lab=VXP}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l81 lab=VGP}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l82 lab=VGP}
C {devices/lab_pin.sym} 720 -900 0 1 {name=l83 lab=VDD}
T {W/L 16/4: holds VXP one Vsg above VGP, large for matching} 680 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -900 0 0 {name=M2 W=16 L=4 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l84 lab=RP}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l85 lab=VGP}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l86 lab=VBP}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l87 lab=VDD}
T {matches M3: holds RP at VXP} 980 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -900 0 0 {name=MS W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l88 lab=RPS}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l90 lab=RP}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l91 lab=VDD}
T {pDAC unit switch copy, always on} 1280 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -700 0 0 {name=MU00 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l93 lab=VBP}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l94 lab=P0_1}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l95 lab=VDD}
T {pDAC units in two stacks of two: one unit's W/L over four units' area} 380 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -550 0 0 {name=MU01 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -580 0 1 {name=l96 lab=P0_1}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l97 lab=VBP}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l98 lab=RPS}
C {devices/lab_pin.sym} 420 -550 0 1 {name=l99 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -700 0 0 {name=MU10 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l101 lab=VBP}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l102 lab=P1_1}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -550 0 0 {name=MU11 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -580 0 1 {name=l104 lab=P1_1}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l105 lab=VBP}
C {devices/lab_pin.sym} 720 -520 0 1 {name=l106 lab=RPS}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l107 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -600 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l108 lab=VBP}
C {devices/lab_pin.sym} 1300 -570 0 1 {name=l109 lab=VDD}
T {2 pF: holds VBP against bit switching} 1280 -660 0 0 0.2 0.2 {}
T {N REPLICA} 400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -100 0 0 {name=R2 L=49 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l110 lab=VXN}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l112 lab=VSS}
T {50 kOhm: VXN = 0.25 V at 5 uA} 320 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -100 0 0 {name=M13 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l113 lab=VGN}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l114 lab=VGN}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l115 lab=VXN}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l116 lab=VSS}
T {W/L 4/2: 5 uA shifter} 680 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -100 0 0 {name=M12 W=4.8 L=2 nf=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l117 lab=VBN}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l118 lab=VGN}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l119 lab=RN}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l120 lab=VSS}
T {W 4.8: the replica's 5.43 uA near the shifter's density} 980 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -100 0 0 {name=MS1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l121 lab=RN}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l123 lab=RNS}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l124 lab=VSS}
T {nDAC unit switch copy, always on} 1280 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l141 lab=VBN}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l142 lab=VSS}
T {2 pF: holds VBN against bit switching} 1280 140 0 0 0.2 0.2 {}
T {nDAC units in four stacks of four: one unit's W/L over sixteen units' area, for the replica's flicker noise} 380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MV00 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l201 lab=RNS}
C {devices/lab_pin.sym} 380 100 0 0 {name=l202 lab=VBN}
C {devices/lab_pin.sym} 420 130 0 1 {name=l203 lab=N0_1}
C {devices/lab_pin.sym} 420 100 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 250 0 0 {name=MV01 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l205 lab=N0_1}
C {devices/lab_pin.sym} 380 250 0 0 {name=l206 lab=VBN}
C {devices/lab_pin.sym} 420 280 0 1 {name=l207 lab=N0_2}
C {devices/lab_pin.sym} 420 250 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MV02 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l209 lab=N0_2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l210 lab=VBN}
C {devices/lab_pin.sym} 420 430 0 1 {name=l211 lab=N0_3}
C {devices/lab_pin.sym} 420 400 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 550 0 0 {name=MV03 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 520 0 1 {name=l213 lab=N0_3}
C {devices/lab_pin.sym} 380 550 0 0 {name=l214 lab=VBN}
C {devices/lab_pin.sym} 420 580 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 420 550 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MV10 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l217 lab=RNS}
C {devices/lab_pin.sym} 580 100 0 0 {name=l218 lab=VBN}
C {devices/lab_pin.sym} 620 130 0 1 {name=l219 lab=N1_1}
C {devices/lab_pin.sym} 620 100 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 250 0 0 {name=MV11 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l221 lab=N1_1}
C {devices/lab_pin.sym} 580 250 0 0 {name=l222 lab=VBN}
C {devices/lab_pin.sym} 620 280 0 1 {name=l223 lab=N1_2}
C {devices/lab_pin.sym} 620 250 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MV12 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l225 lab=N1_2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l226 lab=VBN}
C {devices/lab_pin.sym} 620 430 0 1 {name=l227 lab=N1_3}
C {devices/lab_pin.sym} 620 400 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 550 0 0 {name=MV13 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 1 {name=l229 lab=N1_3}
C {devices/lab_pin.sym} 580 550 0 0 {name=l230 lab=VBN}
C {devices/lab_pin.sym} 620 580 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 620 550 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MV20 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l233 lab=RNS}
C {devices/lab_pin.sym} 780 100 0 0 {name=l234 lab=VBN}
C {devices/lab_pin.sym} 820 130 0 1 {name=l235 lab=N2_1}
C {devices/lab_pin.sym} 820 100 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 250 0 0 {name=MV21 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l237 lab=N2_1}
C {devices/lab_pin.sym} 780 250 0 0 {name=l238 lab=VBN}
C {devices/lab_pin.sym} 820 280 0 1 {name=l239 lab=N2_2}
C {devices/lab_pin.sym} 820 250 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MV22 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l241 lab=N2_2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l242 lab=VBN}
C {devices/lab_pin.sym} 820 430 0 1 {name=l243 lab=N2_3}
C {devices/lab_pin.sym} 820 400 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 550 0 0 {name=MV23 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 520 0 1 {name=l245 lab=N2_3}
C {devices/lab_pin.sym} 780 550 0 0 {name=l246 lab=VBN}
C {devices/lab_pin.sym} 820 580 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 820 550 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MV30 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l249 lab=RNS}
C {devices/lab_pin.sym} 980 100 0 0 {name=l250 lab=VBN}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l251 lab=N3_1}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 250 0 0 {name=MV31 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l253 lab=N3_1}
C {devices/lab_pin.sym} 980 250 0 0 {name=l254 lab=VBN}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l255 lab=N3_2}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=MV32 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l257 lab=N3_2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l258 lab=VBN}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l259 lab=N3_3}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 550 0 0 {name=MV33 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l261 lab=N3_3}
C {devices/lab_pin.sym} 980 550 0 0 {name=l262 lab=VBN}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l264 lab=VSS}
T {N REPLICA FEED} 1600 -1000 0 0 0.3 0.3 {}
T {The n replica's current is a copy of the p replica's on VBP, so the noise of IREF's mirror and the p replica moves both DACs alike and cancels on CAL.} 1600 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -700 0 0 {name=MW00 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l401 lab=VDD}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l402 lab=VBP}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l403 lab=W0_1}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l404 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -550 0 0 {name=MW01 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -580 0 1 {name=l405 lab=W0_1}
C {devices/lab_pin.sym} 1580 -550 0 0 {name=l406 lab=VBP}
C {devices/lab_pin.sym} 1620 -520 0 1 {name=l407 lab=W0_2}
C {devices/lab_pin.sym} 1620 -550 0 1 {name=l408 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -400 0 0 {name=MW02 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l409 lab=W0_2}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l410 lab=VBP}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l411 lab=W0_3}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l412 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -250 0 0 {name=MW03 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l413 lab=W0_3}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l414 lab=VBP}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l415 lab=WS}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l416 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -700 0 0 {name=MW10 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l417 lab=VDD}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l418 lab=VBP}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l419 lab=W1_1}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l420 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -550 0 0 {name=MW11 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -580 0 1 {name=l421 lab=W1_1}
C {devices/lab_pin.sym} 1780 -550 0 0 {name=l422 lab=VBP}
C {devices/lab_pin.sym} 1820 -520 0 1 {name=l423 lab=W1_2}
C {devices/lab_pin.sym} 1820 -550 0 1 {name=l424 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -400 0 0 {name=MW12 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l425 lab=W1_2}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l426 lab=VBP}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l427 lab=W1_3}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l428 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -250 0 0 {name=MW13 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l429 lab=W1_3}
C {devices/lab_pin.sym} 1780 -250 0 0 {name=l430 lab=VBP}
C {devices/lab_pin.sym} 1820 -220 0 1 {name=l431 lab=WS}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l432 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -700 0 0 {name=MW20 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l433 lab=VDD}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l434 lab=VBP}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l435 lab=W2_1}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l436 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -550 0 0 {name=MW21 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -580 0 1 {name=l437 lab=W2_1}
C {devices/lab_pin.sym} 1980 -550 0 0 {name=l438 lab=VBP}
C {devices/lab_pin.sym} 2020 -520 0 1 {name=l439 lab=W2_2}
C {devices/lab_pin.sym} 2020 -550 0 1 {name=l440 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -400 0 0 {name=MW22 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l441 lab=W2_2}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l442 lab=VBP}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l443 lab=W2_3}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l444 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -250 0 0 {name=MW23 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l445 lab=W2_3}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l446 lab=VBP}
C {devices/lab_pin.sym} 2020 -220 0 1 {name=l447 lab=WS}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l448 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -700 0 0 {name=MW30 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l449 lab=VDD}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l450 lab=VBP}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l451 lab=W3_1}
C {devices/lab_pin.sym} 2220 -700 0 1 {name=l452 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -550 0 0 {name=MW31 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -580 0 1 {name=l453 lab=W3_1}
C {devices/lab_pin.sym} 2180 -550 0 0 {name=l454 lab=VBP}
C {devices/lab_pin.sym} 2220 -520 0 1 {name=l455 lab=W3_2}
C {devices/lab_pin.sym} 2220 -550 0 1 {name=l456 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -400 0 0 {name=MW32 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l457 lab=W3_2}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l458 lab=VBP}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l459 lab=W3_3}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l460 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -250 0 0 {name=MW33 W=4.67 L=2 nf=1 mult=1 ad=1.3543 as=1.3543 pd=9.92 ps=9.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l461 lab=W3_3}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l462 lab=VBP}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l463 lab=WS}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l464 lab=VDD}
T {W/L 4.67/2 in four stacks of four: the p replica's copy on VBP at 5.43 uA, which keeps the nDAC's full scale near 186 uA} 1580 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -900 0 0 {name=MSW W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -930 0 1 {name=l281 lab=WS}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 2220 -870 0 1 {name=l283 lab=WP}
C {devices/lab_pin.sym} 2220 -900 0 1 {name=l284 lab=VDD}
T {pDAC unit switch copy, always on} 2180 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -900 0 0 {name=M4 W=17.4 L=4 nf=1 mult=1 ad=5.046 as=5.046 pd=35.38 ps=35.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -930 0 1 {name=l285 lab=WP}
C {devices/lab_pin.sym} 2480 -900 0 0 {name=l286 lab=VGP}
C {devices/lab_pin.sym} 2520 -870 0 1 {name=l287 lab=WC}
C {devices/lab_pin.sym} 2520 -900 0 1 {name=l288 lab=VDD}
T {W 17.4: M3's density at 5.43 uA, holds WP at VXP} 2480 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -900 0 0 {name=M5 W=17.4 L=4 nf=1 mult=1 ad=5.046 as=5.046 pd=35.38 ps=35.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -930 0 1 {name=l300 lab=WC}
C {devices/lab_pin.sym} 2780 -900 0 0 {name=l301 lab=VCP}
C {devices/lab_pin.sym} 2820 -870 0 1 {name=l302 lab=VBN}
C {devices/lab_pin.sym} 2820 -900 0 1 {name=l303 lab=VDD}
T {W/L 17.4/4: second cascode, keeps M4's drain a fixed drop below VDD so that WP does not move with VDD} 2780 -960 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1300 -1500 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -1300 -1470 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -1300 -1440 0 0 {name=p3 lab=VSS}
C {devices/opin.sym} -1300 -1410 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -1300 -1380 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -1300 -1350 0 0 {name=p6 lab=VXP}
C {devices/opin.sym} -1300 -1320 0 0 {name=p7 lab=VXN}
