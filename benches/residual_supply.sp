lilstimtrim residual at code 31 with a supply step after the hold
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

* SUPPLY STEP
* 0.3 V over 20 us, inside the supply range: up from 3.0 V, down from the upper corners.
* S5 opens on a falling clock edge near 195 us, and the step must start 55 to 65 us after it.
.param vdd_step={vdd > 3.15 ? -0.3 : 0.3} t_step=255u
.csparam step_start={t_step}

* CODE 31 from power-up, one CHECK after READY
vc0 C0S 0 pwl(0 0 15u {vddl})
vc1 C1S 0 pwl(0 0 15u {vddl})
vc2 C2S 0 pwl(0 0 15u {vddl})
vc3 C3S 0 pwl(0 0 15u {vddl})
vc4 C4S 0 pwl(0 0 15u {vddl})
vstims STIMS 0 0
vchks CHKS 0 pwl(0 0 150u 0 150.005u {vddl})

.control
save v(xtop.xcore.xch.s5) i(vload) v(VDDL) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4)
+ i(vmcs)
+ @m.xtop.xcore.xch.xpdac.xmce.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xtop.xcore.xch.xnsteer.xmce.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 500n 410u

* WAVEFORMS FOR THE READING
let s5 = v(xtop.xcore.xch.s5)
let load = i(vload)
let mc = i(vmcs)
let source = @m.xtop.xcore.xch.xpdac.xmce.msky130_fd_pr__pfet_g5v0d10v5[id]
let sink = @m.xtop.xcore.xch.xnsteer.xmce.msky130_fd_pr__nfet_g5v0d10v5[id]
let trim = (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3) + 16 * v(TRIM4)) / vecmax(v(VDDL))

* STEP AGAINST THE OPENING
* S5's first fall through half its swing after CHECK, as the reading finds it. A step outside
* 55 to 65 us after it leaves no readings, so the run fails.
let half = vecmax(s5) / 2
meas tran opening when v(xtop.xcore.xch.s5)=$&half fall=1 from=150u
let step_delay_us = 1e6 * (step_start - opening)
print step_delay_us
if step_delay_us < 55
  echo "residual_supply: the supply step starts less than 55 us after S5 opens"
  quit 1
end
if step_delay_us > 65
  echo "residual_supply: the supply step starts more than 65 us after S5 opens"
  quit 1
end

* EACH DAC BEFORE THE STEP AND AT THE READING
let reading = opening + 200u
meas tran source_before find source at=$&step_start
meas tran sink_before find sink at=$&step_start
meas tran source_after find source at=$&reading
meas tran sink_after find sink at=$&reading
let source_before_ua = 1e6 * abs(source_before)
let sink_before_ua = 1e6 * abs(sink_before)
let source_change_na = 1e9 * (abs(source_after) - abs(source_before))
let sink_change_na = 1e9 * (abs(sink_after) - abs(sink_before))
print source_before_ua sink_before_ua source_change_na sink_change_na

set wr_vecnames
set wr_singlescale
wrdata readings.txt s5 load mc source sink trim
.endc
.end
