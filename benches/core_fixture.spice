* SUPPLIES
vsup VDD 0 {vdd}
vlogic VDDL 0 {vddl}
iref 0 IREF 5u
vmids VMIDS 0 {vdd/2}
rmid VMIDS VMID 100

* LOGIC LEVELS, 1 kOhm sources
* The including deck sets these parameters, instantiates the core and connects ELEC.
.param pcode=0 ncode=0 pelec=0 pcal=0 nelec=0 ncal=0 ofs=0 hold=0 release=0 mfen=0 equal=1 mux=0
+ strobe=0 creset=1
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
vlp0 LP0S 0 {vddl * bit(pcode, 0)}
vlp1 LP1S 0 {vddl * bit(pcode, 1)}
vlp2 LP2S 0 {vddl * bit(pcode, 2)}
vlp3 LP3S 0 {vddl * bit(pcode, 3)}
vlp4 LP4S 0 {vddl * bit(pcode, 4)}
vlpe LPES 0 {vddl * pelec}
vlpc LPCS 0 {vddl * pcal}
vln0 LN0S 0 {vddl * bit(ncode, 0)}
vln1 LN1S 0 {vddl * bit(ncode, 1)}
vln2 LN2S 0 {vddl * bit(ncode, 2)}
vln3 LN3S 0 {vddl * bit(ncode, 3)}
vln4 LN4S 0 {vddl * bit(ncode, 4)}
vlne LNES 0 {vddl * nelec}
vlnc LNCS 0 {vddl * ncal}
vlof LOFS 0 {vddl * ofs}
vls5 LS5S 0 {vddl * hold}
vlmcr LMCRS 0 {vddl * release}
vlmfe LMFES 0 {vddl * mfen}
vleq LEQS 0 {vddl * equal}
vlmux LMUXS 0 {vddl * mux}
vlstb LSTBS 0 {vddl * strobe}
vlrst LRSTS 0 {vddl * creset}
rlp0 LP0S LP0 1k
rlp1 LP1S LP1 1k
rlp2 LP2S LP2 1k
rlp3 LP3S LP3 1k
rlp4 LP4S LP4 1k
rlpe LPES LPE 1k
rlpc LPCS LPC 1k
rln0 LN0S LN0 1k
rln1 LN1S LN1 1k
rln2 LN2S LN2 1k
rln3 LN3S LN3 1k
rln4 LN4S LN4 1k
rlne LNES LNE 1k
rlnc LNCS LNC 1k
rlof LOFS LOF 1k
rls5 LS5S LS5 1k
rlmcr LMCRS LMCR 1k
rlmfe LMFES LMFE 1k
rleq LEQS LEQ 1k
rlmux LMUXS LMUX 1k
rlstb LSTBS LSTB 1k
rlrst LRSTS LRST 1k

