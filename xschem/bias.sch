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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 -1200 0 0 {name=MN2 W=7.6 L=16 nf=1 mult=1 ad=2.204 as=2.204 pd=15.78 ps=15.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -80 -1230 0 1 {name=l25 lab=NX2}
C {devices/lab_pin.sym} -120 -1200 0 0 {name=l26 lab=IREF}
C {devices/lab_pin.sym} -80 -1170 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -80 -1200 0 1 {name=l28 lab=VSS}
T {W 7.6: MN0 copied, one p unit's 5 uA} -120 -1260 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -900 0 0 {name=MP2 W=9.6 L=8 nf=1 mult=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -80 -930 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -120 -900 0 0 {name=l58 lab=PREF}
C {devices/lab_pin.sym} -80 -870 0 1 {name=l59 lab=PY2}
C {devices/lab_pin.sym} -80 -900 0 1 {name=l60 lab=VDD}
T {W 9.6: six fifths of MP0, one n unit's 6 uA} -120 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -700 0 0 {name=MPC2 W=19.2 L=4 nf=1 mult=1 ad=5.568 as=5.568 pd=38.98 ps=38.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -80 -730 0 1 {name=l61 lab=PY2}
C {devices/lab_pin.sym} -120 -700 0 0 {name=l62 lab=VCP}
C {devices/lab_pin.sym} -80 -670 0 1 {name=l63 lab=VBN}
C {devices/lab_pin.sym} -80 -700 0 1 {name=l64 lab=VDD}
T {cascode at the same density} -120 -760 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 420 -670 0 1 {name=l94 lab=RPS}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l95 lab=VDD}
T {One pDAC unit at one unit's 5 uA. A composite of stacked units tracks the DAC's own units only at one temperature.} 380 -760 0 0 0.2 0.2 {}
T {No capacitor on VBP, only the units' gates: 2 pF here stretched a neighbour's phase-edge kick into a victim's ACAL (array crosstalk at ff_hot 196 nA with it, 82 nA without)} 1280 -660 0 0 0.2 0.2 {}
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
T {W 4.8: the replica's 6 uA at the shifter's density} 980 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -100 0 0 {name=MS1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l121 lab=RN}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l123 lab=RNS}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l124 lab=VSS}
T {nDAC unit switch copy, always on} 1280 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MV00 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l125 lab=RNS}
C {devices/lab_pin.sym} 380 100 0 0 {name=l126 lab=VBN}
C {devices/lab_pin.sym} 420 130 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l128 lab=VSS}
T {One nDAC unit at one unit's 6 uA, for the same reason} 380 40 0 0 0.2 0.2 {}
T {No capacitor on VBN, for the same reason} 1280 140 0 0 0.2 0.2 {}
T {WINDOW REFERENCE} 1600 -1000 0 0 0.3 0.3 {}
T {Each edge sits one resistor drop from VMID, so only the p and n mismatch flows in VMID.} 1600 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -900 0 0 {name=MP8 W=4 L=8 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -930 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l144 lab=PREF}
C {devices/lab_pin.sym} 1620 -870 0 1 {name=l145 lab=PY8}
C {devices/lab_pin.sym} 1620 -900 0 1 {name=l146 lab=VDD}
T {W/L 4/8: half of MP0, 2.5 uA into VWH} 1580 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -700 0 0 {name=MPC8 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l147 lab=PY8}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l148 lab=VCP}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l149 lab=VWH}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l150 lab=VDD}
T {cascode at MPC0's density} 1580 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -700 0 0 {name=R3 L=14.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -730 0 1 {name=l151 lab=VWH}
C {devices/lab_pin.sym} 1900 -670 0 1 {name=l152 lab=VMID}
C {devices/lab_pin.sym} 1880 -700 0 0 {name=l153 lab=VSS}
T {about 15.5 kOhm: VW near 38 mV at 2.5 uA} 1820 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -500 0 0 {name=R4 L=14.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -530 0 1 {name=l154 lab=VMID}
C {devices/lab_pin.sym} 1900 -470 0 1 {name=l155 lab=VWL}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l156 lab=VSS}
T {matches R3} 1820 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -700 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -730 0 1 {name=l157 lab=VWH}
C {devices/lab_pin.sym} 2200 -670 0 1 {name=l158 lab=VMID}
T {8 pF: takes the kickback of four monitors strobed together} 2180 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -500 0 0 {name=C4 model=cap_mim_m3_1 W=32 L=32 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -530 0 1 {name=l159 lab=VWL}
C {devices/lab_pin.sym} 2200 -470 0 1 {name=l160 lab=VMID}
T {8 pF: takes the kickback of four monitors strobed together} 2180 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -400 0 0 {name=MNC8 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l161 lab=VWL}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l162 lab=VCN}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l163 lab=NX8}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l164 lab=VSS}
T {cascode at MNC0's density} 1580 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -200 0 0 {name=MN8 W=3.8 L=16 nf=1 mult=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l165 lab=NX8}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l166 lab=IREF}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l168 lab=VSS}
T {W/L 3.8/16: half of MN0, 2.5 uA out of VWL} 1580 -260 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1300 -1500 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -1300 -1470 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -1300 -1440 0 0 {name=p3 lab=VSS}
C {devices/opin.sym} -1300 -1410 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -1300 -1380 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -1300 -1350 0 0 {name=p6 lab=VXP}
C {devices/opin.sym} -1300 -1320 0 0 {name=p7 lab=VXN}
C {devices/iopin.sym} -1300 -1290 0 0 {name=p8 lab=VMID}
C {devices/opin.sym} -1300 -1260 0 0 {name=p9 lab=VWH}
C {devices/opin.sym} -1300 -1230 0 0 {name=p10 lab=VWL}
