lilstimtrim power-up with VDDL absent and every level shifter started unsafe
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8

* VDD and IREF are present from the start, VDDL is held at 0 for 500 us.
* Every shifter output starts in the state that turns its switch on.
vsup VDD 0 {vdd}
vlogic VDDL 0 pwl(0 0 500u 0 510u {vddl})
iref 0 IREF 5u
vmids VMIDS 0 {vdd/2}
rmid VMIDS VMID 100
rload ELEC LOADN 5k
vload LOADN VMID 0
cload ELEC VMID 10p

vclks CLKS 0 pulse(0 {vddl} 2.5u 5n 5n 2.495u 5u)
rclk CLKS CLK 1k
vrsts RSTS 0 0
rrst RSTS RST_N 1k
vcode CODES 0 pwl(0 0 500u 0 510u {vddl})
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
.ic v(xtop.xcore.p0)={vdd} v(xtop.xcore.p0b)=0 v(xtop.xcore.p1)={vdd} v(xtop.xcore.p1b)=0
+ v(xtop.xcore.p2)={vdd} v(xtop.xcore.p2b)=0 v(xtop.xcore.p3)={vdd} v(xtop.xcore.p3b)=0
+ v(xtop.xcore.p4)={vdd} v(xtop.xcore.p4b)=0 v(xtop.xcore.pe)={vdd} v(xtop.xcore.peb)=0
+ v(xtop.xcore.pc)={vdd} v(xtop.xcore.pcb)=0 v(xtop.xcore.n0)={vdd} v(xtop.xcore.n0b)=0
+ v(xtop.xcore.n1)={vdd} v(xtop.xcore.n1b)=0 v(xtop.xcore.n2)={vdd} v(xtop.xcore.n2b)=0
+ v(xtop.xcore.n3)={vdd} v(xtop.xcore.n3b)=0 v(xtop.xcore.n4)={vdd} v(xtop.xcore.n4b)=0
+ v(xtop.xcore.ne)={vdd} v(xtop.xcore.neb)=0 v(xtop.xcore.nc)={vdd} v(xtop.xcore.ncb)=0
+ v(xtop.xcore.of)={vdd} v(xtop.xcore.ofb)=0 v(xtop.xcore.s5)={vdd} v(xtop.xcore.s5b)=0
+ v(xtop.xcore.mcr)={vdd} v(xtop.xcore.mcrb)=0 v(xtop.xcore.mfe)={vdd} v(xtop.xcore.mfeb)=0
+ v(xtop.xcore.eq)={vdd} v(xtop.xcore.eqb)=0 v(xtop.xcore.stb)={vdd} v(xtop.xcore.stbb)=0
+ v(xtop.xcore.safe)=0

.control
save i(vload) v(xtop.xcore.safe) v(xtop.xcore.pe) v(xtop.xcore.ne)
tran 20n 520u
meas tran safe_at when v(xtop.xcore.safe)=1.5 rise=1
meas tran load_peak max i(vload) from=0 to=1u
meas tran load_trough min i(vload) from=0 to=1u
meas tran elec_max max i(vload) from=1u to=520u
meas tran elec_min min i(vload) from=1u to=520u
meas tran charge_early integ i(vload) from=0 to=1u
let elec_peak_na = 1e9 * abs(elec_max)
if abs(elec_min) > abs(elec_max)
  let elec_peak_na = 1e9 * abs(elec_min)
end
let safe_ns = 1e9 * safe_at
let early_charge_pc = 1e12 * charge_early
print elec_peak_na safe_ns early_charge_pc
.endc
.end
