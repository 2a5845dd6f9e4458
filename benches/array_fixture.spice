* SUPPLIES FROM POWER-UP
vsup VDD 0 pwl(0 0 10u {vdd})
vlogic VDDL 0 pwl(0 0 5u 0 15u {vddl})
iref 0 IREF 5u
vmids VMIDS 0 pwl(0 0 10u {vdd/2})
rmid VMIDS VMID 100

* LOADS
* Each resistor has its own branch for the residual reading.
rload0 ELEC0 LOADN0 5k
vload0 LOADN0 VMID 0
cload0 ELEC0 VMID 10p
rload1 ELEC1 LOADN1 5k
vload1 LOADN1 VMID 0
cload1 ELEC1 VMID 10p
rload2 ELEC2 LOADN2 5k
vload2 LOADN2 VMID 0
cload2 ELEC2 VMID 10p
rload3 ELEC3 LOADN3 5k
vload3 LOADN3 VMID 0
cload3 ELEC3 VMID 10p
vmcs0 MCS0 0 0
vmcs1 MCS1 0 0
vmcs2 MCS2 0 0
vmcs3 MCS3 0 0

* CLOCK AND RESET, 1 kOhm sources, 5 ns edges
vclks CLKS 0 pulse(0 {vddl} 2.5u 5n 5n 2.495u 5u)
rclk CLKS CLK 1k
vrsts RSTS 0 pwl(0 0 30u 0 30.005u {vddl})
rrst RSTS RST_N 1k

* CODES, CHECK AND STIM, 1 kOhm sources
* The including deck drives C0_0S to C3_4S, CHK0S to CHK3S and STM0S to STM3S.
rc0_0 C0_0S CODE0_0 1k
rc0_1 C0_1S CODE0_1 1k
rc0_2 C0_2S CODE0_2 1k
rc0_3 C0_3S CODE0_3 1k
rc0_4 C0_4S CODE0_4 1k
rc1_0 C1_0S CODE1_0 1k
rc1_1 C1_1S CODE1_1 1k
rc1_2 C1_2S CODE1_2 1k
rc1_3 C1_3S CODE1_3 1k
rc1_4 C1_4S CODE1_4 1k
rc2_0 C2_0S CODE2_0 1k
rc2_1 C2_1S CODE2_1 1k
rc2_2 C2_2S CODE2_2 1k
rc2_3 C2_3S CODE2_3 1k
rc2_4 C2_4S CODE2_4 1k
rc3_0 C3_0S CODE3_0 1k
rc3_1 C3_1S CODE3_1 1k
rc3_2 C3_2S CODE3_2 1k
rc3_3 C3_3S CODE3_3 1k
rc3_4 C3_4S CODE3_4 1k
rchk0 CHK0S CHECK0 1k
rchk1 CHK1S CHECK1 1k
rchk2 CHK2S CHECK2 1k
rchk3 CHK3S CHECK3 1k
rstim0 STM0S STIM0 1k
rstim1 STM1S STIM1 1k
rstim2 STM2S STIM2 1k
rstim3 STM3S STIM3 1k

* ARRAY
xtop VDD 0 VDDL IREF VMID ELEC0 ELEC1 ELEC2 ELEC3 MCS0 MCS1 MCS2 MCS3 CLK RST_N
+ CODE0_0 CODE0_1 CODE0_2 CODE0_3 CODE0_4
+ CODE1_0 CODE1_1 CODE1_2 CODE1_3 CODE1_4
+ CODE2_0 CODE2_1 CODE2_2 CODE2_3 CODE2_4
+ CODE3_0 CODE3_1 CODE3_2 CODE3_3 CODE3_4
+ STIM0 STIM1 STIM2 STIM3 CHECK0 CHECK1 CHECK2 CHECK3 READY0 READY1 READY2 READY3
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM0_4
+ TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM1_4
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM2_4
+ TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM3_4
+ EHI0 EHI1 EHI2 EHI3 ELO0 ELO1 ELO2 ELO3 lilstimtrim4
cready0 READY0 0 20f
cready1 READY1 0 20f
cready2 READY2 0 20f
cready3 READY3 0 20f
cehi0 EHI0 0 20f
cehi1 EHI1 0 20f
cehi2 EHI2 0 20f
cehi3 EHI3 0 20f
celo0 ELO0 0 20f
celo1 ELO1 0 20f
celo2 ELO2 0 20f
celo3 ELO3 0 20f
ctrim0_0 TRIM0_0 0 20f
ctrim0_1 TRIM0_1 0 20f
ctrim0_2 TRIM0_2 0 20f
ctrim0_3 TRIM0_3 0 20f
ctrim0_4 TRIM0_4 0 20f
ctrim1_0 TRIM1_0 0 20f
ctrim1_1 TRIM1_1 0 20f
ctrim1_2 TRIM1_2 0 20f
ctrim1_3 TRIM1_3 0 20f
ctrim1_4 TRIM1_4 0 20f
ctrim2_0 TRIM2_0 0 20f
ctrim2_1 TRIM2_1 0 20f
ctrim2_2 TRIM2_2 0 20f
ctrim2_3 TRIM2_3 0 20f
ctrim2_4 TRIM2_4 0 20f
ctrim3_0 TRIM3_0 0 20f
ctrim3_1 TRIM3_1 0 20f
ctrim3_2 TRIM3_2 0 20f
ctrim3_3 TRIM3_3 0 20f
ctrim3_4 TRIM3_4 0 20f
