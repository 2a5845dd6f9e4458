.include channel.spice

* ANALOG CORE
* Bias, one channel, the comparator with its own level shifters and the VDDL
* detector. L* pins are the level shifters' VDDL inputs, CMP the comparator's
* output. The channel's loop-break ports (XPS, XNS, MFG) stay ports here, tied
* to XP, XN and CAL one level up.
.subckt lilstimtrim_core VDD VSS VDDL IREF VMID ELEC MCS CMP XP XPS XN XNS CAL MFG
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX LSTB LRST

* BIAS
xbias IREF VDD VSS VBP VBN VXP VXN VMID VWH VWL bias

* CHANNEL
xch VDD VSS VDDL IREF VBP VBN VXP VXN VMID CMPIN SAFE ELEC MCS XP XPS XN XNS CAL MFG
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX channel

* COMPARATOR
* Its input node CMPIN is reset to VMID whenever no channel's mux is closed.
xcomp CMPIN VMID RST RSTB STB CMP VDD VDDL VSS IREF comp
xsense VDDL SAFE VDD VSS vddl_sense
xls_stb LSTB SAFE STB STBB VDD VDDL VSS lshift
xls_rst LRST SAFE RST RSTB VDD VDDL VSS lshift

* WIRE LOADS
* CMPIN from the channel's mux to the comparator.
cw_cmpin CMPIN VSS 30f

.ends lilstimtrim_core

.subckt lilstimtrim VDD VSS VDDL IREF VMID ELEC MCS CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 STIM CHECK
+ READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xcore VDD VSS VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL CAL
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX LSTB LRST lilstimtrim_core

* SEQUENCER
* Icarus runs rtl/seq.sv with CHANNELS = 1. Inputs are read at mid-VDDL, and
* each output leaves through a kit buffer on VDDL, as the synthesised block's
* would, so that the outputs fall with VDDL.
* The single channel has no monitor, so its inputs read low and its strobe and
* flags are left open.
aseq_in [VSS VSS CMP_D CHECK_D STIM_D CODE4_D CODE3_D CODE2_D CODE1_D CODE0_D RST_D CLK_D]
+ [below_q above_q cmp_q check_q stim_q code4_q code3_q code2_q code1_q code0_q rst_q clk_q] seq_in
aseq [below_q above_q cmp_q check_q stim_q code4_q code3_q code2_q code1_q code0_q rst_q clk_q]
+ [elo_q ehi_q mon_q crst_q stb_q mux_q eq_q mfe_q mcr_q s5_q of_q nc_q ne_q n4_q n3_q n2_q n1_q n0_q pc_q pe_q
+  p4_q p3_q p2_q p1_q p0_q t4_q t3_q t2_q t1_q t0_q ready_q] seq_logic
aseq_out [crst_q stb_q mux_q eq_q mfe_q mcr_q s5_q of_q nc_q ne_q n4_q n3_q n2_q n1_q n0_q pc_q pe_q
+  p4_q p3_q p2_q p1_q p0_q t4_q t3_q t2_q t1_q t0_q ready_q]
+ [DRST DSTB DMUX DEQ DMFE DMCR DS5 DOF DNC DNE DN4 DN3 DN2 DN1 DN0 DPC DPE DP4 DP3 DP2 DP1 DP0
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
xbuf_rst DRST VSS VSS VDDL VDDL LRST sky130_fd_sc_hd__buf_1
xbuf_stb DSTB VSS VSS VDDL VDDL LSTB sky130_fd_sc_hd__buf_1
xbuf_mux DMUX VSS VSS VDDL VDDL LMUX sky130_fd_sc_hd__buf_1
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
