lilstimtrim4 residuals after reset and crosstalk from one channel's SAR and pulses
.include ../spice/lilstimtrim4.spice
.param vdd=3.3 vddl=1.8
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
* ngspice drops trtol to 1 for the whole circuit once XSPICE devices are present,
* which nearly doubles the timepoints of this deck. xtrtol keeps its default of 7.
.options klu xtrtol=7
* No bypass: with it this deck ran more than 91 minutes a corner in CI, against
* 73 to 97 without.

.include array_fixture.spice

* CODES
* From power-up 4, 17, 31 and 9 on channels 0 to 3. Channel 0 takes 31 at 390 us,
* after its first CHECK.
vc0_0 C0_0S 0 pwl(0 0 390u 0 390.005u {vddl})
vc0_1 C0_1S 0 pwl(0 0 390u 0 390.005u {vddl})
vc0_2 C0_2S 0 pwl(0 0 15u {vddl})
vc0_3 C0_3S 0 pwl(0 0 390u 0 390.005u {vddl})
vc0_4 C0_4S 0 pwl(0 0 390u 0 390.005u {vddl})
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

* CHECK
* Each channel checks once after its READY, and its residual is read 200 us after
* its S5 opens. Channels 1 to 3 then check again and again, so that their holds
* fall 0 to 3 clocks after channel 0's PRIME, GAP and CATHODIC edges: S5 opens
* 45 us after a CHECK rises.
vchk0 CHK0S 0 pwl(0 0
+ 140u 0 140.005u {vddl} 390u {vddl} 390.005u 0)
vchk1 CHK1S 0 pwl(0 0
+ 195u 0 195.005u {vddl} 445u {vddl} 445.005u 0
+ 510u 0 510.005u {vddl} 610u {vddl} 610.005u 0
+ 615u 0 615.005u {vddl} 645u {vddl} 645.005u 0
+ 650u 0 650.005u {vddl} 750u {vddl} 750.005u 0
+ 755u 0 755.005u {vddl} 860u {vddl} 860.005u 0
+ 865u 0 865.005u {vddl} 990u {vddl} 990.005u 0)
vchk2 CHK2S 0 pwl(0 0
+ 250u 0 250.005u {vddl} 500u {vddl} 500.005u 0
+ 515u 0 515.005u {vddl} 615u {vddl} 615.005u 0
+ 620u 0 620.005u {vddl} 650u {vddl} 650.005u 0
+ 655u 0 655.005u {vddl} 755u {vddl} 755.005u 0
+ 760u 0 760.005u {vddl} 870u {vddl} 870.005u 0
+ 875u 0 875.005u {vddl} 995u {vddl} 995.005u 0)
vchk3 CHK3S 0 pwl(0 0
+ 305u 0 305.005u {vddl} 555u {vddl} 555.005u 0
+ 625u 0 625.005u {vddl} 875u {vddl} 875.005u 0
+ 880u 0 880.005u {vddl} 1000u {vddl} 1000.005u 0)

* STIM
* Two 20-clock pulses on channel 0 at code 31 at the 47-clock period, while the
* others check. PRIME follows a rising STIM by 22.5 us.
vstim0 STM0S 0 pwl(0 0
+ 530u 0 530.005u {vddl} 630u {vddl} 630.005u 0
+ 765u 0 765.005u {vddl} 865u {vddl} 865.005u 0)
vstim1 STM1S 0 0
vstim2 STM2S 0 0
vstim3 STM3S 0 0

.control
save i(vload0) i(vload1) i(vload2) i(vload3) i(vmcs0) i(vmcs1) i(vmcs2) i(vmcs3)
+ v(xtop.xch0.s5) v(xtop.xch1.s5) v(xtop.xch2.s5) v(xtop.xch3.s5)
+ v(xtop.l0pe) v(xtop.l0ne) v(xtop.l1pe) v(xtop.l2pe) v(xtop.l3pe)
+ v(VDDL)
+ v(TRIM0_0) v(TRIM0_1) v(TRIM0_2) v(TRIM0_3) v(TRIM0_4)
+ v(TRIM1_0) v(TRIM1_1) v(TRIM1_2) v(TRIM1_3) v(TRIM1_4)
+ v(TRIM2_0) v(TRIM2_1) v(TRIM2_2) v(TRIM2_3) v(TRIM2_4)
+ v(TRIM3_0) v(TRIM3_1) v(TRIM3_2) v(TRIM3_3) v(TRIM3_4)
tran 500n 1025u uic

* WAVEFORMS FOR THE READINGS
* Logic levels are written as fractions of VDDL.
let top = vecmax(v(VDDL))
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
let trim0 = (v(TRIM0_0) + 2 * v(TRIM0_1) + 4 * v(TRIM0_2) + 8 * v(TRIM0_3) + 16 * v(TRIM0_4)) / top
let trim1 = (v(TRIM1_0) + 2 * v(TRIM1_1) + 4 * v(TRIM1_2) + 8 * v(TRIM1_3) + 16 * v(TRIM1_4)) / top
let trim2 = (v(TRIM2_0) + 2 * v(TRIM2_1) + 4 * v(TRIM2_2) + 8 * v(TRIM2_3) + 16 * v(TRIM2_4)) / top
let trim3 = (v(TRIM3_0) + 2 * v(TRIM3_1) + 4 * v(TRIM3_2) + 8 * v(TRIM3_3) + 16 * v(TRIM3_4)) / top
set wr_vecnames
set wr_singlescale
wrdata array.txt load0 load1 load2 load3 mc0 mc1 mc2 mc3 s5_0 s5_1 s5_2 s5_3
+ elec0 elec1 elec2 elec3 sink0 trim0 trim1 trim2 trim3
.endc
.end
