lilstimtrim Mc's current and CAL's voltage against Mc's gate, ncore alone
.param vdd=3.3
.param vbn=1.04 vxn=0.25

* SURROUNDINGS
* VBN and XN are held at the voltages that the bias block gives at this corner,
* which the driver passes in. S5 is closed, Mf biased, Mc released and every
* bit off, as in ACAL with the nDAC's current taken away.
vsup VDD 0 {vdd}
vvbn VBN 0 {vbn}
vxn XN 0 {vxn}
vmcs MCS 0 0
vmfg MFG 0 0
vs5 S5 0 {vdd}
vs5b S5B 0 0
vmcrb MCRB 0 0
vmfe MFE 0 {vdd}
vn0 N0 0 0
vn1 N1 0 0
vn2 N2 0 0
vn3 N3 0 0
vn4 N4 0 0
vof OF 0 0

xncore VDD 0 VBN XN MCS MFG N0 N1 N2 N3 N4 OF S5 S5B MCRB MFE ncore

.control
set wr_vecnames
set wr_singlescale
save i(vmcs) v(xncore.mcg) v(MFG)
dc vmfg 0 3.6 0.01
wrdata mc.txt v(xncore.mcg) i(vmcs)
.endc
.end
