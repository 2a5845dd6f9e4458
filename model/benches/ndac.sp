lilstimtrim nDAC current through nsteer's cascodes into ELEC and into CAL, every code
.param vdd=3.3

* SUPPLIES AND BIAS
vsup VDD 0 {vdd}
iref 0 IREF 5u
vmid VMID 0 {vdd/2}
xbias IREF VDD 0 VBP VBN VXP VXN VMID VWH VWL bias

* SCHEDULE
* One transient steps through every code in stairs of 5 us, read in their
* middles. Each code takes ELEC at VMID without and with the offset unit, CAL
* at VMID with the offset unit as the SAR sees it, then CAL without it at 9
* voltages from 0.3 to 3.4 V, each after a settling stair. The driver keeps
* the CAL points up to 0.2 V below VDD. DC sweeps of the kit's models fall
* back to gmin stepping at every point in ngspice's hsa mode, so held stairs
* are much the faster way to a DC table. Gear integration keeps an abrupt
* stair from ringing.
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.param stair=5u stairs=16
.func bit(c, k) {floor(c / 2**k) - 2 * floor(c / 2**(k + 1))}
bstair STAIR 0 v = floor(time / {stair} + 0.5)
bcode CODE 0 v = min(floor(v(STAIR) / {stairs}), 31)
bstep STEP 0 v = v(STAIR) - {stairs} * floor(v(STAIR) / {stairs})
rstair STAIR 0 1g
rcode CODE 0 1g
rstep STEP 0 1g

* OUTPUTS
* ELEC is held at VMID and CAL by the stair source, each read through its
* source. CAL's own voltage is read at the node. Mf's gate follows CAL as in
* the channel, with Mf's bias off.
velec ELEC VMID 0
bcal CALS 0 v = pwl(v(STEP), 0, {vdd/2}, 5, {vdd/2}, 6, 0.3, 7, 0.3, 8, 0.6, 9, 1.0, 10, 1.4,
+ 11, 1.8, 12, 2.2, 13, 2.6, 14, 3.0, 15, 3.4)
vcal CALS CALR 0
rcal CALR CAL 100
vmcs MCS 0 0

* SWITCH GATES
* Rail to rail through 1 kOhm, as the level shifters drive them. S5 is open,
* Mc's gate clamped and Mf's bias off. CAL's eq and mux switches are open, and
* the comparator's input node sits at VMID, as its reset holds it.
bn0 N0S 0 v = {vdd} * bit(v(CODE), 0)
bn1 N1S 0 v = {vdd} * bit(v(CODE), 1)
bn2 N2S 0 v = {vdd} * bit(v(CODE), 2)
bn3 N3S 0 v = {vdd} * bit(v(CODE), 3)
bn4 N4S 0 v = {vdd} * bit(v(CODE), 4)
bof OFS 0 v = {vdd} * (v(STEP) > 1.5 && v(STEP) < 5.5 ? 1 : 0)
bne NES 0 v = {vdd} * (v(STEP) < 3.5 ? 1 : 0)
bnc NCS 0 v = {vdd} * (v(STEP) > 3.5 ? 1 : 0)
rn0 N0S N0 1k
rn1 N1S N1 1k
rn2 N2S N2 1k
rn3 N3S N3 1k
rn4 N4S N4 1k
rof OFS OF 1k
rne NES NE 1k
rnc NCS NC 1k
bneb NEB 0 v = {vdd} - v(NE)
bncb NCB 0 v = {vdd} - v(NC)
vs5 S5 0 0
vs5b S5B 0 {vdd}
vmcrb MCRB 0 {vdd}
vmfe MFE 0 0
veq EQ 0 0
veqb EQB 0 {vdd}
vmux MUX 0 0
vmuxb MUXB 0 {vdd}

* DRIVER
xncore VDD 0 VBN XN MCS CAL N0 N1 N2 N3 N4 OF S5 S5B MCRB MFE ncore
xnsteer VDD 0 XN GAN ELEC CAL NE NEB NC NCB VMID VMID EQ EQB MUX MUXB nsteer
xotan VXN XN GAN IREF VDD 0 ota_n

.control
set wr_vecnames
set wr_singlescale
save i(velec) i(vcal) v(CAL) v(CODE) v(STEP) v(VBN) v(VXN)
tran 5u 2.56m 0 1u
linearize i(velec) i(vcal) v(CAL) v(CODE) v(STEP) v(VBN) v(VXN)
wrdata ndac.txt v(CODE) v(STEP) i(velec) v(CAL) i(vcal) v(VBN) v(VXN)
.endc
.end
