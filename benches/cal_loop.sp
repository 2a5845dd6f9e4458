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
* SEARCH FOR EACH END
* Mc sinks what the bench current leaves of the DAC imbalance, so its current
* falls about one for one as the bench current rises. A secant search started
* from that slope lands on each end within one or two operating points. Values
* pass between points as variables of six digits, about 1 pA here, so the
* search stops within 10 pA. The bench current stays inside -8 to 8 uA, and a
* search that has not landed after six points ends the run without figures.
save i(vmcs) v(cal)
op
let mc_start = i(vmcs)
set mc_start = $&mc_start

* Each end's figures are printed under one name, so the worst is judged.
foreach target 0.5e-6 9e-6
  set x_old = 0
  let f_start = $mc_start - $target
  set f_old = $&f_start
  set x_new = $&f_start
  set landed = 0
  repeat 6
    alterparam itest = $x_new
    reset
    save i(vmcs) v(cal)
    op
    let f_new = i(vmcs) - $target
    if abs(f_new) < 10e-12
      set landed = 1
      break
    end
    let x_next = $x_new - f_new * ($x_new - ($x_old)) / (f_new - ($f_old))
    if x_next > 8e-6
      let x_next = 8e-6
    end
    if x_next < -8e-6
      let x_next = -8e-6
    end
    set x_old = $x_new
    set f_old = $&f_new
    set x_new = $&x_next
  end
  if $landed = 0
    echo "cal_loop: no point with Mc at $target A within -8 to 8 uA"
    quit 1
  end

  let mc_ua = 1e6 * i(vmcs)
  let cal_v = v(cal)
  print mc_ua cal_v

  save i(vmcs) v(cal) v(mfg) v(xcore.xch.xncore.mcg)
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
