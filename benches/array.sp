lilstimtrim4 residuals, crosstalk, monitor flags and idle current in one run from power-up
.include ../spice/lilstimtrim4.spice
.param vdd=3.3 vddl=1.8
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
* ngspice drops trtol to 1 for the whole circuit once XSPICE devices are present,
* which nearly doubles the timepoints of this deck. xtrtol keeps its default of 7.
.options klu xtrtol=7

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

* BENCH FAULTS
* A leaking lead, 20 uA into ELEC2 from 955 us to 1590 us, while channel 2 pulses
* and checks. A failed calibration, 12 uA into channel 1's CAL while its SAR and
* ACAL run from 940 us, and again in its last CHECK's ACAL up to the S5 opening at
* 1560 us.
ileak 0 ELEC2 pwl(0 0 955u 0 956u 20u 1590u 20u 1591u 0)
ifail 0 xtop.cal1 pwl(0 0 940u 0 941u 12u 1028u 12u 1029u 0 1535u 0 1536u 12u 1561u 12u 1561.5u 0)

* CLOCK AND RESET, 1 kOhm sources, 5 ns edges
vclks CLKS 0 pulse(0 {vddl} 2.5u 5n 5n 2.495u 5u)
rclk CLKS CLK 1k
vrsts RSTS 0 pwl(0 0 30u 0 30.005u {vddl})
rrst RSTS RST_N 1k

* CODES
* From power-up 4, 17, 31 and 9 on channels 0 to 3. Channel 0 takes 31 at 390 us,
* channel 1 takes 20 at 920 us.
vhigh HIGH 0 pwl(0 0 15u {vddl})
vlow LOW 0 0
vnew0 NEW0 0 pwl(0 0 390u 0 390.005u {vddl})
vold1 OLD1 0 pwl(0 0 15u {vddl} 920u {vddl} 920.005u 0)
vnew1 NEW1 0 pwl(0 0 920u 0 920.005u {vddl})
rc0_0 NEW0 CODE0_0 1k
rc0_1 NEW0 CODE0_1 1k
rc0_2 HIGH CODE0_2 1k
rc0_3 NEW0 CODE0_3 1k
rc0_4 NEW0 CODE0_4 1k
rc1_0 OLD1 CODE1_0 1k
rc1_1 LOW CODE1_1 1k
rc1_2 NEW1 CODE1_2 1k
rc1_3 LOW CODE1_3 1k
rc1_4 HIGH CODE1_4 1k
rc2_0 HIGH CODE2_0 1k
rc2_1 HIGH CODE2_1 1k
rc2_2 HIGH CODE2_2 1k
rc2_3 HIGH CODE2_3 1k
rc2_4 HIGH CODE2_4 1k
rc3_0 HIGH CODE3_0 1k
rc3_1 LOW CODE3_1 1k
rc3_2 LOW CODE3_2 1k
rc3_3 HIGH CODE3_3 1k
rc3_4 LOW CODE3_4 1k

* CHECK
* Each channel checks once after its READY, and the residual is read 200 us after
* its S5 opens. Channels 1 to 3 then check again and again, so that their holds
* fall 0 to 3 clocks after channel 0's PRIME, GAP and CATHODIC edges: S5 opens
* 45 us after a CHECK rises. All four check once more at the end.
vchk0 CHK0S 0 pwl(0 0
+ 140u 0 140.005u {vddl} 390u {vddl} 390.005u 0
+ 1515u 0 1515.005u {vddl} 1565u {vddl} 1565.005u 0)
vchk1 CHK1S 0 pwl(0 0
+ 195u 0 195.005u {vddl} 445u {vddl} 445.005u 0
+ 510u 0 510.005u {vddl} 610u {vddl} 610.005u 0
+ 615u 0 615.005u {vddl} 645u {vddl} 645.005u 0
+ 650u 0 650.005u {vddl} 750u {vddl} 750.005u 0
+ 755u 0 755.005u {vddl} 860u {vddl} 860.005u 0
+ 865u 0 865.005u {vddl} 920u {vddl} 920.005u 0
+ 1515u 0 1515.005u {vddl} 1565u {vddl} 1565.005u 0)
vchk2 CHK2S 0 pwl(0 0
+ 250u 0 250.005u {vddl} 500u {vddl} 500.005u 0
+ 515u 0 515.005u {vddl} 615u {vddl} 615.005u 0
+ 620u 0 620.005u {vddl} 650u {vddl} 650.005u 0
+ 655u 0 655.005u {vddl} 755u {vddl} 755.005u 0
+ 760u 0 760.005u {vddl} 870u {vddl} 870.005u 0
+ 875u 0 875.005u {vddl} 925u {vddl} 925.005u 0
+ 1515u 0 1515.005u {vddl} 1565u {vddl} 1565.005u 0)
vchk3 CHK3S 0 pwl(0 0
+ 305u 0 305.005u {vddl} 555u {vddl} 555.005u 0
+ 625u 0 625.005u {vddl} 875u {vddl} 875.005u 0
+ 880u 0 880.005u {vddl} 930u {vddl} 930.005u 0
+ 1515u 0 1515.005u {vddl} 1565u {vddl} 1565.005u 0)
rchk0 CHK0S CHECK0 1k
rchk1 CHK1S CHECK1 1k
rchk2 CHK2S CHECK2 1k
rchk3 CHK3S CHECK3 1k

* STIM
* 20-clock pulses at the 47-clock period: two on channel 0 at code 31 while the
* others check, then two on each of channels 1 to 3. PRIME follows a rising STIM
* by 22.5 us.
vstim0 STM0S 0 pwl(0 0
+ 530u 0 530.005u {vddl} 630u {vddl} 630.005u 0
+ 765u 0 765.005u {vddl} 865u {vddl} 865.005u 0)
vstim1 STM1S 0 pwl(0 0
+ 1025u 0 1025.005u {vddl} 1125u {vddl} 1125.005u 0
+ 1260u 0 1260.005u {vddl} 1360u {vddl} 1360.005u 0)
vstim2 STM2S 0 pwl(0 0
+ 960u 0 960.005u {vddl} 1060u {vddl} 1060.005u 0
+ 1195u 0 1195.005u {vddl} 1295u {vddl} 1295.005u 0)
vstim3 STM3S 0 pwl(0 0
+ 965u 0 965.005u {vddl} 1065u {vddl} 1065.005u 0
+ 1200u 0 1200.005u {vddl} 1300u {vddl} 1300.005u 0)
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

.control
save i(vsup) i(vload0) i(vload1) i(vload2) i(vload3) i(vmcs0) i(vmcs1) i(vmcs2) i(vmcs3)
+ v(xtop.xch0.s5) v(xtop.xch1.s5) v(xtop.xch2.s5) v(xtop.xch3.s5)
+ v(xtop.l0pe) v(xtop.l0ne) v(xtop.l1pe) v(xtop.l2pe) v(xtop.l3pe)
+ v(EHI0) v(EHI1) v(EHI2) v(EHI3) v(ELO0) v(ELO1) v(ELO2) v(ELO3) v(VDDL)
+ v(TRIM0_0) v(TRIM0_1) v(TRIM0_2) v(TRIM0_3) v(TRIM0_4)
+ v(TRIM1_0) v(TRIM1_1) v(TRIM1_2) v(TRIM1_3) v(TRIM1_4)
+ v(TRIM2_0) v(TRIM2_1) v(TRIM2_2) v(TRIM2_3) v(TRIM2_4)
+ v(TRIM3_0) v(TRIM3_1) v(TRIM3_2) v(TRIM3_3) v(TRIM3_4)
tran 500n 1620u uic

* WAVEFORMS FOR THE READINGS
* Logic levels are written as fractions of VDDL.
let top = vecmax(v(VDDL))
let supply = i(vsup)
let load0 = i(vload0)
let load1 = i(vload1)
let load2 = i(vload2)
let load3 = i(vload3)
let mc0 = i(vmcs0)
let mc1 = i(vmcs1)
let mc2 = i(vmcs2)
let mc3 = i(vmcs3)
let s5_0 = v(xtop.xch0.s5)
let s5_1 = v(xtop.xch1.s5)
let s5_2 = v(xtop.xch2.s5)
let s5_3 = v(xtop.xch3.s5)
let elec0 = v(xtop.l0pe) / top
let elec1 = v(xtop.l1pe) / top
let elec2 = v(xtop.l2pe) / top
let elec3 = v(xtop.l3pe) / top
let sink0 = v(xtop.l0ne) / top
let flags = (v(EHI0) + 2 * v(EHI1) + 4 * v(EHI2) + 8 * v(EHI3)
+ + 16 * v(ELO0) + 32 * v(ELO1) + 64 * v(ELO2) + 128 * v(ELO3)) / top
let trim0 = (v(TRIM0_0) + 2 * v(TRIM0_1) + 4 * v(TRIM0_2) + 8 * v(TRIM0_3) + 16 * v(TRIM0_4)) / top
let trim1 = (v(TRIM1_0) + 2 * v(TRIM1_1) + 4 * v(TRIM1_2) + 8 * v(TRIM1_3) + 16 * v(TRIM1_4)) / top
let trim2 = (v(TRIM2_0) + 2 * v(TRIM2_1) + 4 * v(TRIM2_2) + 8 * v(TRIM2_3) + 16 * v(TRIM2_4)) / top
let trim3 = (v(TRIM3_0) + 2 * v(TRIM3_1) + 4 * v(TRIM3_2) + 8 * v(TRIM3_3) + 16 * v(TRIM3_4)) / top
set wr_vecnames
set wr_singlescale
wrdata array.txt supply load0 load1 load2 load3 mc0 mc1 mc2 mc3 s5_0 s5_1 s5_2 s5_3
+ elec0 elec1 elec2 elec3 sink0 flags trim0 trim1 trim2 trim3
.endc
.end
