lilstimtrim regulated-cascode loop gain of both drivers at codes 1 and 31
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8

.include core_fixture.spice
rload ELEC VMID 5k
cload ELEC VMID 10p

* LOOP BREAKS
* Each loop is broken at its booster's sense input, a gate, where the DAC's
* regulated node sees almost no change of load.
xcore VDD 0 VDDL IREF VMID ELEC MCS CMP XP XPS XN XNS CAL CAL
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX LSTB LRST lilstimtrim_core
ccmp CMP 0 5f
vmcs MCS 0 0
lbrkp XP XPS 1e9
cinjp XPS INJP 1
vinjp INJP 0 dc 0 ac {pelec}
lbrkn XN XNS 1e9
cinjn XNS INJN 1
vinjn INJN 0 dc 0 ac {nelec}

.control
* Each code's margin is printed under the row's name, so the worst one is judged.
* Each loop's gain and phase go to loop_p_CODE.txt and loop_n_CODE.txt.
set wr_vecnames
set wr_singlescale
foreach code 1 31
  alterparam pcode = $code
  alterparam pelec = 1
  alterparam ncode = 0
  alterparam nelec = 0
  reset
  ac dec 40 100 1g
  let gain = -v(xp) / v(xps)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac f_unity_p when gain_db=0 fall=1
  meas ac phase_unity_p find phase at=f_unity_p
  let pm_p_deg = 180 + phase_unity_p
  print pm_p_deg
  wrdata loop_p_{$code}.txt gain_db phase

  alterparam pcode = 0
  alterparam pelec = 0
  alterparam ncode = $code
  alterparam nelec = 1
  reset
  ac dec 40 100 1g
  let gain = -v(xn) / v(xns)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac f_unity_n when gain_db=0 fall=1
  meas ac phase_unity_n find phase at=f_unity_n
  let pm_n_deg = 180 + phase_unity_n
  print pm_n_deg
  wrdata loop_n_{$code}.txt gain_db phase
end
.endc
.end
