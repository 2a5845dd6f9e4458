lilstimtrim ncore hold: change of Mc's current over 200 us after S5 opens
.param vdd=3.3 vddl=1.8
.options reltol=1e-5 abstol=1e-13 vntol=1e-7

* SURROUNDINGS
* XN is held at the regulated drain voltage, and VBN comes from a unit-sized
* replica at the unit current. Switch gates swing rail to rail at VDD through
* 2 kOhm with 5 ns edges, as the level shifters drive them.
vsup VDD 0 {vdd}
iunit VDD VBN 6u
xreplica VBN VBN 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvbn VBN 0 1p
vxn XN 0 0.25
vmcs MCS 0 0
.param vmfg=1.6
vmfgs MFGS 0 pwl(0 {vmfg} {tswitch} {vmfg} {tswitch + 50n} {vdd / 2})
rmfg MFGS MFG 1k
cmfg MFG 0 4p

* SEQUENCE
* S5 opens alone at topen on a falling edge, then half a clock later Mf's bias
* turns off and CAL, which Mf's gate follows, leaves the ACAL point.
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
* Mf's gate where Mc sinks 0.5 and 9 uA with S5 closed.
save i(vmcs)
dc vmfgs 0.8 3 0.005
meas dc mfg_low when i(vmcs)=0.5u
meas dc mfg_high when i(vmcs)=9u
set point_low = $&mfg_low
set point_high = $&mfg_high

* HOLD AT EACH POINT
* The figure is printed under one name for both points, so the worst is judged.
foreach point $point_low $point_high
  alterparam vmfg = $point
  reset
  save i(vmcs) v(xncore.mcg)
  tran 10n 222u 0 50n
  meas tran mc_before find i(vmcs) at=19.9u
  meas tran mc_after find i(vmcs) at=220u
  meas tran mcg_before find v(xncore.mcg) at=19.9u
  meas tran mcg_after find v(xncore.mcg) at=220u
  let mc_ua = 1e6 * mc_before
  let mcg_change_mv = 1e3 * (mcg_after - mcg_before)
  let hold_error_na = 1e9 * abs(mc_after - mc_before)
  print mc_ua mcg_change_mv hold_error_na
end
.endc
.end
