lilstimtrim analog calibration loop through Mf and Mc, with Mc at the ends of its range
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8

* ACAL: both DACs on CAL, S5 closed, Mf biased, eq open. A bench current on
* CAL moves Mc across its range.
.include core_fixture.spice
.param pcode=31 ncode=25 pcal=1 ncal=1 hold=1 release=1 mfen=1 equal=0
rload ELEC VMID 5k
cload ELEC VMID 10p
.param itest=0
itest CAL 0 dc {itest}

* LOOP BREAK
* At Mf's gate, where CAL's own load does not change. Mc's current is read at
* MCS and its gate on the held node, both of which survive extraction.
xcore VDD 0 VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL MFG
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX LSTB LRST lilstimtrim_core
ccmp CMP 0 5f
vmcs MCS 0 0
lbrk CAL MFG 1e9
cinj MFG INJ 1
vinj INJ 0 dc 0 ac 1

.control
save all i(vmcs)
dc itest -8u 8u 0.05u
let mc = i(vmcs)
meas dc itest_high when mc=9u
meas dc itest_low when mc=0.5u
set point_high = $&itest_high
set point_low = $&itest_low

* Each end's figures are printed under one name, so the worst is judged.
foreach point $point_low $point_high
  alterparam itest = $point
  reset
  save all i(vmcs)
  op
  let mc_ua = 1e6 * i(vmcs)
  let cal_v = v(cal)
  print mc_ua cal_v

  ac dec 40 100 1g
  let mc_gm_us = 1e6 * real(i(vmcs)[0] / v(xcore.xch.xncore.mcg)[0])
  let gain = -v(cal) / v(mfg)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac f_unity when gain_db=0 fall=1
  meas ac phase_unity find phase at=f_unity
  let pm_deg = 180 + phase_unity
  print mc_gm_us pm_deg
end
.endc
.end
