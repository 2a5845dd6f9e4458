lilstimtrim electrode monitor window edges
.param vdd=3.3 vddl=1.8

* SOLVER
* KLU runs these trials in about three quarters of the default solver's time.
* The direct Newton attempt at each trial's operating point never converges
* here, so noopiter goes straight to gmin stepping.
.option klu noopiter

* SUPPLIES AND REFERENCE
vsup VDD 0 {vdd}
vlogic VDDL 0 {vddl}
iref 0 IREF 5u
vmids VMIDS 0 {vdd/2}
rmid VMIDS VMID 100

* BIAS
xbias IREF VDD 0 VBP VBN VXP VXN VMID VWH VWL bias
xsense VDDL SAFE VDD 0 vddl_sense

* STROBE
* One period of the 200 kHz VDDL clock through the strobe's level shifter,
* rising 0.2 us into each trial.
vstbs STBS 0 pulse(0 {vddl} 0.2u 5n 5n 4.995u 10u)
rstb STBS LSTB 1k
xls LSTB SAFE STB STBB VDD VDDL 0 lshift

* DECISION STEPS
* Breakpoints every 3.6 ns for 202 ns from the strobe's rise hold every step
* of the decision under 2 ns, because ngspice restarts at a tenth of the gap
* after a breakpoint and at most doubles the step. The slowest decision, near
* the edge at ss_cold, takes about 175 ns. A 10 ns step passes over the
* kickback's settling inside the integration and moves the edges by up to
* 5 mV. The hold up to the read takes long steps.
vgrid GRID 0 pulse(0 1 0.2u 3.6n 3.6n 3.6n 14.4n 14)

* ELECTRODE
* Held at VMID plus vel behind the load's 5 kOhm and 10 pF.
vel ELS VMID dc 0
rel ELS ELEC 5k
cel ELEC VMID 10p

* MONITOR
xemon ELEC VWH VWL STB STBB ABOVE BELOW VDD VDDL 0 emon
cabove ABOVE 0 20f
cbelow BELOW 0 20f

.control
save v(ABOVE) v(BELOW) v(VDDL) v(VMID) v(VWH) v(VWL) v(ELEC) i(vmids) @m.xbias.xmpc8.msky130_fd_pr__pfet_g5v0d10v5[id]

* REFERENCE CURRENTS AND KICKBACK
* A trial at VMID, idle before the strobe and kicked after it. The window
* reference's supply current is its p cascode's.
alter vel dc = 0
tran 2n 2.7u 0 200n
let above_mid = v(VWH) - v(VMID)
let below_mid = v(VMID) - v(VWL)
let elec_mid = v(ELEC) - v(VMID)
meas tran vmid_a avg i(vmids) from=0.05u to=0.19u
meas tran wref_a avg @m.xbias.xmpc8.msky130_fd_pr__pfet_g5v0d10v5[id] from=0.05u to=0.19u
meas tran vwh avg above_mid from=0.05u to=0.19u
meas tran vwl avg below_mid from=0.05u to=0.19u
meas tran vwh_low min above_mid from=0.2u to=2.7u
meas tran vwl_high max below_mid from=0.2u to=2.7u
meas tran elec_low min elec_mid from=0.2u to=2.7u
let vmid_ua = 1e6 * abs(vmid_a)
let wref_ua = 1e6 * abs(wref_a)
let vwh_mv = 1e3 * vwh
let vwl_mv = 1e3 * vwl
let kick_vwh_mv = 1e3 * (vwh - vwh_low)
let kick_vwl_mv = 1e3 * (vwl_high - vwl)
let kick_elec_mv = -1e3 * elec_low
print vmid_ua wref_ua vwh_mv vwl_mv kick_vwh_mv kick_vwl_mv kick_elec_mv
destroy all

* EDGE SEARCH
* Halving from 24.6 to 50.2 mV on each side in eight steps, down to 0.1 mV,
* so that the limits of 25 and 50 mV fall on step boundaries and an edge
* outside them also reads outside them.
* Each trial has one strobe and is read at the sequencer's sampling edge
* 2.5 us after the strobe rises. The search keeps its vectors in the
* constants plot, apart from each trial's plot.
setplot const
let side = 0
while side < 2
  let lo = 0.0246
  let hi = 0.0502
  let step = 0
  while step < 8
    let mid = (lo + hi) / 2
    let offset = mid * (1 - 2 * side)
    alter vel dc = $&offset
    tran 2n 2.7u 0 200n
    if const.side = 0
      let flag = v(ABOVE)[length(v(ABOVE)) - 1] / v(VDDL)[length(v(VDDL)) - 1]
    else
      let flag = v(BELOW)[length(v(BELOW)) - 1] / v(VDDL)[length(v(VDDL)) - 1]
    end
    set flag = "$&flag"
    destroy all
    setplot const
    if $flag > 0.5
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let edge_mv = 500 * (lo + hi)
  print edge_mv
  let side = side + 1
end
.endc
.end
