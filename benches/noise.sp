lilstimtrim noise that S5 freezes on Cs in ACAL, at codes 4 and 31
.include ../spice/lilstimtrim.spice
.param vdd=3.3 vddl=1.8

* ACAL at the SAR's trim: both DACs on CAL, S5 closed, Mf biased, eq open. A
* bench current on CAL places Mc mid-range, and is the input of the noise run.
.include core_fixture.spice
.param pcode=31 ncode=25 pcal=1 ncal=1 hold=1 release=1 mfen=1 equal=0
rload ELEC VMID 5k
cload ELEC VMID 10p
.param itest=0
itest CAL 0 dc {itest} ac 1

* CLOSED LOOP
xcore VDD 0 VDDL IREF VMID ELEC MCS CMP XP XP XN XN CAL CAL
+ LP0 LP1 LP2 LP3 LP4 LPE LPC LN0 LN1 LN2 LN3 LN4 LNE LNC LOF LS5 LMCR LMFE LEQ LMUX LSTB LRST lilstimtrim_core
ccmp CMP 0 5f
vmcs MCS 0 0

* KLU breaks .noise.
.options sparse

* Corner temperature for S5's kT/C
btemp TEMP 0 v=temper
rtemp TEMP 0 1meg

.control
* BAND
* Noise slower than the 200 us from the hold to its use moves the DAC
* currents and the held correction alike, so the band starts at
* 1/(2 pi 200 us). It ends at the noise bandwidth of S5's on-resistance into
* Cs, pi/2 times the pole of MCG against MFS in AC. S5's own kT/C on Cs is
* added by hand, because the kit's fully-on 5 V nfet reads negative thermal
* noise.
let f_low = 1 / (2 * pi * 200e-6)
set f_low = $&f_low
echo "band: from 1/(2 pi 200 us), below which the hold and its use 200 us later see the same noise,"
echo "band: to pi/2 times the pole of S5 into Cs, above which Cs does not follow MFS"
set worst_na = 0

foreach code 4 31
  if $code = 4
    alterparam pcode = 4
    alterparam ncode = 3
  else
    alterparam pcode = 31
    alterparam ncode = 25
  end

  * MC MID-RANGE
  * The secant search of cal_loop, for 4.75 uA to within 10 nA.
  alterparam itest = 0
  reset
  save i(vmcs) v(temp)
  op
  let kelvin = v(temp) + 273.15
  set kelvin = $&kelvin
  let f_start = i(vmcs) - 4.75e-6
  set x_old = 0
  set f_old = $&f_start
  set x_new = $&f_start
  set landed = 0
  repeat 6
    alterparam itest = $x_new
    reset
    save i(vmcs)
    op
    let f_new = i(vmcs) - 4.75e-6
    if abs(f_new) < 10e-9
      set landed = 1
      break
    end
    let x_next = $x_new - f_new * ($x_new - ($x_old)) / (f_new - ($f_old))
    set x_old = $x_new
    set f_old = $&f_new
    set x_new = $&x_next
  end
  if $landed = 0
    echo "noise: no point with Mc at 4.75 uA at code $code"
    quit 1
  end
  let mc_{$code}_ua = 1e6 * i(vmcs)
  print mc_{$code}_ua

  * GM AND S5'S POLE
  save i(vmcs) v(xcore.xch.xncore.mcg) v(xcore.xch.xncore.mfs)
  ac dec 40 100 1g
  let gm = real(i(vmcs)[0] / v(xcore.xch.xncore.mcg)[0])
  set gm = $&gm
  let s5_ratio = mag(v(xcore.xch.xncore.mcg) / v(xcore.xch.xncore.mfs))
  meas ac f_s5_{$code} when s5_ratio=0.7071067812 fall=1
  let f_high = pi / 2 * f_s5_{$code}
  set f_high = $&f_high
  let mc_gm_{$code}_us = 1e6 * $gm
  let noise_f_low_khz = 1e-3 * $f_low
  let noise_f_high_{$code}_mhz = 1e-6 * f_high
  print mc_gm_{$code}_us noise_f_low_khz noise_f_high_{$code}_mhz

  * NOISE AT MF'S SOURCE
  * A save list stops .noise, so it is cleared first. Every device's share
  * goes to the run folder.
  delete all
  noise v(xcore.xch.xncore.mfs) itest dec 40 $f_low $f_high 1
  print all > contributors_{$code}.txt
  let mfs_{$code}_uv = 1e6 * onoise_total
  let kt_c_uv = 1e6 * sqrt(1.380649e-23 * $kelvin / 1e-12)
  let noise_now = 1e9 * $gm * sqrt(onoise_total^2 + (1e-6 * kt_c_uv)^2)
  let noise_{$code}_na = noise_now
  print mfs_{$code}_uv kt_c_uv noise_{$code}_na
  if noise_now > $worst_na
    set worst_na = $&noise_now
  end
end

let noise_na = $worst_na
print noise_na
.endc
.end
