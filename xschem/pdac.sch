v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -540 -400 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -480 -400 0 0 {name=p3 lab=VBP}
C {devices/iopin.sym} -420 -400 0 0 {name=p4 lab=XP}
C {devices/ipin.sym} -360 -400 0 0 {name=p5 lab=GA}
C {devices/iopin.sym} -300 -400 0 0 {name=p6 lab=ELEC}
C {devices/iopin.sym} -240 -400 0 0 {name=p7 lab=CAL}
C {devices/ipin.sym} -180 -400 0 0 {name=p8 lab=P0}
C {devices/ipin.sym} -120 -400 0 0 {name=p9 lab=P1}
C {devices/ipin.sym} -60 -400 0 0 {name=p10 lab=P2}
C {devices/ipin.sym} 0 -400 0 0 {name=p11 lab=P3}
C {devices/ipin.sym} 60 -400 0 0 {name=p12 lab=P4}
C {devices/ipin.sym} 120 -400 0 0 {name=p13 lab=P0B}
C {devices/ipin.sym} 180 -400 0 0 {name=p14 lab=P1B}
C {devices/ipin.sym} 240 -400 0 0 {name=p15 lab=P2B}
C {devices/ipin.sym} 300 -400 0 0 {name=p16 lab=P3B}
C {devices/ipin.sym} 360 -400 0 0 {name=p17 lab=P4B}
C {devices/ipin.sym} 420 -400 0 0 {name=p18 lab=PE}
C {devices/ipin.sym} 480 -400 0 0 {name=p19 lab=PEB}
C {devices/ipin.sym} 540 -400 0 0 {name=p20 lab=PC}
C {devices/ipin.sym} 600 -400 0 0 {name=p21 lab=PCB}
T {UNIT ARRAY AND BIT SWITCHES} -600 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -150 0 0 {name=MS0 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 -180 0 1 {name=l1 lab=D0}
C {devices/lab_pin.sym} -520 -150 0 0 {name=l2 lab=P0B}
C {devices/lab_pin.sym} -480 -120 0 1 {name=l3 lab=XP}
C {devices/lab_pin.sym} -480 -150 0 1 {name=l4 lab=VDD}
T {W/L 4/0.5: 4/0.5 per unit, same drop as the replica switch} -430 -170 0 0 0.2 0.2 {}
T {1 unit W/L 4/2: 5 uA each at XP = VDD - 0.25 V, matched to bias replica} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -150 0 0 {name=MU0_0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l7 lab=D0}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 100 0 0 {name=MS1 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 70 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} -520 100 0 0 {name=l10 lab=P1B}
C {devices/lab_pin.sym} -480 130 0 1 {name=l11 lab=XP}
C {devices/lab_pin.sym} -480 100 0 1 {name=l12 lab=VDD}
T {W/L 8/0.5: 4/0.5 per unit, same drop as the replica switch} -430 80 0 0 0.2 0.2 {}
T {2 units W/L 4/2: 5 uA each at XP = VDD - 0.25 V, matched to bias replica} 0 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 100 0 0 {name=MU1_0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 80 100 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 120 130 0 1 {name=l15 lab=D1}
C {devices/lab_pin.sym} 120 100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=MU1_1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 320 130 0 1 {name=l19 lab=D1}
C {devices/lab_pin.sym} 320 100 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 350 0 0 {name=MS2 W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 320 0 1 {name=l21 lab=D2}
C {devices/lab_pin.sym} -520 350 0 0 {name=l22 lab=P2B}
C {devices/lab_pin.sym} -480 380 0 1 {name=l23 lab=XP}
C {devices/lab_pin.sym} -480 350 0 1 {name=l24 lab=VDD}
T {W/L 16/0.5: 4/0.5 per unit, same drop as the replica switch} -430 330 0 0 0.2 0.2 {}
T {4 units W/L 4/2: 5 uA each at XP = VDD - 0.25 V, matched to bias replica} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 350 0 0 {name=MU2_0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 320 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 80 350 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 120 380 0 1 {name=l27 lab=D2}
C {devices/lab_pin.sym} 120 350 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 350 0 0 {name=MU2_1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 280 350 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 320 380 0 1 {name=l31 lab=D2}
C {devices/lab_pin.sym} 320 350 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 350 0 0 {name=MU2_2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 320 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 480 350 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 520 380 0 1 {name=l35 lab=D2}
C {devices/lab_pin.sym} 520 350 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 350 0 0 {name=MU2_3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 320 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 680 350 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 720 380 0 1 {name=l39 lab=D2}
C {devices/lab_pin.sym} 720 350 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 600 0 0 {name=MS3 W=32 L=0.5 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 570 0 1 {name=l41 lab=D3}
C {devices/lab_pin.sym} -520 600 0 0 {name=l42 lab=P3B}
C {devices/lab_pin.sym} -480 630 0 1 {name=l43 lab=XP}
C {devices/lab_pin.sym} -480 600 0 1 {name=l44 lab=VDD}
T {W/L 32/0.5: 4/0.5 per unit, same drop as the replica switch} -430 580 0 0 0.2 0.2 {}
T {8 units W/L 4/2: 5 uA each at XP = VDD - 0.25 V, matched to bias replica} 0 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 600 0 0 {name=MU3_0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 80 600 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 120 630 0 1 {name=l47 lab=D3}
C {devices/lab_pin.sym} 120 600 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=MU3_1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l50 lab=VBP}
C {devices/lab_pin.sym} 320 630 0 1 {name=l51 lab=D3}
C {devices/lab_pin.sym} 320 600 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 600 0 0 {name=MU3_2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 lab=VBP}
C {devices/lab_pin.sym} 520 630 0 1 {name=l55 lab=D3}
C {devices/lab_pin.sym} 520 600 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 600 0 0 {name=MU3_3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 680 600 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 720 630 0 1 {name=l59 lab=D3}
C {devices/lab_pin.sym} 720 600 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 600 0 0 {name=MU3_4 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 lab=VBP}
C {devices/lab_pin.sym} 920 630 0 1 {name=l63 lab=D3}
C {devices/lab_pin.sym} 920 600 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 600 0 0 {name=MU3_5 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l66 lab=VBP}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l67 lab=D3}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 600 0 0 {name=MU3_6 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l70 lab=VBP}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l71 lab=D3}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 600 0 0 {name=MU3_7 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l74 lab=VBP}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l75 lab=D3}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 850 0 0 {name=MS4 W=64 L=0.5 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 820 0 1 {name=l77 lab=D4}
C {devices/lab_pin.sym} -520 850 0 0 {name=l78 lab=P4B}
C {devices/lab_pin.sym} -480 880 0 1 {name=l79 lab=XP}
C {devices/lab_pin.sym} -480 850 0 1 {name=l80 lab=VDD}
T {W/L 64/0.5: 4/0.5 per unit, same drop as the replica switch} -430 830 0 0 0.2 0.2 {}
T {16 units W/L 4/2: 5 uA each at XP = VDD - 0.25 V, matched to bias replica} 0 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 850 0 0 {name=MU4_0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 820 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 80 850 0 0 {name=l82 lab=VBP}
C {devices/lab_pin.sym} 120 880 0 1 {name=l83 lab=D4}
C {devices/lab_pin.sym} 120 850 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 850 0 0 {name=MU4_1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 820 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 280 850 0 0 {name=l86 lab=VBP}
C {devices/lab_pin.sym} 320 880 0 1 {name=l87 lab=D4}
C {devices/lab_pin.sym} 320 850 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 850 0 0 {name=MU4_2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 820 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 480 850 0 0 {name=l90 lab=VBP}
C {devices/lab_pin.sym} 520 880 0 1 {name=l91 lab=D4}
C {devices/lab_pin.sym} 520 850 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 850 0 0 {name=MU4_3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 820 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 680 850 0 0 {name=l94 lab=VBP}
C {devices/lab_pin.sym} 720 880 0 1 {name=l95 lab=D4}
C {devices/lab_pin.sym} 720 850 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 850 0 0 {name=MU4_4 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 880 850 0 0 {name=l98 lab=VBP}
C {devices/lab_pin.sym} 920 880 0 1 {name=l99 lab=D4}
C {devices/lab_pin.sym} 920 850 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 850 0 0 {name=MU4_5 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 820 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1080 850 0 0 {name=l102 lab=VBP}
C {devices/lab_pin.sym} 1120 880 0 1 {name=l103 lab=D4}
C {devices/lab_pin.sym} 1120 850 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 850 0 0 {name=MU4_6 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 820 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l106 lab=VBP}
C {devices/lab_pin.sym} 1320 880 0 1 {name=l107 lab=D4}
C {devices/lab_pin.sym} 1320 850 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 850 0 0 {name=MU4_7 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 820 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1480 850 0 0 {name=l110 lab=VBP}
C {devices/lab_pin.sym} 1520 880 0 1 {name=l111 lab=D4}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 850 0 0 {name=MU4_8 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 820 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l114 lab=VBP}
C {devices/lab_pin.sym} 1720 880 0 1 {name=l115 lab=D4}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 850 0 0 {name=MU4_9 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 820 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1880 850 0 0 {name=l118 lab=VBP}
C {devices/lab_pin.sym} 1920 880 0 1 {name=l119 lab=D4}
C {devices/lab_pin.sym} 1920 850 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 850 0 0 {name=MU4_10 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 820 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 2080 850 0 0 {name=l122 lab=VBP}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l123 lab=D4}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 850 0 0 {name=MU4_11 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 820 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2280 850 0 0 {name=l126 lab=VBP}
C {devices/lab_pin.sym} 2320 880 0 1 {name=l127 lab=D4}
C {devices/lab_pin.sym} 2320 850 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 850 0 0 {name=MU4_12 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2520 820 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 2480 850 0 0 {name=l130 lab=VBP}
C {devices/lab_pin.sym} 2520 880 0 1 {name=l131 lab=D4}
C {devices/lab_pin.sym} 2520 850 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 850 0 0 {name=MU4_13 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 820 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 2680 850 0 0 {name=l134 lab=VBP}
C {devices/lab_pin.sym} 2720 880 0 1 {name=l135 lab=D4}
C {devices/lab_pin.sym} 2720 850 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 850 0 0 {name=MU4_14 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2920 820 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 2880 850 0 0 {name=l138 lab=VBP}
C {devices/lab_pin.sym} 2920 880 0 1 {name=l139 lab=D4}
C {devices/lab_pin.sym} 2920 850 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 850 0 0 {name=MU4_15 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3120 820 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 3080 850 0 0 {name=l142 lab=VBP}
C {devices/lab_pin.sym} 3120 880 0 1 {name=l143 lab=D4}
C {devices/lab_pin.sym} 3120 850 0 1 {name=l144 lab=VDD}
T {STEERING CASCODES} -600 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 1250 0 0 {name=MCE W=200 L=0.5 nf=1 mult=1 ad=58.0 as=58.0 pd=400.58 ps=400.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 1220 0 1 {name=l145 lab=XP}
C {devices/lab_pin.sym} -520 1250 0 0 {name=l146 lab=GE}
C {devices/lab_pin.sym} -480 1280 0 1 {name=l147 lab=ELEC}
C {devices/lab_pin.sym} -480 1250 0 1 {name=l148 lab=VDD}
T {W/L 200/0.5: 155 uA with 0.25 V across at ss_cold} -430 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1250 0 0 {name=MCC W=200 L=0.5 nf=1 mult=1 ad=58.0 as=58.0 pd=400.58 ps=400.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l149 lab=XP}
C {devices/lab_pin.sym} 280 1250 0 0 {name=l150 lab=GC}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l151 lab=CAL}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l152 lab=VDD}
T {W/L 200/0.5: copy of MCE so CAL sees the ELEC current} 370 1230 0 0 0.2 0.2 {}
T {GATE ROUTING} -600 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 1600 0 0 {name=MTNE W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 1570 0 1 {name=l153 lab=GA}
C {devices/lab_pin.sym} -520 1600 0 0 {name=l154 lab=PE}
C {devices/lab_pin.sym} -480 1630 0 1 {name=l155 lab=GE}
C {devices/lab_pin.sym} -480 1600 0 1 {name=l156 lab=VSS}
T {W/L 4/0.5: pole far above loop crossover} -430 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 1850 0 0 {name=MTPE W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 1820 0 1 {name=l157 lab=GE}
C {devices/lab_pin.sym} -520 1850 0 0 {name=l158 lab=PEB}
C {devices/lab_pin.sym} -480 1880 0 1 {name=l159 lab=GA}
C {devices/lab_pin.sym} -480 1850 0 1 {name=l160 lab=VDD}
T {W/L 4/0.5: passes GE near VDD} -430 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 2100 0 0 {name=MKE W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 2070 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} -520 2100 0 0 {name=l162 lab=PE}
C {devices/lab_pin.sym} -480 2130 0 1 {name=l163 lab=GE}
C {devices/lab_pin.sym} -480 2100 0 1 {name=l164 lab=VDD}
T {W/L 2/0.5: holds MCE off} -430 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1600 0 0 {name=MTNC W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l165 lab=GA}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l166 lab=PC}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l167 lab=GC}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l168 lab=VSS}
T {W/L 4/0.5: as MTNE} 370 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1850 0 0 {name=MTPC W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1820 0 1 {name=l169 lab=GC}
C {devices/lab_pin.sym} 280 1850 0 0 {name=l170 lab=PCB}
C {devices/lab_pin.sym} 320 1880 0 1 {name=l171 lab=GA}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l172 lab=VDD}
T {W/L 4/0.5: as MTPE} 370 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2100 0 0 {name=MKC W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l174 lab=PC}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l175 lab=GC}
C {devices/lab_pin.sym} 320 2100 0 1 {name=l176 lab=VDD}
T {W/L 2/0.5: holds MCC off} 370 2080 0 0 0.2 0.2 {}
T {IDLE PULL-DOWN OF XP} -600 2250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 2400 0 0 {name=MXE W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 2370 0 1 {name=l177 lab=XP}
C {devices/lab_pin.sym} -520 2400 0 0 {name=l178 lab=PEB}
C {devices/lab_pin.sym} -480 2430 0 1 {name=l179 lab=XQ}
C {devices/lab_pin.sym} -480 2400 0 1 {name=l180 lab=VSS}
T {W/L 1/0.5: with MXC, pulls XP low while both paths are off} -430 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 2650 0 0 {name=MXC W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 2620 0 1 {name=l181 lab=XQ}
C {devices/lab_pin.sym} -520 2650 0 0 {name=l182 lab=PCB}
C {devices/lab_pin.sym} -480 2680 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} -480 2650 0 1 {name=l184 lab=VSS}
T {W/L 1/0.5: in series with MXE} -430 2630 0 0 0.2 0.2 {}
T {XP starts each phase low, so ota_p starts with GA high and the cascode off.} -600 2800 0 0 0.2 0.2 {}
T {A phase then ramps up from zero instead of dumping the charge of XP into ELEC.} -600 2830 0 0 0.2 0.2 {}
