lilstimtrim output settling of both phases at code 31
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8
* ngspice drops trtol to 1 for the whole circuit once XSPICE devices are present,
* which nearly doubles the timepoints of this deck. xtrtol keeps its default of 7.
.options klu xtrtol=7
* A device whose terminals moved less than the tolerances since the last iteration
* keeps its last evaluation; ngspice's bypass is off by default.
.options bypass=1

.include channel_fixture.spice

* CODE 31 from power-up, one 10-clock pulse after READY
vc0 C0S 0 pwl(0 0 15u {vddl})
vc1 C1S 0 pwl(0 0 15u {vddl})
vc2 C2S 0 pwl(0 0 15u {vddl})
vc3 C3S 0 pwl(0 0 15u {vddl})
vc4 C4S 0 pwl(0 0 15u {vddl})
vstims STIMS 0 pwl(0 0 150u 0 150.005u {vddl} 200u {vddl} 200.005u 0)
vchks CHKS 0 0

.control
save i(vload) v(xtop.xcore.xch.pe) v(xtop.xcore.xch.ne) v(VDD)
tran 10n 320u 0 20n

* PHASE EDGES
meas tran p_start when v(xtop.xcore.xch.pe)=1.5 rise=1
meas tran p_end when v(xtop.xcore.xch.pe)=1.5 fall=1
meas tran n_start when v(xtop.xcore.xch.ne)=1.5 rise=1
meas tran n_end when v(xtop.xcore.xch.ne)=1.5 fall=1
let p_final_at = p_end - 0.5u
let n_final_at = n_end - 0.5u
meas tran p_final find i(vload) at=$&p_final_at
meas tran n_final find i(vload) at=$&n_final_at

* LAST TIME OUTSIDE 1% IN EACH PHASE
let current = i(vload)
let p_window = (time gt p_start) * (time lt p_final_at)
let p_outside = p_window * (abs(current - p_final) gt 0.01 * abs(p_final))
let settle_p_us = 1e6 * (vecmax(p_outside * time) - p_start)
let n_window = (time gt n_start) * (time lt n_final_at)
let n_outside = n_window * (abs(current - n_final) gt 0.01 * abs(n_final))
let settle_n_us = 1e6 * (vecmax(n_outside * time) - n_start)
print settle_p_us settle_n_us
let anodic_ua = 1e6 * p_final
let cathodic_ua = -1e6 * n_final
print anodic_ua cathodic_ua
.endc
.end
