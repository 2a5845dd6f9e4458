lilstimtrim full-scale DAC currents into ELEC held at VMID
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8

.include core_fixture.spice

xcore VDD 0 VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL CAL
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX LSTB LRST lilstimtrim_core
ccmp CMP 0 5f
vmcs MCS 0 0
velec ELEC VMID 0

.control
alterparam pcode=31
alterparam pelec=1
reset
op
let anodic_ua = 1e6 * i(velec)
print anodic_ua
alterparam pcode=0
alterparam pelec=0
alterparam ncode=31
alterparam nelec=1
reset
op
let cathodic_ua = -1e6 * i(velec)
print cathodic_ua

* CURRENTS AT EVERY CODE
* They go to dac_codes.txt and are never printed, because every value printed
* under a row's name is judged. The bits are set by alter, since a reset for
* each code would reload the kit's models. The nDAC runs without its offset unit.
setplot new
set codes_plot = $curplot
let high = @vleq[dc]
let code = vector(32)
let pdac = vector(32)
let ndac = vector(32)
setscale code
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  setplot $codes_plot
  foreach bit 0 1 2 3 4
    alter vlp$bit dc = high * (floor($step / 2^$bit) - 2 * floor($step / 2^($bit + 1)))
    alter vln$bit dc = 0
  end
  alter vlpe dc = high
  alter vlne dc = 0
  op
  let {$codes_plot}.pdac[$step] = i(velec)

  setplot $codes_plot
  foreach bit 0 1 2 3 4
    alter vlp$bit dc = 0
    alter vln$bit dc = high * (floor($step / 2^$bit) - 2 * floor($step / 2^($bit + 1)))
  end
  alter vlpe dc = 0
  alter vlne dc = high
  op
  let {$codes_plot}.ndac[$step] = -i(velec)
end
setplot $codes_plot
set wr_vecnames
set wr_singlescale
wrdata dac_codes.txt pdac ndac
.endc
.end
