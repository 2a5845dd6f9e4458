* ONE STIMULATOR CHANNEL
* Drivers, steering, the calibration core and the level shifters of one
* channel. Bias voltages, VMID, the comparator's input node CMPIN and SAFE
* come from outside, so that several channels can share them. L* pins are the
* level shifters' VDDL inputs. Each booster's sense input (XPS, XNS) and Mf's
* gate (MFG) is a port of its own, tied to XP, XN and CAL one level up, so that
* a loop bench can break each loop at a gate.
.subckt channel VDD VSS VDDL IREF VBP VBN VXP VXN VMID CMPIN SAFE ELEC MCS XP XPS XN XNS CAL MFG
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX

* ANODIC DRIVER
xpdac VDD VSS VBP XP GAP ELEC CAL P0 P1 P2 P3 P4 P0B P1B P2B P3B P4B PE PEB PC PCB pdac
xotap VXP XPS GAP IREF VDD VSS ota_p

* CATHODIC CORE AND STEERING
* Mc's source leaves as MCS, which the chip ties to VSS. CAL's eq switch to
* VMID and its mux switch to CMPIN sit in nsteer beside CAL's capacitor.
xncore VDD VSS VBN XN MCS MFG N0 N1 N2 N3 N4 OF S5 S5B MCRB MFE ncore
xnsteer VDD VSS XN GAN ELEC CAL NE NEB NC NCB VMID CMPIN EQ EQB MUX MUXB nsteer
xotan VXN XNS GAN IREF VDD VSS ota_n

* LEVEL SHIFTERS
xls_p0 LP0 SAFE P0 P0B VDD VDDL VSS lshift
xls_p1 LP1 SAFE P1 P1B VDD VDDL VSS lshift
xls_p2 LP2 SAFE P2 P2B VDD VDDL VSS lshift
xls_p3 LP3 SAFE P3 P3B VDD VDDL VSS lshift
xls_p4 LP4 SAFE P4 P4B VDD VDDL VSS lshift
xls_pe LPE SAFE PE PEB VDD VDDL VSS lshift
xls_pc LPC SAFE PC PCB VDD VDDL VSS lshift
xls_n0 LN0 SAFE N0 N0B VDD VDDL VSS lshift
xls_n1 LN1 SAFE N1 N1B VDD VDDL VSS lshift
xls_n2 LN2 SAFE N2 N2B VDD VDDL VSS lshift
xls_n3 LN3 SAFE N3 N3B VDD VDDL VSS lshift
xls_n4 LN4 SAFE N4 N4B VDD VDDL VSS lshift
xls_ne LNE SAFE NE NEB VDD VDDL VSS lshift
xls_nc LNC SAFE NC NCB VDD VDDL VSS lshift
xls_of LOF SAFE OF OFB VDD VDDL VSS lshift
xls_s5 LS5 SAFE S5 S5B VDD VDDL VSS lshift
xls_mcr LMCR SAFE MCR MCRB VDD VDDL VSS lshift
xls_mfe LMFE SAFE MFE MFEB VDD VDDL VSS lshift
xls_eq LEQ SAFE EQ EQB VDD VDDL VSS lshift
xls_mux LMUX SAFE MUX MUXB VDD VDDL VSS lshift

* WIRE LOADS
* Estimates for the floorplan of one channel, about 0.1 fF/um of routing. The
* bias lines and SAFE count the stretch that runs along this channel.
cw_xp XP VSS 60f
cw_xn XN VSS 60f
cw_cal CAL VSS 80f
cw_elec ELEC VSS 150f
cw_vbp VBP VSS 40f
cw_vbn VBN VSS 40f
cw_vxp VXP VSS 30f
cw_vxn VXN VSS 30f
cw_gap GAP VSS 20f
cw_gan GAN VSS 20f
cw_safe SAFE VSS 100f

.ends channel
