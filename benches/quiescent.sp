lilstimtrim supply current with outputs idle
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8
* The residual benches' tolerances: at ngspice's own, a timestep rejected after the
* sequencer had moved on stopped the run with a time reversal in the Icarus shim.
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
* ngspice drops trtol to 1 for the whole circuit once XSPICE devices are present,
* which nearly doubles the timepoints of this deck. xtrtol keeps its default of 7.
.options klu xtrtol=7

.include channel_fixture.spice

* CODE 17, calibrated from reset, then idle
vc0 C0S 0 pwl(0 0 15u {vddl})
vc1 C1S 0 0
vc2 C2S 0 0
vc3 C3S 0 0
vc4 C4S 0 pwl(0 0 15u {vddl})
vstims STIMS 0 0
vchks CHKS 0 0

.control
save i(vsup) v(READY)
tran 500n 180u
meas tran ready_idle find v(READY) at=150u
meas tran supply avg i(vsup) from=155u to=175u
let iq_ua = -1e6 * supply
print iq_ua
.endc
.end
