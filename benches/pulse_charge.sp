lilstimtrim net charge of biphasic pulses at anodic codes 4 and 31
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
* ngspice drops trtol to 1 for the whole circuit once XSPICE devices are present,
* which nearly doubles the timepoints of this deck. xtrtol keeps its default of 7.
.options klu xtrtol=7
* A device whose terminals moved less than the tolerances since the last iteration
* keeps its last evaluation; ngspice's bypass is off by default.
.options bypass=1

.include channel_fixture.spice

* CODE 4 until 420 us, then 31
vc0 C0S 0 pwl(0 0 420u 0 420.005u {vddl})
vc1 C1S 0 pwl(0 0 420u 0 420.005u {vddl})
vc2 C2S 0 pwl(0 0 15u {vddl})
vc3 C3S 0 pwl(0 0 420u 0 420.005u {vddl})
vc4 C4S 0 pwl(0 0 420u 0 420.005u {vddl})
* STIM for 20 clocks after each READY
vstims STIMS 0 pwl(0 0 150u 0 150.005u {vddl} 250u {vddl} 250.005u 0
+ 530u 0 530.005u {vddl} 630u {vddl} 630.005u 0)
vchks CHKS 0 0

.control
save i(vload) v(CLK) v(READY) v(xtop.CAL) i(vmcs)
tran 500n 810u

* WAVEFORMS FOR THE READINGS
* CAL and Mc's current serve the datasheet's calibration plot only.
let load = i(vload)
let clock = v(CLK)
let ready = v(READY)
let cal = v(xtop.CAL)
let mc = i(vmcs)
set wr_vecnames
set wr_singlescale
wrdata pulses.txt load clock ready cal mc
.endc
.end
