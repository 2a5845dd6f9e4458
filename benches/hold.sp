lilstimtrim hold of Mc's gate: S5 opening step and droop over 200 us
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8
.options reltol=1e-5 abstol=1e-13 vntol=1e-7

* The bench plays the sequencer: an ACAL with S5 closed, S5 opening alone on a
* falling edge at 25 us (plus s5delay), then half a clock later both DACs on
* ELEC as in CHECK.

vsup VDD 0 {vdd}
vlogic VDDL 0 {vddl}
iref 0 IREF 5u
vmids VMIDS 0 {vdd/2}
rmid VMIDS VMID 100
rload ELEC LOADN 5k
vload LOADN VMID 0
cload ELEC VMID 10p

.param pcode=4 ncode=3 s5delay=0
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
.param topen=25u tswitch=27.5u
* STATIC LEVELS
vlp0 LP0 0 {vddl * bit(pcode, 0)}
vlp1 LP1 0 {vddl * bit(pcode, 1)}
vlp2 LP2 0 {vddl * bit(pcode, 2)}
vlp3 LP3 0 {vddl * bit(pcode, 3)}
vlp4 LP4 0 {vddl * bit(pcode, 4)}
vln0 LN0 0 {vddl * bit(ncode, 0)}
vln1 LN1 0 {vddl * bit(ncode, 1)}
vln2 LN2 0 {vddl * bit(ncode, 2)}
vln3 LN3 0 {vddl * bit(ncode, 3)}
vln4 LN4 0 {vddl * bit(ncode, 4)}
vlof LOF 0 0
vlmcr LMCR 0 {vddl}
vlstb LSTB 0 0
vlmux LMUX 0 0
vlrst LRST 0 {vddl}
* SEQUENCE, 5 ns edges
vls5 LS5 0 pwl(0 {vddl} {topen + s5delay} {vddl} {topen + s5delay + 5n} 0)
vlpc LPC 0 pwl(0 {vddl} {tswitch} {vddl} {tswitch + 5n} 0)
vlnc LNC 0 pwl(0 {vddl} {tswitch} {vddl} {tswitch + 5n} 0)
vlmfe LMFE 0 pwl(0 {vddl} {tswitch} {vddl} {tswitch + 5n} 0)
vlpe LPE 0 pwl(0 0 {tswitch} 0 {tswitch + 5n} {vddl})
vlne LNE 0 pwl(0 0 {tswitch} 0 {tswitch + 5n} {vddl})
vleq LEQ 0 pwl(0 0 {tswitch} 0 {tswitch + 5n} {vddl})

xcore VDD 0 VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL CAL LP0S LP1S LP2S LP3S LP4S LPES LPCS LN0S LN1S LN2S LN3S LN4S LNES LNCS
+ LOFS LS5S LMCRS LMFES LEQS LMUXS LSTBS LRSTS lilstimtrim_core
ccmp CMP 0 5f
vmcs MCS 0 0
* 1 kOhm logic sources
rlp0 LP0 LP0S 1k
rlp1 LP1 LP1S 1k
rlp2 LP2 LP2S 1k
rlp3 LP3 LP3S 1k
rlp4 LP4 LP4S 1k
rlpe LPE LPES 1k
rlpc LPC LPCS 1k
rln0 LN0 LN0S 1k
rln1 LN1 LN1S 1k
rln2 LN2 LN2S 1k
rln3 LN3 LN3S 1k
rln4 LN4 LN4S 1k
rlne LNE LNES 1k
rlnc LNC LNCS 1k
rlof LOF LOFS 1k
rls5 LS5 LS5S 1k
rlmcr LMCR LMCRS 1k
rlmfe LMFE LMFES 1k
rleq LEQ LEQS 1k
rlmux LMUX LMUXS 1k
rlstb LSTB LSTBS 1k
rlrst LRST LRSTS 1k

.control

* S5 OPENING
* Codes 4 and 31 at their typical trims, S5's shifter input on time and 5 ns late.
foreach code 4 31
  if $code = 4
    alterparam ncode = 3
  else
    alterparam ncode = 25
  end
  alterparam pcode = $code
  foreach delay 0 5e-9
    alterparam s5delay = $delay
    reset
    save v(xcore.xch.xncore.mcg) i(vload) i(vmcs)
    tran 10n 40u
    let before = 25u - 0.1u
    let after = 25u + $delay + 2u
    let settled = 35u
    meas tran mcg_before find v(xcore.xch.xncore.mcg) at=$&before
    meas tran mcg_after find v(xcore.xch.xncore.mcg) at=$&after
    meas tran mc_before find i(vmcs) at=$&before
    meas tran mc_settled find i(vmcs) at=$&settled
    meas tran load_settled find i(vload) at=$&settled
    let mcg_step_mv = 1e3 * (mcg_after - mcg_before)
    let mc_step_na = 1e9 * (mc_settled - mc_before)
    let mc_ua = 1e6 * mc_before
    let load_na = 1e9 * load_settled
    echo "code $code, S5 input delay $delay s"
    print mc_ua mcg_step_mv mc_step_na load_na
  end
end

* DROOP OVER 200 us
* Code 4, with ngspice's default gmin and with the project's. The option is set
* after reset, which would restore the deck's own.
alterparam pcode = 4
alterparam ncode = 3
alterparam s5delay = 0
foreach conductance 1e-12 1e-15
  reset
  option gmin=$conductance
  save v(xcore.xch.xncore.mcg) i(vmcs)
  tran 10n 232u
  meas tran mcg_start find v(xcore.xch.xncore.mcg) at=32u
  meas tran mcg_end find v(xcore.xch.xncore.mcg) at=230u
  meas tran mc_start find i(vmcs) at=32u
  meas tran mc_end find i(vmcs) at=230u
  let droop_mv = 1e3 * (mcg_end - mcg_start)
  let droop_na = 1e9 * (mc_end - mc_start)
  echo "code 4, gmin $conductance S"
  print droop_mv droop_na
end
.endc
.end
