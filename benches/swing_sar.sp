lilstimtrim trims that the SAR finds at codes 22 and 28 at one temperature
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8 temp_run=85
.csparam temp_run={temp_run}
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
* ngspice drops trtol to 1 for the whole circuit once XSPICE devices are present,
* which nearly doubles the timepoints of this deck. xtrtol keeps its default of 7.
.options klu xtrtol=7
* A device whose terminals moved less than the tolerances since the last iteration
* keeps its last evaluation; ngspice's bypass is off by default.
.options bypass=1

.include channel_fixture.spice

* CODE 22 from power-up, 28 from 155 us
vc0 C0S 0 0
vc1 C1S 0 pwl(0 0 15u {vddl} 155u {vddl} 155.005u 0)
vc2 C2S 0 pwl(0 0 15u {vddl})
vc3 C3S 0 pwl(0 0 155u 0 155.005u {vddl})
vc4 C4S 0 pwl(0 0 15u {vddl})
vstims STIMS 0 0
vchks CHKS 0 0

.control
* The run's own temperature, not the corner's, so that a trim found here can
* be held into a run at another temperature.
option temp=$&temp_run
save v(READY) v(VDDL) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4)
tran 500n 280u

let ready = v(READY) / vecmax(v(VDDL))
let trim = (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3) + 16 * v(TRIM4)) / vecmax(v(VDDL))
set wr_vecnames
set wr_singlescale
wrdata trims.txt ready trim
.endc
.end
