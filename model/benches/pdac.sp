lilstimtrim pDAC current into ELEC at VMID and into CAL against CAL's voltage, every code
.param vdd=3.3

* SUPPLIES AND BIAS
vsup VDD 0 {vdd}
iref 0 IREF 5u
vmid VMID 0 {vdd/2}
xbias IREF VDD 0 VBP VBN VXP VXN VMID VWH VWL bias

* SCHEDULE
* One transient steps through every code in stairs of 5 us, read in their
* middles: a settling stair, ELEC at VMID, a settling stair, then CAL at 9
* voltages from 0.3 to 3.4 V. The driver keeps those up to 0.2 V below VDD.
* The kit's models fall back to gmin stepping at every point of a DC sweep in
* ngspice's hsa mode, so held stairs are much the faster way to a DC table.
* Gear integration keeps an abrupt stair from ringing.
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.param stair=5u stairs=12
.func bit(c, k) {floor(c / 2**k) - 2 * floor(c / 2**(k + 1))}
bstair STAIR 0 v = floor(time / {stair} + 0.5)
bcode CODE 0 v = min(floor(v(STAIR) / {stairs}), 31)
bstep STEP 0 v = v(STAIR) - {stairs} * floor(v(STAIR) / {stairs})
rstair STAIR 0 1g
rcode CODE 0 1g
rstep STEP 0 1g

* OUTPUTS
* ELEC is held at VMID and CAL by the stair source, each read through its
* source. CAL's own voltage is read at the node.
velec ELEC VMID 0
bcal CALS 0 v = pwl(v(STEP), 0, 0.3, 3, 0.3, 4, 0.6, 5, 1.0, 6, 1.4, 7, 1.8, 8, 2.2, 9, 2.6, 10, 3.0, 11, 3.4)
vcal CALS CALR 0
rcal CALR CAL 100

* SWITCH GATES
* Rail to rail through 1 kOhm, as the level shifters drive them.
bp0 P0BS 0 v = {vdd} * (1 - bit(v(CODE), 0))
bp1 P1BS 0 v = {vdd} * (1 - bit(v(CODE), 1))
bp2 P2BS 0 v = {vdd} * (1 - bit(v(CODE), 2))
bp3 P3BS 0 v = {vdd} * (1 - bit(v(CODE), 3))
bp4 P4BS 0 v = {vdd} * (1 - bit(v(CODE), 4))
bpe PES 0 v = {vdd} * (v(STEP) < 1.5 ? 1 : 0)
bpc PCS 0 v = {vdd} * (v(STEP) > 1.5 ? 1 : 0)
rp0 P0BS P0B 1k
rp1 P1BS P1B 1k
rp2 P2BS P2B 1k
rp3 P3BS P3B 1k
rp4 P4BS P4B 1k
rpe PES PE 1k
rpc PCS PC 1k
bpeb PEB 0 v = {vdd} - v(PE)
bpcb PCB 0 v = {vdd} - v(PC)
rp0t P0 0 1g
rp1t P1 0 1g
rp2t P2 0 1g
rp3t P3 0 1g
rp4t P4 0 1g

* DRIVER
xpdac VDD 0 VBP XP GAP ELEC CAL P0 P1 P2 P3 P4 P0B P1B P2B P3B P4B PE PEB PC PCB pdac
xotap VXP XP GAP IREF VDD 0 ota_p

.control
set wr_vecnames
set wr_singlescale
save i(velec) i(vcal) v(CAL) v(CODE) v(STEP)
tran 5u 1.92m 0 1u
linearize i(velec) i(vcal) v(CAL) v(CODE) v(STEP)
wrdata pdac.txt v(CODE) v(STEP) i(velec) v(CAL) i(vcal)
.endc
.end
