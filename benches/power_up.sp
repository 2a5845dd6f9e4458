lilstimtrim power-up with one supply late
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8

* SUPPLY ORDER
* vdd_late=0: VDD and IREF are present from the start, VDDL is held at 0 until tlate.
* vdd_late=1: VDDL and IREF are present from the start, VDD is held at 0 until tlate.
* vdd_ramp=1 with vdd_late=0: VDD rises in the first 10 us instead, and the shifters start from 0.
* Either late supply then rises in 10 us. VMID follows VDD, as the chip's mid-rail does.
.param vdd_late=0 vdd_ramp=0 tlate=500u
.param vdd_early={vdd * (1 - vdd_late)} vdd_start={vdd_early * (1 - vdd_ramp)}
.param vddl_early={vddl * vdd_late}
vsup VDD 0 pwl(0 {vdd_early * (1 - vdd_ramp)} 10u {vdd_early} {tlate} {vdd_early} {tlate + 10u} {vdd})
vlogic VDDL 0 pwl(0 {vddl_early} {tlate} {vddl_early} {tlate + 10u} {vddl})
iref 0 IREF 5u
vmids VMIDS 0 pwl(0 {vdd_early * (1 - vdd_ramp) / 2} 10u {vdd_early / 2} {tlate} {vdd_early / 2} {tlate + 10u} {vdd / 2})
rmid VMIDS VMID 100
rload ELEC LOADN 5k
vload LOADN VMID 0
cload ELEC VMID 10p

vclks CLKS 0 pulse(0 {vddl} 2.5u 5n 5n 2.495u 5u)
rclk CLKS CLK 1k
vrsts RSTS 0 0
rrst RSTS RST_N 1k
vcode CODES 0 pwl(0 {vddl_early} {tlate} {vddl_early} {tlate + 10u} {vddl})
rc0 CODES CODE0 1k
rc1 CODES CODE1 1k
rc2 CODES CODE2 1k
rc3 CODES CODE3 1k
rc4 CODES CODE4 1k
vlow LOWS 0 0
rstim LOWS STIM 1k
rchk LOWS CHECK 1k

xtop VDD 0 VDDL IREF VMID ELEC MCS CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 STIM CHECK
+ READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 lilstimtrim
cready READY 0 20f
ctrim0 TRIM0 0 20f
ctrim1 TRIM1 0 20f
ctrim2 TRIM2 0 20f
ctrim3 TRIM3 0 20f
ctrim4 TRIM4 0 20f

* UNSAFE START
* Every shifter output starts in the state that turns its switch on. With VDD
* late or ramped the latches hold no state before VDD rises, so they start at 0
* and take whatever state their inputs and SAFE give them as VDD rises.
.ic v(xtop.xcore.xch.p0)={vdd_start} v(xtop.xcore.xch.p0b)=0 v(xtop.xcore.xch.p1)={vdd_start}
+ v(xtop.xcore.xch.p1b)=0 v(xtop.xcore.xch.p2)={vdd_start} v(xtop.xcore.xch.p2b)=0
+ v(xtop.xcore.xch.p3)={vdd_start} v(xtop.xcore.xch.p3b)=0 v(xtop.xcore.xch.p4)={vdd_start}
+ v(xtop.xcore.xch.p4b)=0 v(xtop.xcore.xch.pe)={vdd_start} v(xtop.xcore.xch.peb)=0
+ v(xtop.xcore.xch.pc)={vdd_start} v(xtop.xcore.xch.pcb)=0 v(xtop.xcore.xch.n0)={vdd_start}
+ v(xtop.xcore.xch.n0b)=0 v(xtop.xcore.xch.n1)={vdd_start} v(xtop.xcore.xch.n1b)=0
+ v(xtop.xcore.xch.n2)={vdd_start} v(xtop.xcore.xch.n2b)=0 v(xtop.xcore.xch.n3)={vdd_start}
+ v(xtop.xcore.xch.n3b)=0 v(xtop.xcore.xch.n4)={vdd_start} v(xtop.xcore.xch.n4b)=0
+ v(xtop.xcore.xch.ne)={vdd_start} v(xtop.xcore.xch.neb)=0 v(xtop.xcore.xch.nc)={vdd_start}
+ v(xtop.xcore.xch.ncb)=0 v(xtop.xcore.xch.of)={vdd_start} v(xtop.xcore.xch.ofb)=0
+ v(xtop.xcore.xch.s5)={vdd_start} v(xtop.xcore.xch.s5b)=0 v(xtop.xcore.xch.mcr)={vdd_start}
+ v(xtop.xcore.xch.mcrb)=0 v(xtop.xcore.xch.mfe)={vdd_start} v(xtop.xcore.xch.mfeb)=0
+ v(xtop.xcore.xch.eq)={vdd_start} v(xtop.xcore.xch.eqb)=0 v(xtop.xcore.xch.mux)={vdd_start}
+ v(xtop.xcore.xch.muxb)=0 v(xtop.xcore.stb)={vdd_start} v(xtop.xcore.stbb)=0
+ v(xtop.xcore.rst)={vdd_start} v(xtop.xcore.rstb)=0
+ v(xtop.xcore.safe)=0

.csparam tstart={tlate * vdd_late} tstop={tlate + 50u} vdd_late={vdd_late}

.control
save i(vload) v(xtop.xcore.safe)
tran 20n $&tstop

* FIRST MICROSECOND OF VDD
let first_end = tstart + 1u
meas tran first_max max i(vload) from=$&tstart to=$&first_end
meas tran first_min min i(vload) from=$&tstart to=$&first_end
meas tran first_charge integ i(vload) from=$&tstart to=$&first_end
let first_peak_na = 1e9 * max(abs(first_max), abs(first_min))
let first_charge_pc = 1e12 * first_charge

* EVERYTHING AFTER IT
meas tran elec_max max i(vload) from=$&first_end to=$&tstop
meas tran elec_min min i(vload) from=$&first_end to=$&tstop
meas tran total_charge integ i(vload) from=0 to=$&tstop
let elec_peak_na = 1e9 * max(abs(elec_max), abs(elec_min))
let total_charge_pc = 1e12 * total_charge
print first_peak_na first_charge_pc elec_peak_na total_charge_pc

* VDDL LATE: SAFE'S RISE
* VDD late: the load current while VDD is still absent, and SAFE's highest level
if vdd_late = 0
  meas tran safe_at when v(xtop.xcore.safe)=1.5 rise=1
  let safe_ns = 1e9 * safe_at
  print safe_ns
else
  meas tran before_max max i(vload) from=0 to=$&tstart
  meas tran before_min min i(vload) from=0 to=$&tstart
  meas tran safe_max max v(xtop.xcore.safe) from=0 to=$&tstop
  let before_peak_na = 1e9 * max(abs(before_max), abs(before_min))
  let safe_max_v = safe_max
  print before_peak_na safe_max_v
end
.endc
.end
