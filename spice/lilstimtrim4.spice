.include channel.spice

.subckt lilstimtrim4 VDD VSS VDDL IREF VMID ELEC0 ELEC1 ELEC2 ELEC3 MCS0 MCS1 MCS2 MCS3 CLK RST_N
+ CODE0_0 CODE0_1 CODE0_2 CODE0_3 CODE0_4
+ CODE1_0 CODE1_1 CODE1_2 CODE1_3 CODE1_4
+ CODE2_0 CODE2_1 CODE2_2 CODE2_3 CODE2_4
+ CODE3_0 CODE3_1 CODE3_2 CODE3_3 CODE3_4
+ STIM0 STIM1 STIM2 STIM3 CHECK0 CHECK1 CHECK2 CHECK3 READY0 READY1 READY2 READY3
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4
+ TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4
+ EHI0 EHI1 EHI2 EHI3 ELO0 ELO1 ELO2 ELO3

* BIAS
* One bias serves the four channels and makes the monitor's window VWH, VWL.
xbias IREF VDD VSS VBP VBN VXP VXN VMID VWH VWL bias

* CHANNELS
* L* pins are the level shifters' VDDL inputs, one set a channel.
xch0 VDD VSS VDDL IREF VBP VBN VXP VXN VMID CMPIN SAFE ELEC0 MCS0 XP0 XP0 XN0 XN0 CAL0 CAL0
+ L0P0 L0P1 L0P2 L0P3 L0P4 L0PE L0PC L0N0 L0N1 L0N2 L0N3 L0N4 L0NE L0NC L0OF L0S5 L0MCR L0MFE L0EQ L0MUX channel
xch1 VDD VSS VDDL IREF VBP VBN VXP VXN VMID CMPIN SAFE ELEC1 MCS1 XP1 XP1 XN1 XN1 CAL1 CAL1
+ L1P0 L1P1 L1P2 L1P3 L1P4 L1PE L1PC L1N0 L1N1 L1N2 L1N3 L1N4 L1NE L1NC L1OF L1S5 L1MCR L1MFE L1EQ L1MUX channel
xch2 VDD VSS VDDL IREF VBP VBN VXP VXN VMID CMPIN SAFE ELEC2 MCS2 XP2 XP2 XN2 XN2 CAL2 CAL2
+ L2P0 L2P1 L2P2 L2P3 L2P4 L2PE L2PC L2N0 L2N1 L2N2 L2N3 L2N4 L2NE L2NC L2OF L2S5 L2MCR L2MFE L2EQ L2MUX channel
xch3 VDD VSS VDDL IREF VBP VBN VXP VXN VMID CMPIN SAFE ELEC3 MCS3 XP3 XP3 XN3 XN3 CAL3 CAL3
+ L3P0 L3P1 L3P2 L3P3 L3P4 L3PE L3PC L3N0 L3N1 L3N2 L3N3 L3N4 L3NE L3NC L3OF L3S5 L3MCR L3MFE L3EQ L3MUX channel

* COMPARATOR
* Shared by the four channels through their mux switches. Its input node CMPIN is
* reset to VMID whenever no channel's mux is closed.
xcomp CMPIN VMID RST RSTB STB CMP VDD VDDL VSS IREF comp
xsense VDDL SAFE VDD VSS vddl_sense
xls_stb LSTB SAFE STB STBB VDD VDDL VSS lshift
xls_rst LRST SAFE RST RSTB VDD VDDL VSS lshift

* ELECTRODE MONITOR
xmon0 ELEC0 VWH VWL MSTB0 MSTBB0 ABOVE0 BELOW0 VDD VDDL VSS emon
xls_mon0 L0MON SAFE MSTB0 MSTBB0 VDD VDDL VSS lshift
xmon1 ELEC1 VWH VWL MSTB1 MSTBB1 ABOVE1 BELOW1 VDD VDDL VSS emon
xls_mon1 L1MON SAFE MSTB1 MSTBB1 VDD VDDL VSS lshift
xmon2 ELEC2 VWH VWL MSTB2 MSTBB2 ABOVE2 BELOW2 VDD VDDL VSS emon
xls_mon2 L2MON SAFE MSTB2 MSTBB2 VDD VDDL VSS lshift
xmon3 ELEC3 VWH VWL MSTB3 MSTBB3 ABOVE3 BELOW3 VDD VDDL VSS emon
xls_mon3 L3MON SAFE MSTB3 MSTBB3 VDD VDDL VSS lshift

* WIRE LOADS
* Estimates for four channels side by side, about 0.1 fF/um. CMPIN and the window
* lines run the width of the array; each channel's own loads are in channel.
cw_cmpin CMPIN VSS 100f
cw_vwh VWH VSS 80f
cw_vwl VWL VSS 80f

* SEQUENCER
* Icarus runs rtl/seq.sv with CHANNELS = 4 inside rtl/seq4_cosim.sv, whose ports
* are at most 32 bits wide. Inputs are read at mid-VDDL, and each output leaves
* through a kit buffer on VDDL, as the synthesised block's would.
aseq_in [CMP RST_D CLK_D CODE3_4_D CODE3_3_D CODE3_2_D CODE3_1_D CODE3_0_D CODE2_4_D CODE2_3_D
+  CODE2_2_D CODE2_1_D CODE2_0_D CODE1_4_D CODE1_3_D CODE1_2_D CODE1_1_D CODE1_0_D CODE0_4_D CODE0_3_D
+  CODE0_2_D CODE0_1_D CODE0_0_D BELOW3 BELOW2 BELOW1 BELOW0 ABOVE3 ABOVE2 ABOVE1
+  ABOVE0 CHECK3_D CHECK2_D CHECK1_D CHECK0_D STIM3_D STIM2_D STIM1_D STIM0_D]
+ [cmp_q rst_q clk_q code3_4_q code3_3_q code3_2_q code3_1_q code3_0_q code2_4_q code2_3_q
+  code2_2_q code2_1_q code2_0_q code1_4_q code1_3_q code1_2_q code1_1_q code1_0_q code0_4_q code0_3_q
+  code0_2_q code0_1_q code0_0_q below3_q below2_q below1_q below0_q above3_q above2_q above1_q
+  above0_q check3_q check2_q check1_q check0_q stim3_q stim2_q stim1_q stim0_q] seq_in
aseq [cmp_q rst_q clk_q code3_4_q code3_3_q code3_2_q code3_1_q code3_0_q code2_4_q code2_3_q
+  code2_2_q code2_1_q code2_0_q code1_4_q code1_3_q code1_2_q code1_1_q code1_0_q code0_4_q code0_3_q
+  code0_2_q code0_1_q code0_0_q below3_q below2_q below1_q below0_q above3_q above2_q above1_q
+  above0_q check3_q check2_q check1_q check0_q stim3_q stim2_q stim1_q stim0_q]
+ [t3_4_q t3_3_q t3_2_q t3_1_q t3_0_q t2_4_q t2_3_q t2_2_q t2_1_q t2_0_q
+  t1_4_q t1_3_q t1_2_q t1_1_q t1_0_q t0_4_q t0_3_q t0_2_q t0_1_q t0_0_q
+  p3_4_q p3_3_q p3_2_q p3_1_q p3_0_q p2_4_q p2_3_q p2_2_q p2_1_q p2_0_q
+  p1_4_q p1_3_q p1_2_q p1_1_q p1_0_q p0_4_q p0_3_q p0_2_q p0_1_q p0_0_q
+  n3_4_q n3_3_q n3_2_q n3_1_q n3_0_q n2_4_q n2_3_q n2_2_q n2_1_q n2_0_q
+  n1_4_q n1_3_q n1_2_q n1_1_q n1_0_q n0_4_q n0_3_q n0_2_q n0_1_q n0_0_q
+  pe_3_q pe_2_q pe_1_q pe_0_q pc_3_q pc_2_q pc_1_q pc_0_q ne_3_q ne_2_q
+  ne_1_q ne_0_q nc_3_q nc_2_q nc_1_q nc_0_q of_3_q of_2_q of_1_q of_0_q
+  s5_3_q s5_2_q s5_1_q s5_0_q mcr_3_q mcr_2_q mcr_1_q mcr_0_q mfe_3_q mfe_2_q
+  mfe_1_q mfe_0_q eq_3_q eq_2_q eq_1_q eq_0_q mux_3_q mux_2_q mux_1_q mux_0_q
+  ready_3_q ready_2_q ready_1_q ready_0_q mon_3_q mon_2_q mon_1_q mon_0_q ehi_3_q ehi_2_q
+  ehi_1_q ehi_0_q elo_3_q elo_2_q elo_1_q elo_0_q crst_q stb_q] seq4_logic
aseq_out [t3_4_q t3_3_q t3_2_q t3_1_q t3_0_q t2_4_q t2_3_q t2_2_q t2_1_q t2_0_q
+  t1_4_q t1_3_q t1_2_q t1_1_q t1_0_q t0_4_q t0_3_q t0_2_q t0_1_q t0_0_q
+  p3_4_q p3_3_q p3_2_q p3_1_q p3_0_q p2_4_q p2_3_q p2_2_q p2_1_q p2_0_q
+  p1_4_q p1_3_q p1_2_q p1_1_q p1_0_q p0_4_q p0_3_q p0_2_q p0_1_q p0_0_q
+  n3_4_q n3_3_q n3_2_q n3_1_q n3_0_q n2_4_q n2_3_q n2_2_q n2_1_q n2_0_q
+  n1_4_q n1_3_q n1_2_q n1_1_q n1_0_q n0_4_q n0_3_q n0_2_q n0_1_q n0_0_q
+  pe_3_q pe_2_q pe_1_q pe_0_q pc_3_q pc_2_q pc_1_q pc_0_q ne_3_q ne_2_q
+  ne_1_q ne_0_q nc_3_q nc_2_q nc_1_q nc_0_q of_3_q of_2_q of_1_q of_0_q
+  s5_3_q s5_2_q s5_1_q s5_0_q mcr_3_q mcr_2_q mcr_1_q mcr_0_q mfe_3_q mfe_2_q
+  mfe_1_q mfe_0_q eq_3_q eq_2_q eq_1_q eq_0_q mux_3_q mux_2_q mux_1_q mux_0_q
+  ready_3_q ready_2_q ready_1_q ready_0_q mon_3_q mon_2_q mon_1_q mon_0_q ehi_3_q ehi_2_q
+  ehi_1_q ehi_0_q elo_3_q elo_2_q elo_1_q elo_0_q crst_q stb_q]
+ [DT3_4 DT3_3 DT3_2 DT3_1 DT3_0 DT2_4 DT2_3 DT2_2 DT2_1 DT2_0
+  DT1_4 DT1_3 DT1_2 DT1_1 DT1_0 DT0_4 DT0_3 DT0_2 DT0_1 DT0_0
+  DP3_4 DP3_3 DP3_2 DP3_1 DP3_0 DP2_4 DP2_3 DP2_2 DP2_1 DP2_0
+  DP1_4 DP1_3 DP1_2 DP1_1 DP1_0 DP0_4 DP0_3 DP0_2 DP0_1 DP0_0
+  DN3_4 DN3_3 DN3_2 DN3_1 DN3_0 DN2_4 DN2_3 DN2_2 DN2_1 DN2_0
+  DN1_4 DN1_3 DN1_2 DN1_1 DN1_0 DN0_4 DN0_3 DN0_2 DN0_1 DN0_0
+  DPE_3 DPE_2 DPE_1 DPE_0 DPC_3 DPC_2 DPC_1 DPC_0 DNE_3 DNE_2
+  DNE_1 DNE_0 DNC_3 DNC_2 DNC_1 DNC_0 DOF_3 DOF_2 DOF_1 DOF_0
+  DS5_3 DS5_2 DS5_1 DS5_0 DMCR_3 DMCR_2 DMCR_1 DMCR_0 DMFE_3 DMFE_2
+  DMFE_1 DMFE_0 DEQ_3 DEQ_2 DEQ_1 DEQ_0 DMUX_3 DMUX_2 DMUX_1 DMUX_0
+  DREADY_3 DREADY_2 DREADY_1 DREADY_0 DMON_3 DMON_2 DMON_1 DMON_0 DEHI_3 DEHI_2
+  DEHI_1 DEHI_0 DELO_3 DELO_2 DELO_1 DELO_0 DCRST DSTB] seq_out

* input pins
rclk CLK CLK_D 100
rrst_n RST_N RST_D 100
rcode0_0 CODE0_0 CODE0_0_D 100
rcode0_1 CODE0_1 CODE0_1_D 100
rcode0_2 CODE0_2 CODE0_2_D 100
rcode0_3 CODE0_3 CODE0_3_D 100
rcode0_4 CODE0_4 CODE0_4_D 100
rcode1_0 CODE1_0 CODE1_0_D 100
rcode1_1 CODE1_1 CODE1_1_D 100
rcode1_2 CODE1_2 CODE1_2_D 100
rcode1_3 CODE1_3 CODE1_3_D 100
rcode1_4 CODE1_4 CODE1_4_D 100
rcode2_0 CODE2_0 CODE2_0_D 100
rcode2_1 CODE2_1 CODE2_1_D 100
rcode2_2 CODE2_2 CODE2_2_D 100
rcode2_3 CODE2_3 CODE2_3_D 100
rcode2_4 CODE2_4 CODE2_4_D 100
rcode3_0 CODE3_0 CODE3_0_D 100
rcode3_1 CODE3_1 CODE3_1_D 100
rcode3_2 CODE3_2 CODE3_2_D 100
rcode3_3 CODE3_3 CODE3_3_D 100
rcode3_4 CODE3_4 CODE3_4_D 100
rstim0 STIM0 STIM0_D 100
rstim1 STIM1 STIM1_D 100
rstim2 STIM2 STIM2_D 100
rstim3 STIM3 STIM3_D 100
rcheck0 CHECK0 CHECK0_D 100
rcheck1 CHECK1 CHECK1_D 100
rcheck2 CHECK2 CHECK2_D 100
rcheck3 CHECK3 CHECK3_D 100
cclk CLK_D VSS 5f
crst_n RST_D VSS 5f
ccode0_0 CODE0_0_D VSS 5f
ccode0_1 CODE0_1_D VSS 5f
ccode0_2 CODE0_2_D VSS 5f
ccode0_3 CODE0_3_D VSS 5f
ccode0_4 CODE0_4_D VSS 5f
ccode1_0 CODE1_0_D VSS 5f
ccode1_1 CODE1_1_D VSS 5f
ccode1_2 CODE1_2_D VSS 5f
ccode1_3 CODE1_3_D VSS 5f
ccode1_4 CODE1_4_D VSS 5f
ccode2_0 CODE2_0_D VSS 5f
ccode2_1 CODE2_1_D VSS 5f
ccode2_2 CODE2_2_D VSS 5f
ccode2_3 CODE2_3_D VSS 5f
ccode2_4 CODE2_4_D VSS 5f
ccode3_0 CODE3_0_D VSS 5f
ccode3_1 CODE3_1_D VSS 5f
ccode3_2 CODE3_2_D VSS 5f
ccode3_3 CODE3_3_D VSS 5f
ccode3_4 CODE3_4_D VSS 5f
cstim0 STIM0_D VSS 5f
cstim1 STIM1_D VSS 5f
cstim2 STIM2_D VSS 5f
cstim3 STIM3_D VSS 5f
ccheck0 CHECK0_D VSS 5f
ccheck1 CHECK1_D VSS 5f
ccheck2 CHECK2_D VSS 5f
ccheck3 CHECK3_D VSS 5f
ccmp CMP VSS 5f

* output buffers
xbuf_ready_0 DREADY_0 VSS VSS VDDL VDDL READY0 sky130_fd_sc_hd__buf_1
xbuf_ready_1 DREADY_1 VSS VSS VDDL VDDL READY1 sky130_fd_sc_hd__buf_1
xbuf_ready_2 DREADY_2 VSS VSS VDDL VDDL READY2 sky130_fd_sc_hd__buf_1
xbuf_ready_3 DREADY_3 VSS VSS VDDL VDDL READY3 sky130_fd_sc_hd__buf_1
xbuf_t0_0 DT0_0 VSS VSS VDDL VDDL TRIM0_0 sky130_fd_sc_hd__buf_1
xbuf_t0_1 DT0_1 VSS VSS VDDL VDDL TRIM0_1 sky130_fd_sc_hd__buf_1
xbuf_t0_2 DT0_2 VSS VSS VDDL VDDL TRIM0_2 sky130_fd_sc_hd__buf_1
xbuf_t0_3 DT0_3 VSS VSS VDDL VDDL TRIM0_3 sky130_fd_sc_hd__buf_1
xbuf_t0_4 DT0_4 VSS VSS VDDL VDDL TRIM0_4 sky130_fd_sc_hd__buf_1
xbuf_t1_0 DT1_0 VSS VSS VDDL VDDL TRIM1_0 sky130_fd_sc_hd__buf_1
xbuf_t1_1 DT1_1 VSS VSS VDDL VDDL TRIM1_1 sky130_fd_sc_hd__buf_1
xbuf_t1_2 DT1_2 VSS VSS VDDL VDDL TRIM1_2 sky130_fd_sc_hd__buf_1
xbuf_t1_3 DT1_3 VSS VSS VDDL VDDL TRIM1_3 sky130_fd_sc_hd__buf_1
xbuf_t1_4 DT1_4 VSS VSS VDDL VDDL TRIM1_4 sky130_fd_sc_hd__buf_1
xbuf_t2_0 DT2_0 VSS VSS VDDL VDDL TRIM2_0 sky130_fd_sc_hd__buf_1
xbuf_t2_1 DT2_1 VSS VSS VDDL VDDL TRIM2_1 sky130_fd_sc_hd__buf_1
xbuf_t2_2 DT2_2 VSS VSS VDDL VDDL TRIM2_2 sky130_fd_sc_hd__buf_1
xbuf_t2_3 DT2_3 VSS VSS VDDL VDDL TRIM2_3 sky130_fd_sc_hd__buf_1
xbuf_t2_4 DT2_4 VSS VSS VDDL VDDL TRIM2_4 sky130_fd_sc_hd__buf_1
xbuf_t3_0 DT3_0 VSS VSS VDDL VDDL TRIM3_0 sky130_fd_sc_hd__buf_1
xbuf_t3_1 DT3_1 VSS VSS VDDL VDDL TRIM3_1 sky130_fd_sc_hd__buf_1
xbuf_t3_2 DT3_2 VSS VSS VDDL VDDL TRIM3_2 sky130_fd_sc_hd__buf_1
xbuf_t3_3 DT3_3 VSS VSS VDDL VDDL TRIM3_3 sky130_fd_sc_hd__buf_1
xbuf_t3_4 DT3_4 VSS VSS VDDL VDDL TRIM3_4 sky130_fd_sc_hd__buf_1
xbuf_p0_0 DP0_0 VSS VSS VDDL VDDL L0P0 sky130_fd_sc_hd__buf_1
xbuf_p0_1 DP0_1 VSS VSS VDDL VDDL L0P1 sky130_fd_sc_hd__buf_1
xbuf_p0_2 DP0_2 VSS VSS VDDL VDDL L0P2 sky130_fd_sc_hd__buf_1
xbuf_p0_3 DP0_3 VSS VSS VDDL VDDL L0P3 sky130_fd_sc_hd__buf_1
xbuf_p0_4 DP0_4 VSS VSS VDDL VDDL L0P4 sky130_fd_sc_hd__buf_1
xbuf_p1_0 DP1_0 VSS VSS VDDL VDDL L1P0 sky130_fd_sc_hd__buf_1
xbuf_p1_1 DP1_1 VSS VSS VDDL VDDL L1P1 sky130_fd_sc_hd__buf_1
xbuf_p1_2 DP1_2 VSS VSS VDDL VDDL L1P2 sky130_fd_sc_hd__buf_1
xbuf_p1_3 DP1_3 VSS VSS VDDL VDDL L1P3 sky130_fd_sc_hd__buf_1
xbuf_p1_4 DP1_4 VSS VSS VDDL VDDL L1P4 sky130_fd_sc_hd__buf_1
xbuf_p2_0 DP2_0 VSS VSS VDDL VDDL L2P0 sky130_fd_sc_hd__buf_1
xbuf_p2_1 DP2_1 VSS VSS VDDL VDDL L2P1 sky130_fd_sc_hd__buf_1
xbuf_p2_2 DP2_2 VSS VSS VDDL VDDL L2P2 sky130_fd_sc_hd__buf_1
xbuf_p2_3 DP2_3 VSS VSS VDDL VDDL L2P3 sky130_fd_sc_hd__buf_1
xbuf_p2_4 DP2_4 VSS VSS VDDL VDDL L2P4 sky130_fd_sc_hd__buf_1
xbuf_p3_0 DP3_0 VSS VSS VDDL VDDL L3P0 sky130_fd_sc_hd__buf_1
xbuf_p3_1 DP3_1 VSS VSS VDDL VDDL L3P1 sky130_fd_sc_hd__buf_1
xbuf_p3_2 DP3_2 VSS VSS VDDL VDDL L3P2 sky130_fd_sc_hd__buf_1
xbuf_p3_3 DP3_3 VSS VSS VDDL VDDL L3P3 sky130_fd_sc_hd__buf_1
xbuf_p3_4 DP3_4 VSS VSS VDDL VDDL L3P4 sky130_fd_sc_hd__buf_1
xbuf_pe_0 DPE_0 VSS VSS VDDL VDDL L0PE sky130_fd_sc_hd__buf_1
xbuf_pe_1 DPE_1 VSS VSS VDDL VDDL L1PE sky130_fd_sc_hd__buf_1
xbuf_pe_2 DPE_2 VSS VSS VDDL VDDL L2PE sky130_fd_sc_hd__buf_1
xbuf_pe_3 DPE_3 VSS VSS VDDL VDDL L3PE sky130_fd_sc_hd__buf_1
xbuf_pc_0 DPC_0 VSS VSS VDDL VDDL L0PC sky130_fd_sc_hd__buf_1
xbuf_pc_1 DPC_1 VSS VSS VDDL VDDL L1PC sky130_fd_sc_hd__buf_1
xbuf_pc_2 DPC_2 VSS VSS VDDL VDDL L2PC sky130_fd_sc_hd__buf_1
xbuf_pc_3 DPC_3 VSS VSS VDDL VDDL L3PC sky130_fd_sc_hd__buf_1
xbuf_n0_0 DN0_0 VSS VSS VDDL VDDL L0N0 sky130_fd_sc_hd__buf_1
xbuf_n0_1 DN0_1 VSS VSS VDDL VDDL L0N1 sky130_fd_sc_hd__buf_1
xbuf_n0_2 DN0_2 VSS VSS VDDL VDDL L0N2 sky130_fd_sc_hd__buf_1
xbuf_n0_3 DN0_3 VSS VSS VDDL VDDL L0N3 sky130_fd_sc_hd__buf_1
xbuf_n0_4 DN0_4 VSS VSS VDDL VDDL L0N4 sky130_fd_sc_hd__buf_1
xbuf_n1_0 DN1_0 VSS VSS VDDL VDDL L1N0 sky130_fd_sc_hd__buf_1
xbuf_n1_1 DN1_1 VSS VSS VDDL VDDL L1N1 sky130_fd_sc_hd__buf_1
xbuf_n1_2 DN1_2 VSS VSS VDDL VDDL L1N2 sky130_fd_sc_hd__buf_1
xbuf_n1_3 DN1_3 VSS VSS VDDL VDDL L1N3 sky130_fd_sc_hd__buf_1
xbuf_n1_4 DN1_4 VSS VSS VDDL VDDL L1N4 sky130_fd_sc_hd__buf_1
xbuf_n2_0 DN2_0 VSS VSS VDDL VDDL L2N0 sky130_fd_sc_hd__buf_1
xbuf_n2_1 DN2_1 VSS VSS VDDL VDDL L2N1 sky130_fd_sc_hd__buf_1
xbuf_n2_2 DN2_2 VSS VSS VDDL VDDL L2N2 sky130_fd_sc_hd__buf_1
xbuf_n2_3 DN2_3 VSS VSS VDDL VDDL L2N3 sky130_fd_sc_hd__buf_1
xbuf_n2_4 DN2_4 VSS VSS VDDL VDDL L2N4 sky130_fd_sc_hd__buf_1
xbuf_n3_0 DN3_0 VSS VSS VDDL VDDL L3N0 sky130_fd_sc_hd__buf_1
xbuf_n3_1 DN3_1 VSS VSS VDDL VDDL L3N1 sky130_fd_sc_hd__buf_1
xbuf_n3_2 DN3_2 VSS VSS VDDL VDDL L3N2 sky130_fd_sc_hd__buf_1
xbuf_n3_3 DN3_3 VSS VSS VDDL VDDL L3N3 sky130_fd_sc_hd__buf_1
xbuf_n3_4 DN3_4 VSS VSS VDDL VDDL L3N4 sky130_fd_sc_hd__buf_1
xbuf_ne_0 DNE_0 VSS VSS VDDL VDDL L0NE sky130_fd_sc_hd__buf_1
xbuf_ne_1 DNE_1 VSS VSS VDDL VDDL L1NE sky130_fd_sc_hd__buf_1
xbuf_ne_2 DNE_2 VSS VSS VDDL VDDL L2NE sky130_fd_sc_hd__buf_1
xbuf_ne_3 DNE_3 VSS VSS VDDL VDDL L3NE sky130_fd_sc_hd__buf_1
xbuf_nc_0 DNC_0 VSS VSS VDDL VDDL L0NC sky130_fd_sc_hd__buf_1
xbuf_nc_1 DNC_1 VSS VSS VDDL VDDL L1NC sky130_fd_sc_hd__buf_1
xbuf_nc_2 DNC_2 VSS VSS VDDL VDDL L2NC sky130_fd_sc_hd__buf_1
xbuf_nc_3 DNC_3 VSS VSS VDDL VDDL L3NC sky130_fd_sc_hd__buf_1
xbuf_of_0 DOF_0 VSS VSS VDDL VDDL L0OF sky130_fd_sc_hd__buf_1
xbuf_of_1 DOF_1 VSS VSS VDDL VDDL L1OF sky130_fd_sc_hd__buf_1
xbuf_of_2 DOF_2 VSS VSS VDDL VDDL L2OF sky130_fd_sc_hd__buf_1
xbuf_of_3 DOF_3 VSS VSS VDDL VDDL L3OF sky130_fd_sc_hd__buf_1
xbuf_s5_0 DS5_0 VSS VSS VDDL VDDL L0S5 sky130_fd_sc_hd__buf_1
xbuf_s5_1 DS5_1 VSS VSS VDDL VDDL L1S5 sky130_fd_sc_hd__buf_1
xbuf_s5_2 DS5_2 VSS VSS VDDL VDDL L2S5 sky130_fd_sc_hd__buf_1
xbuf_s5_3 DS5_3 VSS VSS VDDL VDDL L3S5 sky130_fd_sc_hd__buf_1
xbuf_mcr_0 DMCR_0 VSS VSS VDDL VDDL L0MCR sky130_fd_sc_hd__buf_1
xbuf_mcr_1 DMCR_1 VSS VSS VDDL VDDL L1MCR sky130_fd_sc_hd__buf_1
xbuf_mcr_2 DMCR_2 VSS VSS VDDL VDDL L2MCR sky130_fd_sc_hd__buf_1
xbuf_mcr_3 DMCR_3 VSS VSS VDDL VDDL L3MCR sky130_fd_sc_hd__buf_1
xbuf_mfe_0 DMFE_0 VSS VSS VDDL VDDL L0MFE sky130_fd_sc_hd__buf_1
xbuf_mfe_1 DMFE_1 VSS VSS VDDL VDDL L1MFE sky130_fd_sc_hd__buf_1
xbuf_mfe_2 DMFE_2 VSS VSS VDDL VDDL L2MFE sky130_fd_sc_hd__buf_1
xbuf_mfe_3 DMFE_3 VSS VSS VDDL VDDL L3MFE sky130_fd_sc_hd__buf_1
xbuf_eq_0 DEQ_0 VSS VSS VDDL VDDL L0EQ sky130_fd_sc_hd__buf_1
xbuf_eq_1 DEQ_1 VSS VSS VDDL VDDL L1EQ sky130_fd_sc_hd__buf_1
xbuf_eq_2 DEQ_2 VSS VSS VDDL VDDL L2EQ sky130_fd_sc_hd__buf_1
xbuf_eq_3 DEQ_3 VSS VSS VDDL VDDL L3EQ sky130_fd_sc_hd__buf_1
xbuf_mux_0 DMUX_0 VSS VSS VDDL VDDL L0MUX sky130_fd_sc_hd__buf_1
xbuf_mux_1 DMUX_1 VSS VSS VDDL VDDL L1MUX sky130_fd_sc_hd__buf_1
xbuf_mux_2 DMUX_2 VSS VSS VDDL VDDL L2MUX sky130_fd_sc_hd__buf_1
xbuf_mux_3 DMUX_3 VSS VSS VDDL VDDL L3MUX sky130_fd_sc_hd__buf_1
xbuf_stb DSTB VSS VSS VDDL VDDL LSTB sky130_fd_sc_hd__buf_1
xbuf_crst DCRST VSS VSS VDDL VDDL LRST sky130_fd_sc_hd__buf_1
xbuf_mon_0 DMON_0 VSS VSS VDDL VDDL L0MON sky130_fd_sc_hd__buf_1
xbuf_mon_1 DMON_1 VSS VSS VDDL VDDL L1MON sky130_fd_sc_hd__buf_1
xbuf_mon_2 DMON_2 VSS VSS VDDL VDDL L2MON sky130_fd_sc_hd__buf_1
xbuf_mon_3 DMON_3 VSS VSS VDDL VDDL L3MON sky130_fd_sc_hd__buf_1
xbuf_ehi_0 DEHI_0 VSS VSS VDDL VDDL EHI0 sky130_fd_sc_hd__buf_1
xbuf_ehi_1 DEHI_1 VSS VSS VDDL VDDL EHI1 sky130_fd_sc_hd__buf_1
xbuf_ehi_2 DEHI_2 VSS VSS VDDL VDDL EHI2 sky130_fd_sc_hd__buf_1
xbuf_ehi_3 DEHI_3 VSS VSS VDDL VDDL EHI3 sky130_fd_sc_hd__buf_1
xbuf_elo_0 DELO_0 VSS VSS VDDL VDDL ELO0 sky130_fd_sc_hd__buf_1
xbuf_elo_1 DELO_1 VSS VSS VDDL VDDL ELO1 sky130_fd_sc_hd__buf_1
xbuf_elo_2 DELO_2 VSS VSS VDDL VDDL ELO2 sky130_fd_sc_hd__buf_1
xbuf_elo_3 DELO_3 VSS VSS VDDL VDDL ELO3 sky130_fd_sc_hd__buf_1

.ends lilstimtrim4

.model seq4_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq4_cosim.vvp"]
.model seq_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1n fall_delay=1n
.model seq_out dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=2n t_fall=2n
