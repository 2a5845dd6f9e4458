lilstimtrim code-31 output current against ELEC voltage
.include ../spice/lilstimtrim.spice
.param vdd=3.0 vddl=1.8

* ELEC is held on stairs of 20 mV and read at the end of each stair, because a
* DC sweep of the kit's models falls back to gmin stepping at every point in
* ngspice's hsa mode. Gear integration keeps the stair edges from ringing.
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

.include core_fixture.spice

xcore VDD 0 VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL CAL
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX LSTB LRST lilstimtrim_core
ccmp CMP 0 5f
vmcs MCS 0 0

* ELEC STAIRS
* 0.4 V up to VDD - 0.4 V in 20 mV steps. Each step takes 50 ns at the middle
* of its stair, so stair k is read settled at k stairs.
.param stair=2u first=0.4 step=0.02
.param stairs={floor((vdd - 0.4 - first) / step + 0.5)}
bstair STAIR 0 v = min(floor(time / {stair})
+ + min(max((time / {stair} - floor(time / {stair}) - 0.5) * {stair / 50n}, 0), 1), {stairs})
rstair STAIR 0 1g
belec ELECS 0 v = {first} + {step} * v(STAIR)
velec ELEC ELECS 0

* Stair length, run length, and the stairs at 0.5 V, VDD - 0.5 V and VDD / 2
.csparam stair={stair} span={stair * (stairs + 0.25)} bottom={floor((0.5 - first) / step + 0.5)}
.csparam top={floor((vdd - 0.5 - first) / step + 0.5)} middle={floor((vdd / 2 - first) / step + 0.5)}

.control
save i(velec) v(ELEC)

* ANODIC
alterparam pcode=31
alterparam pelec=1
reset
tran $&stair $&span 0 100n
linearize i(velec) v(ELEC)
let current = i(velec)
let p_mid = current[middle]
let p_dev = abs(current[bottom, top] - p_mid)
let pdac_dev_pct = 100 * vecmax(p_dev) / abs(p_mid)
print v(ELEC)[bottom] v(ELEC)[middle] v(ELEC)[top] p_mid
print pdac_dev_pct

* CATHODIC
alterparam pcode=0
alterparam pelec=0
alterparam ncode=31
alterparam nelec=1
reset
tran $&stair $&span 0 100n
linearize i(velec) v(ELEC)
let current = i(velec)
let n_mid = current[middle]
let n_dev = abs(current[bottom, top] - n_mid)
let ndac_dev_pct = 100 * vecmax(n_dev) / abs(n_mid)
print v(ELEC)[bottom] v(ELEC)[middle] v(ELEC)[top] n_mid
print ndac_dev_pct
.endc
.end
