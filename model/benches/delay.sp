lilstimtrim start and stop delays of each phase after its clock edge
.include ../../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8
.param code=31 trim=25

* SUPPLIES AND LOAD
vsup VDD 0 {vdd}
vlogic VDDL 0 {vddl}
iref 0 IREF 5u
vmids VMIDS 0 {vdd/2}
rmid VMIDS VMID 100
velec ELEC ELOAD 0
rload ELOAD LOADN 5k
vload LOADN VMID 0
cload ELOAD VMID 10p
vmcs MCS 0 0

* SEQUENCE
* One pulse of 4-clock phases as the sequencer drives it: IDLE, PRIME, ANODIC,
* GAP, CATHODIC, IDLE. S5 closes and opens on falling edges, half a clock after
* GAP's first and last rising edges, so it opens alone. Each clock edge e1 to
* e6 reaches the sequencer's output 1 ns later with a 2 ns ramp, as through the
* cosimulation's bridges, and then passes a kit buffer on VDDL and the core's
* level shifter, as in the channel.
.param e1=10u e2=15u e3=35u e4=55u e5=60u e6=80u half=2.5u
.func bit(c, k) {floor(c / 2**k) - 2 * floor(c / 2**(k + 1))}
.param pb0={bit(code, 0)} pb1={bit(code, 1)} pb2={bit(code, 2)} pb3={bit(code, 3)} pb4={bit(code, 4)}
.param nb0={bit(trim, 0)} nb1={bit(trim, 1)} nb2={bit(trim, 2)} nb3={bit(trim, 3)} nb4={bit(trim, 4)}
vlp0 LP0S 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl*pb0} {e2+1n} {vddl*pb0} {e2+3n} {vddl*pb0} {e3+1n}
+ {vddl*pb0} {e3+3n} {vddl*pb0} {e4+1n} {vddl*pb0} {e4+3n} {vddl*pb0} {e5+1n} {vddl*pb0} {e5+3n} 0
+ {e6+1n} 0 {e6+3n} 0)
vlp1 LP1S 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl*pb1} {e2+1n} {vddl*pb1} {e2+3n} {vddl*pb1} {e3+1n}
+ {vddl*pb1} {e3+3n} {vddl*pb1} {e4+1n} {vddl*pb1} {e4+3n} {vddl*pb1} {e5+1n} {vddl*pb1} {e5+3n} 0
+ {e6+1n} 0 {e6+3n} 0)
vlp2 LP2S 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl*pb2} {e2+1n} {vddl*pb2} {e2+3n} {vddl*pb2} {e3+1n}
+ {vddl*pb2} {e3+3n} {vddl*pb2} {e4+1n} {vddl*pb2} {e4+3n} {vddl*pb2} {e5+1n} {vddl*pb2} {e5+3n} 0
+ {e6+1n} 0 {e6+3n} 0)
vlp3 LP3S 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl*pb3} {e2+1n} {vddl*pb3} {e2+3n} {vddl*pb3} {e3+1n}
+ {vddl*pb3} {e3+3n} {vddl*pb3} {e4+1n} {vddl*pb3} {e4+3n} {vddl*pb3} {e5+1n} {vddl*pb3} {e5+3n} 0
+ {e6+1n} 0 {e6+3n} 0)
vlp4 LP4S 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl*pb4} {e2+1n} {vddl*pb4} {e2+3n} {vddl*pb4} {e3+1n}
+ {vddl*pb4} {e3+3n} {vddl*pb4} {e4+1n} {vddl*pb4} {e4+3n} {vddl*pb4} {e5+1n} {vddl*pb4} {e5+3n} 0
+ {e6+1n} 0 {e6+3n} 0)
vlpe LPES 0 pwl(0 0 {e1+1n} 0 {e1+3n} 0 {e2+1n} 0 {e2+3n} {vddl} {e3+1n} {vddl} {e3+3n} 0 {e4+1n} 0
+ {e4+3n} 0 {e5+1n} 0 {e5+3n} 0 {e6+1n} 0 {e6+3n} 0)
vlpc LPCS 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl} {e2+1n} {vddl} {e2+3n} 0 {e3+1n} 0 {e3+3n} {vddl}
+ {e4+1n} {vddl} {e4+3n} {vddl} {e5+1n} {vddl} {e5+3n} 0 {e6+1n} 0 {e6+3n} 0)
vln0 LN0S 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl*nb0} {e2+1n} {vddl*nb0} {e2+3n} 0 {e3+1n} 0 {e3+3n}
+ {vddl*nb0} {e4+1n} {vddl*nb0} {e4+3n} {vddl*nb0} {e5+1n} {vddl*nb0} {e5+3n} {vddl*nb0} {e6+1n}
+ {vddl*nb0} {e6+3n} 0)
vln1 LN1S 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl*nb1} {e2+1n} {vddl*nb1} {e2+3n} 0 {e3+1n} 0 {e3+3n}
+ {vddl*nb1} {e4+1n} {vddl*nb1} {e4+3n} {vddl*nb1} {e5+1n} {vddl*nb1} {e5+3n} {vddl*nb1} {e6+1n}
+ {vddl*nb1} {e6+3n} 0)
vln2 LN2S 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl*nb2} {e2+1n} {vddl*nb2} {e2+3n} 0 {e3+1n} 0 {e3+3n}
+ {vddl*nb2} {e4+1n} {vddl*nb2} {e4+3n} {vddl*nb2} {e5+1n} {vddl*nb2} {e5+3n} {vddl*nb2} {e6+1n}
+ {vddl*nb2} {e6+3n} 0)
vln3 LN3S 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl*nb3} {e2+1n} {vddl*nb3} {e2+3n} 0 {e3+1n} 0 {e3+3n}
+ {vddl*nb3} {e4+1n} {vddl*nb3} {e4+3n} {vddl*nb3} {e5+1n} {vddl*nb3} {e5+3n} {vddl*nb3} {e6+1n}
+ {vddl*nb3} {e6+3n} 0)
vln4 LN4S 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl*nb4} {e2+1n} {vddl*nb4} {e2+3n} 0 {e3+1n} 0 {e3+3n}
+ {vddl*nb4} {e4+1n} {vddl*nb4} {e4+3n} {vddl*nb4} {e5+1n} {vddl*nb4} {e5+3n} {vddl*nb4} {e6+1n}
+ {vddl*nb4} {e6+3n} 0)
vlne LNES 0 pwl(0 0 {e1+1n} 0 {e1+3n} 0 {e2+1n} 0 {e2+3n} 0 {e3+1n} 0 {e3+3n} 0 {e4+1n} 0 {e4+3n} 0
+ {e5+1n} 0 {e5+3n} {vddl} {e6+1n} {vddl} {e6+3n} 0)
vlnc LNCS 0 pwl(0 0 {e1+1n} 0 {e1+3n} {vddl} {e2+1n} {vddl} {e2+3n} 0 {e3+1n} 0 {e3+3n} {vddl}
+ {e4+1n} {vddl} {e4+3n} {vddl} {e5+1n} {vddl} {e5+3n} 0 {e6+1n} 0 {e6+3n} 0)
vlof LOFS 0 pwl(0 0 {e1+1n} 0 {e1+3n} 0 {e2+1n} 0 {e2+3n} 0 {e3+1n} 0 {e3+3n} 0 {e4+1n} 0 {e4+3n} 0
+ {e5+1n} 0 {e5+3n} 0 {e6+1n} 0 {e6+3n} 0)
vls5 LS5S 0 pwl(0 0 {e3+half+1n} 0 {e3+half+3n} {vddl} {e4+half+1n} {vddl} {e4+half+3n} 0)
vlmcr LMCRS 0 pwl(0 0 {e1+1n} 0 {e1+3n} 0 {e2+1n} 0 {e2+3n} 0 {e3+1n} 0 {e3+3n} {vddl} {e4+1n}
+ {vddl} {e4+3n} {vddl} {e5+1n} {vddl} {e5+3n} {vddl} {e6+1n} {vddl} {e6+3n} 0)
vlmfe LMFES 0 pwl(0 0 {e1+1n} 0 {e1+3n} 0 {e2+1n} 0 {e2+3n} 0 {e3+1n} 0 {e3+3n} {vddl} {e4+1n}
+ {vddl} {e4+3n} {vddl} {e5+1n} {vddl} {e5+3n} 0 {e6+1n} 0 {e6+3n} 0)
vleq LEQS 0 pwl(0 {vddl} {e1+1n} {vddl} {e1+3n} {vddl} {e2+1n} {vddl} {e2+3n} {vddl} {e3+1n} {vddl}
+ {e3+3n} 0 {e4+1n} 0 {e4+3n} 0 {e5+1n} 0 {e5+3n} {vddl} {e6+1n} {vddl} {e6+3n} {vddl})
vlstb LSTBS 0 pwl(0 0 {e1+1n} 0 {e1+3n} 0 {e2+1n} 0 {e2+3n} 0 {e3+1n} 0 {e3+3n} 0 {e4+1n} 0 {e4+3n}
+ 0 {e5+1n} 0 {e5+3n} 0 {e6+1n} 0 {e6+3n} 0)
vlmux LMUXS 0 0
vlrst LRSTS 0 {vddl}
xblp0 LP0S 0 0 VDDL VDDL LP0 sky130_fd_sc_hd__buf_1
xblp1 LP1S 0 0 VDDL VDDL LP1 sky130_fd_sc_hd__buf_1
xblp2 LP2S 0 0 VDDL VDDL LP2 sky130_fd_sc_hd__buf_1
xblp3 LP3S 0 0 VDDL VDDL LP3 sky130_fd_sc_hd__buf_1
xblp4 LP4S 0 0 VDDL VDDL LP4 sky130_fd_sc_hd__buf_1
xblpe LPES 0 0 VDDL VDDL LPE sky130_fd_sc_hd__buf_1
xblpc LPCS 0 0 VDDL VDDL LPC sky130_fd_sc_hd__buf_1
xbln0 LN0S 0 0 VDDL VDDL LN0 sky130_fd_sc_hd__buf_1
xbln1 LN1S 0 0 VDDL VDDL LN1 sky130_fd_sc_hd__buf_1
xbln2 LN2S 0 0 VDDL VDDL LN2 sky130_fd_sc_hd__buf_1
xbln3 LN3S 0 0 VDDL VDDL LN3 sky130_fd_sc_hd__buf_1
xbln4 LN4S 0 0 VDDL VDDL LN4 sky130_fd_sc_hd__buf_1
xblne LNES 0 0 VDDL VDDL LNE sky130_fd_sc_hd__buf_1
xblnc LNCS 0 0 VDDL VDDL LNC sky130_fd_sc_hd__buf_1
xblof LOFS 0 0 VDDL VDDL LOF sky130_fd_sc_hd__buf_1
xbls5 LS5S 0 0 VDDL VDDL LS5 sky130_fd_sc_hd__buf_1
xblmcr LMCRS 0 0 VDDL VDDL LMCR sky130_fd_sc_hd__buf_1
xblmfe LMFES 0 0 VDDL VDDL LMFE sky130_fd_sc_hd__buf_1
xbleq LEQS 0 0 VDDL VDDL LEQ sky130_fd_sc_hd__buf_1
xblmux LMUXS 0 0 VDDL VDDL LMUX sky130_fd_sc_hd__buf_1
xblstb LSTBS 0 0 VDDL VDDL LSTB sky130_fd_sc_hd__buf_1
xblrst LRSTS 0 0 VDDL VDDL LRST sky130_fd_sc_hd__buf_1

* CORE
xcore VDD 0 VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL CAL
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX LSTB LRST lilstimtrim_core
ccmp CMP 0 5f

.control
save i(velec)
tran 10n 85u 0 100n

* DELAYS
* Each is the delay of an ideal step that carries the same charge over the
* 4 us after the edge, against the current just before the phase ends. The
* half-amplitude crossings are printed beside them for reference.
meas tran anodic find i(velec) at=34.9u
meas tran cathodic find i(velec) at=79.9u
meas tran q_anodic_start integ i(velec) from=15u to=19u
meas tran q_anodic_stop integ i(velec) from=35u to=39u
meas tran q_cathodic_start integ i(velec) from=60u to=64u
meas tran q_cathodic_stop integ i(velec) from=80u to=84u
let anodic_half = anodic / 2
let cathodic_half = cathodic / 2
meas tran cross_anodic_start when i(velec)=$&anodic_half rise=1 from=15u to=19u
meas tran cross_anodic_stop when i(velec)=$&anodic_half fall=1 from=35u to=39u
meas tran cross_cathodic_start when i(velec)=$&cathodic_half fall=1 from=60u to=64u
meas tran cross_cathodic_stop when i(velec)=$&cathodic_half rise=1 from=80u to=84u
let anodic_start = 4u - q_anodic_start / anodic
let anodic_stop = q_anodic_stop / anodic
let cathodic_start = 4u - q_cathodic_start / cathodic
let cathodic_stop = q_cathodic_stop / cathodic
let half_anodic_start = cross_anodic_start - 15u
let half_anodic_stop = cross_anodic_stop - 35u
let half_cathodic_start = cross_cathodic_start - 60u
let half_cathodic_stop = cross_cathodic_stop - 80u
echo "delay $&anodic $&cathodic $&anodic_start $&anodic_stop $&cathodic_start $&cathodic_stop"
echo "half $&half_anodic_start $&half_anodic_stop $&half_cathodic_start $&half_cathodic_stop"
.endc
.end
