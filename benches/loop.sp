lilstimtrim regulated-cascode loop gain of both drivers at codes 1 and 31
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8

* The loops are broken at each OTA's sensing input, a gate, where the
* driving side (the DAC's regulated node) sees almost no change of load.

vsup VDD 0 {vdd}
iref 0 IREF 5u
vmids VMIDS 0 {vdd/2}
rmid VMIDS VMID 100
rload ELEC VMID 5k
cload ELEC VMID 10p

* SWITCH LEVELS, 1 kOhm sources
.param pcode=0 ncode=0 pon=0 non=0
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

* DRIVERS
xbias IREF VDD 0 VBP VBN VXP VXN IBOP IBON IBCMP bias
xpdac VDD 0 VBP XP GAP ELEC CAL P0 P1 P2 P3 P4 P0B P1B P2B P3B P4B PE PEB OFF ONB pdac
xotap VXP XPS GAP IBOP VDD 0 ota_p
xncore VDD 0 VBN XN 0 CAL N0 N1 N2 N3 N4 OFF OFF ONB ONB OFF ncore
xnsteer VDD 0 XN GAN ELEC CAL NE NEB OFF ONB nsteer
xotan VXN XNS GAN IBON VDD 0 ota_n
xcomp CAL VMID ONB OFF OFF CMP VDD VDDL 0 IBCMP comp
vlogic VDDL 0 {vddl}
ccmp CMP 0 5f
cw_xp XP 0 60f
cw_xn XN 0 60f
cw_cal CAL 0 80f
cw_elec ELEC 0 150f

* LOOP BREAKS
lbrkp XP XPS 1e9
cinjp XPS INJP 1
vinjp INJP 0 dc 0 ac {pon}
lbrkn XN XNS 1e9
cinjn XNS INJN 1
vinjn INJN 0 dc 0 ac {non}

.control
* Each code's margin is printed under the row's name, so the worst one is judged.
foreach code 1 31
  alterparam pcode = $code
  alterparam pon = 1
  alterparam ncode = 0
  alterparam non = 0
  reset
  ac dec 40 100 1g
  let gain = -v(xp) / v(xps)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac f_unity_p when gain_db=0 fall=1
  meas ac phase_unity_p find phase at=f_unity_p
  let pm_p_deg = 180 + phase_unity_p
  print pm_p_deg
  alterparam pcode = 0
  alterparam pon = 0
  alterparam ncode = $code
  alterparam non = 1
  reset
  ac dec 40 100 1g
  let gain = -v(xn) / v(xns)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac f_unity_n when gain_db=0 fall=1
  meas ac phase_unity_n find phase at=f_unity_n
  let pm_n_deg = 180 + phase_unity_n
  print pm_n_deg
end
.endc
.end
