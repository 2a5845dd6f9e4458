lilstimtrim code-31 output current against ELEC voltage
.include ../spice/lilstimtrim.spice
.param vdd=3.0 vddl=1.8

.include core_fixture.spice

xcore VDD 0 VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL CAL
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX LSTB LRST lilstimtrim_core
ccmp CMP 0 5f
vmcs MCS 0 0
velec ELEC 0 0

.control
save i(velec) v(VDD)

* ANODIC
alterparam pcode=31
alterparam pelec=1
reset
dc velec 0.4 3.2 0.02
let p_top = v(VDD)[0] - 0.5
let p_middle = v(VDD)[0] / 2
meas dc p_mid find i(velec) at=$&p_middle
meas dc p_high max i(velec) from=0.5 to=$&p_top
meas dc p_low min i(velec) from=0.5 to=$&p_top
let pdac_dev_pct = 100 * abs(p_high - p_mid) / abs(p_mid)
if abs(p_low - p_mid) > abs(p_high - p_mid)
  let pdac_dev_pct = 100 * abs(p_low - p_mid) / abs(p_mid)
end
print pdac_dev_pct

* CATHODIC
alterparam pcode=0
alterparam pelec=0
alterparam ncode=31
alterparam nelec=1
reset
dc velec 0.4 3.2 0.02
let n_top = v(VDD)[0] - 0.5
let n_middle = v(VDD)[0] / 2
meas dc n_mid find i(velec) at=$&n_middle
meas dc n_high max i(velec) from=0.5 to=$&n_top
meas dc n_low min i(velec) from=0.5 to=$&n_top
let ndac_dev_pct = 100 * abs(n_high - n_mid) / abs(n_mid)
if abs(n_low - n_mid) > abs(n_high - n_mid)
  let ndac_dev_pct = 100 * abs(n_low - n_mid) / abs(n_mid)
end
print ndac_dev_pct
.endc
.end
