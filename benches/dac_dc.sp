lilstimtrim full-scale DAC currents into ELEC held at VMID
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8

.include core_fixture.spice

xcore VDD 0 VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL CAL
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LSTB lilstimtrim_core
ccmp CMP 0 5f
vmcs MCS 0 0
velec ELEC VMID 0

.control
alterparam pcode=31
alterparam pelec=1
reset
op
let anodic_ua = 1e6 * i(velec)
print anodic_ua
alterparam pcode=0
alterparam pelec=0
alterparam ncode=31
alterparam nelec=1
reset
op
let cathodic_ua = -1e6 * i(velec)
print cathodic_ua
.endc
.end
