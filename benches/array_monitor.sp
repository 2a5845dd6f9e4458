lilstimtrim4 monitor flags with a leaking lead and a failed calibration, and idle current
.include ../spice/lilstimtrim4.spice
.param vdd=3.3 vddl=1.8
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
* ngspice drops trtol to 1 for the whole circuit once XSPICE devices are present,
* which nearly doubles the timepoints of this deck. xtrtol keeps its default of 7.
* The tight tolerances are kept although the flags are decided on tens of
* millivolts: with ngspice's own, a timestep rejected across a sequencer event
* stopped the run at ff_hot ("time reversal in Icarus Shim VPI").
.options klu xtrtol=7
* A device whose terminals moved less than the tolerances since the last iteration
* keeps its last evaluation; ngspice's bypass is off by default.
.options bypass=1

.include array_fixture.spice

* BENCH FAULTS
* A leaking lead, 20 uA into ELEC2 from 20 us to 853 us. A failed calibration,
* 12 uA into channel 1's CAL through its SAR and ACAL after reset, and again
* through the ACAL of its CHECK up to the S5 opening at 845 us, as a lasting
* fault would be.
ileak 0 ELEC2 pwl(0 0 20u 0 21u 20u 853u 20u 854u 0)
ifail 0 xtop.cal1 pwl(0 0 135u 0 136u 12u 193u 12u 194u 0 820u 0 821u 12u 845.5u 12u 846u 0)

* CODES
* 4, 17, 31 and 9 on channels 0 to 3 from power-up.
vc0_0 C0_0S 0 0
vc0_1 C0_1S 0 0
vc0_2 C0_2S 0 pwl(0 0 15u {vddl})
vc0_3 C0_3S 0 0
vc0_4 C0_4S 0 0
vc1_0 C1_0S 0 pwl(0 0 15u {vddl})
vc1_1 C1_1S 0 0
vc1_2 C1_2S 0 0
vc1_3 C1_3S 0 0
vc1_4 C1_4S 0 pwl(0 0 15u {vddl})
vc2_0 C2_0S 0 pwl(0 0 15u {vddl})
vc2_1 C2_1S 0 pwl(0 0 15u {vddl})
vc2_2 C2_2S 0 pwl(0 0 15u {vddl})
vc2_3 C2_3S 0 pwl(0 0 15u {vddl})
vc2_4 C2_4S 0 pwl(0 0 15u {vddl})
vc3_0 C3_0S 0 pwl(0 0 15u {vddl})
vc3_1 C3_1S 0 0
vc3_2 C3_2S 0 0
vc3_3 C3_3S 0 pwl(0 0 15u {vddl})
vc3_4 C3_4S 0 0

* STIM
* Two 20-clock pulses on each channel at the 47-clock period, each channel's
* first as soon as it is READY. PRIME follows a rising STIM by 22.5 us.
vstim0 STM0S 0 pwl(0 0
+ 140u 0 140.005u {vddl} 240u {vddl} 240.005u 0
+ 375u 0 375.005u {vddl} 475u {vddl} 475.005u 0)
vstim1 STM1S 0 pwl(0 0
+ 195u 0 195.005u {vddl} 295u {vddl} 295.005u 0
+ 430u 0 430.005u {vddl} 530u {vddl} 530.005u 0)
vstim2 STM2S 0 pwl(0 0
+ 250u 0 250.005u {vddl} 350u {vddl} 350.005u 0
+ 485u 0 485.005u {vddl} 585u {vddl} 585.005u 0)
vstim3 STM3S 0 pwl(0 0
+ 305u 0 305.005u {vddl} 405u {vddl} 405.005u 0
+ 540u 0 540.005u {vddl} 640u {vddl} 640.005u 0)

* CHECK
* All four together once every pulse has ended; S5 opens at 845 us and the
* monitor is strobed in the last clock, at 850 us.
vchk0 CHK0S 0 pwl(0 0 800u 0 800.005u {vddl} 830u {vddl} 830.005u 0)
vchk1 CHK1S 0 pwl(0 0 800u 0 800.005u {vddl} 830u {vddl} 830.005u 0)
vchk2 CHK2S 0 pwl(0 0 800u 0 800.005u {vddl} 830u {vddl} 830.005u 0)
vchk3 CHK3S 0 pwl(0 0 800u 0 800.005u {vddl} 830u {vddl} 830.005u 0)

.control
save i(vsup) v(VDDL) v(EHI0) v(EHI1) v(EHI2) v(EHI3) v(ELO0) v(ELO1) v(ELO2) v(ELO3)
+ v(READY0) v(READY1) v(READY2) v(READY3)
tran 500n 882u uic

* WAVEFORMS FOR THE READINGS
* Flags are a word of fractions of VDDL: EHI[3:0] in bits 0 to 3, ELO[3:0] in bits 4 to 7.
let top = vecmax(v(VDDL))
let supply = i(vsup)
let flags = (v(EHI0) + 2 * v(EHI1) + 4 * v(EHI2) + 8 * v(EHI3)
+ + 16 * v(ELO0) + 32 * v(ELO1) + 64 * v(ELO2) + 128 * v(ELO3)) / top
let ready = (v(READY0) + 2 * v(READY1) + 4 * v(READY2) + 8 * v(READY3)) / top
set wr_vecnames
set wr_singlescale
wrdata monitor.txt supply flags ready
.endc
.end
