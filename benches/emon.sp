lilstimtrim electrode monitor window edges
.param vdd=3.3 vddl=1.8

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
* rising 1 us into each trial.
vstbs STBS 0 pulse(0 {vddl} 1u 5n 5n 4.995u 10u)
rstb STBS LSTB 1k
xls LSTB SAFE STB STBB VDD VDDL 0 lshift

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
* A 2 ns step at most: with 10 ns the kickback's settling inside the
* integration is stepped over and the edges move by up to 5 mV.
save v(ABOVE) v(BELOW) v(VDDL) v(VMID) v(VWH) v(VWL) v(ELEC) i(vmids) @m.xbias.xmpc8.msky130_fd_pr__pfet_g5v0d10v5[id]

* REFERENCE CURRENTS AND KICKBACK
* A trial at VMID, idle before the strobe and kicked after it. The window
* reference's supply current is its p cascode's.
alter vel dc = 0
tran 2n 3.5u
let above_mid = v(VWH) - v(VMID)
let below_mid = v(VMID) - v(VWL)
let elec_mid = v(ELEC) - v(VMID)
meas tran vmid_a avg i(vmids) from=0.5u to=0.95u
meas tran wref_a avg @m.xbias.xmpc8.msky130_fd_pr__pfet_g5v0d10v5[id] from=0.5u to=0.95u
meas tran vwh avg above_mid from=0.5u to=0.95u
meas tran vwl avg below_mid from=0.5u to=0.95u
meas tran vwh_low min above_mid from=1u to=3.5u
meas tran vwl_high max below_mid from=1u to=3.5u
meas tran elec_low min elec_mid from=1u to=3.5u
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
* Halving from 0 to 80 mV on each side, each trial with one strobe, read at
* the sequencer's sampling edge 2.5 us after the strobe rises. The search
* keeps its vectors in the constants plot, apart from each trial's plot.
setplot const
let side = 0
while side < 2
  let lo = 0
  let hi = 0.08
  let step = 0
  while step < 10
    let mid = (lo + hi) / 2
    let offset = mid * (1 - 2 * side)
    alter vel dc = $&offset
    tran 2n 3.5u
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
