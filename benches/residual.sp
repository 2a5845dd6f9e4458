lilstimtrim residual after calibration at anodic codes 4, 17 and 31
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

* CODE 4 until 405 us, 17 until 780 us, then 31
vc0 C0S 0 pwl(0 0 405u 0 405.005u {vddl})
vc1 C1S 0 pwl(0 0 780u 0 780.005u {vddl})
vc2 C2S 0 pwl(0 0 15u {vddl} 405u {vddl} 405.005u 0 780u 0 780.005u {vddl})
vc3 C3S 0 pwl(0 0 780u 0 780.005u {vddl})
vc4 C4S 0 pwl(0 0 405u 0 405.005u {vddl})
vstims STIMS 0 0
* CHECK after each READY
vchks CHKS 0 pwl(0 0 150u 0 150.005u {vddl} 400u {vddl} 400.005u 0
+ 525u 0 525.005u {vddl} 775u {vddl} 775.005u 0 900u 0 900.005u {vddl})

.control
save v(xtop.xcore.xch.s5) i(vload) v(VDDL) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4)
+ i(vmcs)
+ @m.xtop.xcore.xch.xpdac.xmce.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xtop.xcore.xch.xnsteer.xmce.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 500n 1150u

* WAVEFORMS FOR THE READINGS
* The load's own current, Mc's drain current and each DAC's ELEC cascode current.
let s5 = v(xtop.xcore.xch.s5)
let load = i(vload)
let mc = i(vmcs)
let source = @m.xtop.xcore.xch.xpdac.xmce.msky130_fd_pr__pfet_g5v0d10v5[id]
let sink = @m.xtop.xcore.xch.xnsteer.xmce.msky130_fd_pr__nfet_g5v0d10v5[id]
let trim = (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3) + 16 * v(TRIM4)) / vecmax(v(VDDL))
set wr_vecnames
set wr_singlescale
wrdata readings.txt s5 load mc source sink trim
.endc
.end
