lilstimtrim anodic current at code 31 into ELEC held at VMID
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8

.include core_fixture.spice
.param pcode=31 pelec=1

xcore VDD 0 VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL CAL
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX LSTB LRST lilstimtrim_core
ccmp CMP 0 5f
vmcs MCS 0 0
velec ELEC VMID 0

.control
save i(velec)
op
let anodic_ua = 1e6 * i(velec)
print anodic_ua
.endc
.end
