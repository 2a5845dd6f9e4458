lilstimtrim residual at codes 22 and 28 with the trims held from another temperature
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8 temp_run=-20 trim_a=18 trim_b=23
.param code_a=22 code_b=28
.csparam temp_run={temp_run}
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
* No klu: with the core's shifters switching together at a CHECK's first edge, KLU
* took ten times the iterations that Sparse takes here.
* A device whose terminals moved less than the tolerances since the last iteration
* keeps its last evaluation; ngspice's bypass is off by default.
.options bypass=1

* SUPPLIES FROM POWER-UP
vsup VDD 0 pwl(0 0 10u {vdd})
vlogic VDDL 0 pwl(0 0 5u 0 15u {vddl})
iref 0 IREF 5u
vmids VMIDS 0 pwl(0 0 10u {vdd/2})
rmid VMIDS VMID 100

* LOAD
* Its resistor has its own branch for the residual reading.
rload ELEC LOADN 5k
vload LOADN VMID 0
cload ELEC VMID 10p
vmcs MCS 0 0

* CHECK SEQUENCE
* Each CHECK follows the sequencer from IDLE: both DACs and Mc into CAL with eq
* open for five clocks from a rising edge, S5 closed from the first falling
* edge to the fifth, then both DACs on ELEC with eq closed. The second CHECK
* takes the second code and its trim, with no SAR between, as the chip does
* with a trim found at another temperature. Edges take 5 ns.
.param clock=5u edge=5n check_a=42.5u check_b=282.5u
.csparam check_b={check_b}
.csparam trim_a={trim_a}
.csparam trim_b={trim_b}
vcala CALA 0 pwl(0 0 {check_a} 0 {check_a + edge} 1 {check_a + 5 * clock} 1 {check_a + 5 * clock + edge} 0)
vholda HOLDA 0 pwl(0 0 {check_a + clock / 2} 0 {check_a + clock / 2 + edge} 1
+ {check_a + 4.5 * clock} 1 {check_a + 4.5 * clock + edge} 0)
vdrivea DRIVEA 0 pwl(0 0 {check_a + 5 * clock} 0 {check_a + 5 * clock + edge} 1
+ {check_a + 46 * clock} 1 {check_a + 46 * clock + edge} 0)
vcalb CALB 0 pwl(0 0 {check_b} 0 {check_b + edge} 1 {check_b + 5 * clock} 1 {check_b + 5 * clock + edge} 0)
vholdb HOLDB 0 pwl(0 0 {check_b + clock / 2} 0 {check_b + clock / 2 + edge} 1
+ {check_b + 4.5 * clock} 1 {check_b + 4.5 * clock + edge} 0)
vdriveb DRIVEB 0 pwl(0 0 {check_b + 5 * clock} 0 {check_b + 5 * clock + edge} 1
+ {check_b + 46 * clock} 1 {check_b + 46 * clock + edge} 0)

* LEVEL SHIFTER INPUTS, 1 kOhm sources
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
bp0 LP0S 0 v = {vddl * bit(code_a, 0)} * (v(CALA) + v(DRIVEA)) + {vddl * bit(code_b, 0)} * (v(CALB) + v(DRIVEB))
bp1 LP1S 0 v = {vddl * bit(code_a, 1)} * (v(CALA) + v(DRIVEA)) + {vddl * bit(code_b, 1)} * (v(CALB) + v(DRIVEB))
bp2 LP2S 0 v = {vddl * bit(code_a, 2)} * (v(CALA) + v(DRIVEA)) + {vddl * bit(code_b, 2)} * (v(CALB) + v(DRIVEB))
bp3 LP3S 0 v = {vddl * bit(code_a, 3)} * (v(CALA) + v(DRIVEA)) + {vddl * bit(code_b, 3)} * (v(CALB) + v(DRIVEB))
bp4 LP4S 0 v = {vddl * bit(code_a, 4)} * (v(CALA) + v(DRIVEA)) + {vddl * bit(code_b, 4)} * (v(CALB) + v(DRIVEB))
bn0 LN0S 0 v = {vddl * bit(trim_a, 0)} * (v(CALA) + v(DRIVEA)) + {vddl * bit(trim_b, 0)} * (v(CALB) + v(DRIVEB))
bn1 LN1S 0 v = {vddl * bit(trim_a, 1)} * (v(CALA) + v(DRIVEA)) + {vddl * bit(trim_b, 1)} * (v(CALB) + v(DRIVEB))
bn2 LN2S 0 v = {vddl * bit(trim_a, 2)} * (v(CALA) + v(DRIVEA)) + {vddl * bit(trim_b, 2)} * (v(CALB) + v(DRIVEB))
bn3 LN3S 0 v = {vddl * bit(trim_a, 3)} * (v(CALA) + v(DRIVEA)) + {vddl * bit(trim_b, 3)} * (v(CALB) + v(DRIVEB))
bn4 LN4S 0 v = {vddl * bit(trim_a, 4)} * (v(CALA) + v(DRIVEA)) + {vddl * bit(trim_b, 4)} * (v(CALB) + v(DRIVEB))
bcal LCALS 0 v = {vddl} * (v(CALA) + v(CALB))
belec LELECS 0 v = {vddl} * (v(DRIVEA) + v(DRIVEB))
bhold LS5S 0 v = {vddl} * (v(HOLDA) + v(HOLDB))
brelease LMCRS 0 v = {vddl} * (v(CALA) + v(DRIVEA) + v(CALB) + v(DRIVEB))
bequal LEQS 0 v = {vddl} * (1 - v(CALA) - v(CALB))
vidle LIDLES 0 0
vreset LRSTS 0 pwl(0 0 5u 0 15u {vddl})
rp0 LP0S LP0 1k
rp1 LP1S LP1 1k
rp2 LP2S LP2 1k
rp3 LP3S LP3 1k
rp4 LP4S LP4 1k
rpe LELECS LPE 1k
rpc LCALS LPC 1k
rn0 LN0S LN0 1k
rn1 LN1S LN1 1k
rn2 LN2S LN2 1k
rn3 LN3S LN3 1k
rn4 LN4S LN4 1k
rne LELECS LNE 1k
rnc LCALS LNC 1k
rof LIDLES LOF 1k
rs5 LS5S LS5 1k
rmcr LMCRS LMCR 1k
rmfe LCALS LMFE 1k
req LEQS LEQ 1k
rmux LIDLES LMUX 1k
rstb LIDLES LSTB 1k
rrst LRSTS LRST 1k

* CORE
xcore VDD 0 VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL CAL
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX LSTB LRST lilstimtrim_core
ccmp CMP 0 5f

.control
* The run's own temperature, not the corner's: the trims come from a SAR run
* at another temperature.
option temp=$&temp_run
save v(xcore.xch.s5) i(vload) i(vmcs)
+ @m.xcore.xch.xpdac.xmce.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xcore.xch.xnsteer.xmce.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 500n 510u

* WAVEFORMS FOR THE READINGS
let s5 = v(xcore.xch.s5)
let load = i(vload)
let mc = i(vmcs)
let source = @m.xcore.xch.xpdac.xmce.msky130_fd_pr__pfet_g5v0d10v5[id]
let sink = @m.xcore.xch.xnsteer.xmce.msky130_fd_pr__nfet_g5v0d10v5[id]
let trim = trim_a * (time lt check_b) + trim_b * (time ge check_b)
set wr_vecnames
set wr_singlescale
wrdata readings.txt s5 load mc source sink trim
.endc
.end
