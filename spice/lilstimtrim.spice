* ANALOG CORE
* L* pins are the level shifters' VDDL inputs, CMP the comparator's output.
* Each booster's sense input (XPS, XNS) and Mf's gate (MFG) is a port of its own,
* tied to XP, XN and CAL one level up, so that a loop bench can break each loop
* at a gate.
.subckt lilstimtrim_core VDD VSS VDDL IREF VMID ELEC MCS CMP XP XPS XN XNS CAL MFG
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LSTB

* BIAS
xbias IREF VDD VSS VBP VBN VXP VXN bias

* ANODIC DRIVER
xpdac VDD VSS VBP XP GAP ELEC CAL P0 P1 P2 P3 P4 P0B P1B P2B P3B P4B PE PEB PC PCB pdac
xotap VXP XPS GAP IREF VDD VSS ota_p

* CATHODIC CORE AND STEERING
* Mc's source leaves as MCS, which the chip ties to VSS.
xncore VDD VSS VBN XN MCS MFG N0 N1 N2 N3 N4 OF S5 S5B MCRB MFE ncore
xnsteer VDD VSS XN GAN ELEC CAL NE NEB NC NCB nsteer
xotan VXN XNS GAN IREF VDD VSS ota_n

* COMPARATOR
xcomp CAL VMID EQ EQB STB CMP VDD VDDL VSS IREF comp

* LEVEL SHIFTERS
xsense VDDL SAFE VDD VSS vddl_sense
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
xls_stb LSTB SAFE STB STBB VDD VDDL VSS lshift

* WIRE LOADS
* Estimates for the floorplan of one channel, about 0.1 fF/um of routing.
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

.ends lilstimtrim_core

.subckt lilstimtrim VDD VSS VDDL IREF VMID ELEC MCS CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 STIM CHECK
+ READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xcore VDD VSS VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL CAL
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LSTB lilstimtrim_core

* SEQUENCER
* Icarus runs rtl/seq.sv. Inputs are read at mid-VDDL, and each output leaves
* through a kit buffer on VDDL, as the synthesised block's would, so that the
* outputs fall with VDDL.
aseq_in [CMP_D CHECK_D STIM_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D RST_D CLK_D]
+ [cmp_q check_q stim_q code4_q code3_q code2_q code1_q code0_q rst_q clk_q] seq_in
aseq [cmp_q check_q stim_q code4_q code3_q code2_q code1_q code0_q rst_q clk_q]
+ [stb_q eq_q mfe_q mcr_q s5_q of_q nc_q ne_q n4_q n3_q n2_q n1_q n0_q pc_q pe_q p4_q p3_q p2_q p1_q p0_q
+  t4_q t3_q t2_q t1_q t0_q ready_q] seq_logic
aseq_out [stb_q eq_q mfe_q mcr_q s5_q of_q nc_q ne_q n4_q n3_q n2_q n1_q n0_q pc_q pe_q p4_q p3_q p2_q p1_q p0_q
+  t4_q t3_q t2_q t1_q t0_q ready_q]
+ [DSTB DEQ DMFE DMCR DS5 DOF DNC DNE DN4 DN3 DN2 DN1 DN0 DPC DPE DP4 DP3 DP2 DP1 DP0
+  DT4 DT3 DT2 DT1 DT0 DREADY] seq_out

* input pins
rclk CLK CLK_D 100
rrst RST_N RST_D 100
rcode0 CODE0 CODE0_D 100
rcode1 CODE1 CODE1_D 100
rcode2 CODE2 CODE2_D 100
rcode3 CODE3 CODE3_D 100
rcode4 CODE4 CODE4_D 100
rstim STIM STIM_D 100
rcheck CHECK CHECK_D 100
rcmp CMP CMP_D 100
cclk CLK_D VSS 5f
crst RST_D VSS 5f
ccode0 CODE0_D VSS 5f
ccode1 CODE1_D VSS 5f
ccode2 CODE2_D VSS 5f
ccode3 CODE3_D VSS 5f
ccode4 CODE4_D VSS 5f
cstim STIM_D VSS 5f
ccheck CHECK_D VSS 5f
ccmpd CMP_D VSS 5f

* output buffers
xbuf_stb DSTB VSS VSS VDDL VDDL LSTB sky130_fd_sc_hd__buf_1
xbuf_eq DEQ VSS VSS VDDL VDDL LEQ sky130_fd_sc_hd__buf_1
xbuf_mfe DMFE VSS VSS VDDL VDDL LMFE sky130_fd_sc_hd__buf_1
xbuf_mcr DMCR VSS VSS VDDL VDDL LMCR sky130_fd_sc_hd__buf_1
xbuf_s5 DS5 VSS VSS VDDL VDDL LS5 sky130_fd_sc_hd__buf_1
xbuf_of DOF VSS VSS VDDL VDDL LOF sky130_fd_sc_hd__buf_1
xbuf_nc DNC VSS VSS VDDL VDDL LNC sky130_fd_sc_hd__buf_1
xbuf_ne DNE VSS VSS VDDL VDDL LNE sky130_fd_sc_hd__buf_1
xbuf_n4 DN4 VSS VSS VDDL VDDL LN4 sky130_fd_sc_hd__buf_1
xbuf_n3 DN3 VSS VSS VDDL VDDL LN3 sky130_fd_sc_hd__buf_1
xbuf_n2 DN2 VSS VSS VDDL VDDL LN2 sky130_fd_sc_hd__buf_1
xbuf_n1 DN1 VSS VSS VDDL VDDL LN1 sky130_fd_sc_hd__buf_1
xbuf_n0 DN0 VSS VSS VDDL VDDL LN0 sky130_fd_sc_hd__buf_1
xbuf_pc DPC VSS VSS VDDL VDDL LPC sky130_fd_sc_hd__buf_1
xbuf_pe DPE VSS VSS VDDL VDDL LPE sky130_fd_sc_hd__buf_1
xbuf_p4 DP4 VSS VSS VDDL VDDL LP4 sky130_fd_sc_hd__buf_1
xbuf_p3 DP3 VSS VSS VDDL VDDL LP3 sky130_fd_sc_hd__buf_1
xbuf_p2 DP2 VSS VSS VDDL VDDL LP2 sky130_fd_sc_hd__buf_1
xbuf_p1 DP1 VSS VSS VDDL VDDL LP1 sky130_fd_sc_hd__buf_1
xbuf_p0 DP0 VSS VSS VDDL VDDL LP0 sky130_fd_sc_hd__buf_1
xbuf_t4 DT4 VSS VSS VDDL VDDL TRIM4 sky130_fd_sc_hd__buf_1
xbuf_t3 DT3 VSS VSS VDDL VDDL TRIM3 sky130_fd_sc_hd__buf_1
xbuf_t2 DT2 VSS VSS VDDL VDDL TRIM2 sky130_fd_sc_hd__buf_1
xbuf_t1 DT1 VSS VSS VDDL VDDL TRIM1 sky130_fd_sc_hd__buf_1
xbuf_t0 DT0 VSS VSS VDDL VDDL TRIM0 sky130_fd_sc_hd__buf_1
xbuf_ready DREADY VSS VSS VDDL VDDL READY sky130_fd_sc_hd__buf_1

.ends lilstimtrim

.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_cosim.vvp"]
.model seq_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1n fall_delay=1n
.model seq_out dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=2n t_fall=2n
