lilstimtrim analog calibration loop through Mf and Mc, with Mc at the ends of its range
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8

* ACAL: both DACs on CAL, S5 closed, Mf biased, eq open. The loop is broken
* at Mf's gate, where CAL's own load does not change. A bench current on CAL
* moves Mc across its range.

vsup VDD 0 {vdd}
vlogic VDDL 0 {vddl}
iref 0 IREF 5u
vmids VMIDS 0 {vdd/2}
rmid VMIDS VMID 100
rload ELEC VMID 5k
cload ELEC VMID 10p
.param itest=0
itest CAL 0 dc {itest}

* SWITCH LEVELS, 1 kOhm sources
.param pcode=31 ncode=25 pon=0 non=0
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
vp0 P0S 0 {vdd * bit(pcode, 0)}
vp1 P1S 0 {vdd * bit(pcode, 1)}
vp2 P2S 0 {vdd * bit(pcode, 2)}
vp3 P3S 0 {vdd * bit(pcode, 3)}
vp4 P4S 0 {vdd * bit(pcode, 4)}
vp0b P0BS 0 {vdd * (1 - bit(pcode, 0))}
vp1b P1BS 0 {vdd * (1 - bit(pcode, 1))}
vp2b P2BS 0 {vdd * (1 - bit(pcode, 2))}
vp3b P3BS 0 {vdd * (1 - bit(pcode, 3))}
vp4b P4BS 0 {vdd * (1 - bit(pcode, 4))}
vpe PES 0 {vdd * pon}
vpeb PEBS 0 {vdd * (1 - pon)}
vn0 N0S 0 {vdd * bit(ncode, 0)}
vn1 N1S 0 {vdd * bit(ncode, 1)}
vn2 N2S 0 {vdd * bit(ncode, 2)}
vn3 N3S 0 {vdd * bit(ncode, 3)}
vn4 N4S 0 {vdd * bit(ncode, 4)}
vne NES 0 {vdd * non}
vneb NEBS 0 {vdd * (1 - non)}
voff OFFS 0 0
vonb ONBS 0 {vdd}
rp0 P0S P0 1k
rp1 P1S P1 1k
rp2 P2S P2 1k
rp3 P3S P3 1k
rp4 P4S P4 1k
rp0b P0BS P0B 1k
rp1b P1BS P1B 1k
rp2b P2BS P2B 1k
rp3b P3BS P3B 1k
rp4b P4BS P4B 1k
rpe PES PE 1k
rpeb PEBS PEB 1k
rn0 N0S N0 1k
rn1 N1S N1 1k
rn2 N2S N2 1k
rn3 N3S N3 1k
rn4 N4S N4 1k
rne NES NE 1k
rneb NEBS NEB 1k
roff OFFS OFF 1k
ronb ONBS ONB 1k

vcal CALS 0 {vdd}
rcal CALS ONC 1k

* DRIVERS AND CORE
xbias IREF VDD 0 VBP VBN VXP VXN IBOP IBON IBCMP bias
xpdac VDD 0 VBP XP GAP ELEC CAL P0 P1 P2 P3 P4 P0B P1B P2B P3B P4B OFF ONB ONC OFF pdac
xotap VXP XP GAP IBOP VDD 0 ota_p
xncore VDD 0 VBN XN 0 MFG N0 N1 N2 N3 N4 OFF ONC OFF OFF ONC ncore
xnsteer VDD 0 XN GAN ELEC CAL OFF ONB ONC OFF nsteer
xotan VXN XN GAN IBON VDD 0 ota_n
xcomp CAL VMID OFF ONB OFF CMP VDD VDDL 0 IBCMP comp
ccmp CMP 0 5f
cw_xp XP 0 60f
cw_xn XN 0 60f
cw_cal CAL 0 80f
cw_elec ELEC 0 150f

* LOOP BREAK
lbrk CAL MFG 1e9
cinj MFG INJ 1
vinj INJ 0 dc 0 ac 1

.control
save all @m.xncore.xmc.msky130_fd_pr__nfet_g5v0d10v5[id]
dc itest -8u 8u 0.05u
let mc = @m.xncore.xmc.msky130_fd_pr__nfet_g5v0d10v5[id]
meas dc itest_high when mc=9u
meas dc itest_low when mc=0.5u
set point_high = $&itest_high
set point_low = $&itest_low

* Each end's figures are printed under one name, so the worst is judged.
foreach point $point_low $point_high
  alterparam itest = $point
  reset
  op
  let mc_ua = 1e6 * @m.xncore.xmc.msky130_fd_pr__nfet_g5v0d10v5[id]
  let mc_gm_us = 1e6 * @m.xncore.xmc.msky130_fd_pr__nfet_g5v0d10v5[gm]
  let cal_v = v(cal)
  print mc_ua mc_gm_us cal_v
  ac dec 40 100 1g
  let gain = -v(cal) / v(mfg)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac f_unity when gain_db=0 fall=1
  meas ac phase_unity find phase at=f_unity
  let pm_deg = 180 + phase_unity
  print pm_deg
end
.endc
.end
