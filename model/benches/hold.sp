lilstimtrim S5's step and the droop of Mc's gate, Mc at 0.5 and 9 uA, ncore alone
.param vdd=3.3
.param vbn=1.04 vxn=0.25

* SURROUNDINGS
* As the core's hold bench, with VBN and XN at the voltages that the bias
* block gives at this corner, which the driver passes in. Switch gates swing
* rail to rail at VDD through 2 kOhm with 5 ns edges.
vsup VDD 0 {vdd}
vvbn VBN 0 {vbn}
vxn XN 0 {vxn}
vmcs MCS 0 0
.param vmfg=1.6
vmfgs MFGS 0 pwl(0 {vmfg} {tswitch} {vmfg} {tswitch + 50n} {vdd / 2})
rmfg MFGS MFG 1k
cmfg MFG 0 4p

* SEQUENCE
* S5 opens alone at topen on a falling edge, then half a clock later Mf's bias
* turns off and CAL, which Mf's gate follows, goes to VMID.
.param topen=20u tswitch=22.5u
vs5s S5S 0 pwl(0 {vdd} {topen} {vdd} {topen + 5n} 0)
vs5bs S5BS 0 pwl(0 0 {topen} 0 {topen + 5n} {vdd})
vmfes MFES 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch + 5n} 0)
rs5 S5S S5 2k
rs5b S5BS S5B 2k
rmfe MFES MFE 2k
rmcrb MCRB 0 2k
rn0 N0 0 2k
rn1 N1 0 2k
rn2 N2 0 2k
rn3 N3 0 2k
rn4 N4 0 2k
rof OF 0 2k

xncore VDD 0 VBN XN MCS MFG N0 N1 N2 N3 N4 OF S5 S5B MCRB MFE ncore

.control

* ACAL POINTS
save i(vmcs)
dc vmfgs 0.8 3 0.005
meas dc mfg_low when i(vmcs)=0.5u
meas dc mfg_high when i(vmcs)=9u
set point_low = $&mfg_low
set point_high = $&mfg_high

* HOLD AT EACH POINT
* The driver reads the step 6 us after S5 opens, after the second switching,
* and the droop from there to 200 us after the opening.
set wr_vecnames
set wr_singlescale
alterparam vmfg = $point_low
reset
save i(vmcs) v(xncore.mcg)
tran 10n 222u 0 50n
wrdata hold_low.txt i(vmcs) v(xncore.mcg)

alterparam vmfg = $point_high
reset
save i(vmcs) v(xncore.mcg)
tran 10n 222u 0 50n
wrdata hold_high.txt i(vmcs) v(xncore.mcg)
.endc
.end
