lilstimtrim full-scale DAC currents into ELEC held at VMID
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8

.include core_fixture.spice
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
