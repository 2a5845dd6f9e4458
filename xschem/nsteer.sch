v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=XN}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=GA}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=ELEC}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=CAL}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=NE}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=NEB}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=NC}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=NCB}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=VMID}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=CMPIN}
C {devices/ipin.sym} -400 -120 0 0 {name=p13 lab=EQ}
C {devices/ipin.sym} -400 -80 0 0 {name=p14 lab=EQB}
C {devices/ipin.sym} -400 -40 0 0 {name=p15 lab=MUX}
C {devices/ipin.sym} -400 0 0 0 {name=p16 lab=MUXB}
T {STEERING CASCODES} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MCE W=10 L=0.5 nf=1 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l153 lab=ELEC}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l154 lab=GNE}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l155 lab=XN}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l156 lab=VSS}
T {8 x 10/0.5: 195 uA with 0.25 V across at ss_cold} 70 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=MCC W=10 L=0.5 nf=1 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l157 lab=CAL}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l158 lab=GNC}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l159 lab=XN}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l160 lab=VSS}
T {same as MCE, so XN sees one load} 870 1150 0 0 0.2 0.2 {}
T {GATE ROUTING} 0 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=MGEN W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l161 lab=GA}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l162 lab=NE}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l163 lab=GNE}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l164 lab=VSS}
T {W/L 2/0.5: few kOhm into gate} 70 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1850 0 0 {name=MGEP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l165 lab=GNE}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l166 lab=NEB}
C {devices/lab_pin.sym} 20 1880 0 1 {name=l167 lab=GA}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l168 lab=VDD}
T {W/L 2/0.5: completes the gate} 70 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2100 0 0 {name=MKE W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l169 lab=GNE}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l170 lab=NEB}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l172 lab=VSS}
T {W/L 1/0.5: clamp, off in safe state} 70 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1600 0 0 {name=MGCN W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l173 lab=GA}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l174 lab=NC}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l175 lab=GNC}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l176 lab=VSS}
T {W/L 2/0.5: as MGEN} 870 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1850 0 0 {name=MGCP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1820 0 1 {name=l177 lab=GNC}
C {devices/lab_pin.sym} 780 1850 0 0 {name=l178 lab=NCB}
C {devices/lab_pin.sym} 820 1880 0 1 {name=l179 lab=GA}
C {devices/lab_pin.sym} 820 1850 0 1 {name=l180 lab=VDD}
T {W/L 2/0.5: as MGEP} 870 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2100 0 0 {name=MKC W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l181 lab=GNC}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l182 lab=NCB}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l184 lab=VSS}
T {W/L 1/0.5: as MKE} 870 2050 0 0 0.2 0.2 {}
T {Both cascodes off: GA is parked on XN, so the booster follows VXN instead of railing and a phase starts without a kick.} 0 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2500 0 0 {name=MPARKE W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l185 lab=GA}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l186 lab=NEB}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l187 lab=GP}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l188 lab=VSS}
T {W/L 1/0.5: park, only a few uA} 70 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2500 0 0 {name=MPARKC W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 2470 0 1 {name=l189 lab=GP}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l190 lab=NCB}
C {devices/lab_pin.sym} 820 2530 0 1 {name=l191 lab=XN}
C {devices/lab_pin.sym} 820 2500 0 1 {name=l192 lab=VSS}
T {W/L 1/0.5: park, in series with MPARKE} 870 2450 0 0 0.2 0.2 {}
T {CAL NODE} 3400 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 1300 0 0 {name=CCAL model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 1270 0 1 {name=l231 lab=CAL}
C {devices/lab_pin.sym} 3400 1330 0 1 {name=l232 lab=VSS}
T {4 pF: sets ACAL loop bandwidth} 3440 1250 0 0 0.2 0.2 {}
T {EQ AND MUX SWITCHES} 3400 1600 0 0 0.2 0.2 {}
T {Transmission gates beside CCAL. Both are open through ACAL and the hold, and neither switches on S5's edge, so their off-state leakage is all they add to CAL's ACAL point: about 0.15 pA each with 0.5 V across, at ff and 85 C (hand op).} 3400 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 1800 0 0 {name=MEQN W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1770 0 1 {name=l233 lab=CAL}
C {devices/lab_pin.sym} 3380 1800 0 0 {name=l234 lab=EQ}
C {devices/lab_pin.sym} 3420 1830 0 1 {name=l235 lab=VMID}
C {devices/lab_pin.sym} 3420 1800 0 1 {name=l236 lab=VSS}
T {W/L 1/2: eq, about 20 kOhm with MEQP at VDD/2; long so that an uncharged CAL does not pull VMID at power-up, and its injection on opening in the SAR is below 1 fC on 4 pF} 3460 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 2050 0 0 {name=MEQP W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3420 2020 0 1 {name=l237 lab=VMID}
C {devices/lab_pin.sym} 3380 2050 0 0 {name=l238 lab=EQB}
C {devices/lab_pin.sym} 3420 2080 0 1 {name=l239 lab=CAL}
C {devices/lab_pin.sym} 3420 2050 0 1 {name=l240 lab=VDD}
T {W/L 2/2: eq, twice MEQN's width so that its channel charge roughly cancels MEQN's} 3460 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 1800 0 0 {name=MMXN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 1770 0 1 {name=l241 lab=CAL}
C {devices/lab_pin.sym} 4180 1800 0 0 {name=l242 lab=MUX}
C {devices/lab_pin.sym} 4220 1830 0 1 {name=l243 lab=CMPIN}
C {devices/lab_pin.sym} 4220 1800 0 1 {name=l244 lab=VSS}
T {W/L 1/0.5: mux, a few kOhm into the comparator's gate and about 100 fF of input node, so it settles in ns; short, so that it adds little to CAL. Closed only in this channel's SAR, where it moves with CAL and carries no DC} 4260 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 2050 0 0 {name=MMXP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4220 2020 0 1 {name=l245 lab=CMPIN}
C {devices/lab_pin.sym} 4180 2050 0 0 {name=l246 lab=MUXB}
C {devices/lab_pin.sym} 4220 2080 0 1 {name=l247 lab=CAL}
C {devices/lab_pin.sym} 4220 2050 0 1 {name=l248 lab=VDD}
T {W/L 2/0.5: mux, as MEQP to MEQN} 4260 2000 0 0 0.2 0.2 {}
