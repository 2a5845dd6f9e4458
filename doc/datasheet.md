# lilstimtrim datasheet

lilstimtrim is one monopolar, self-calibrating biphasic current stimulator
channel for an implantable neurostimulator on SKY130. A 5-bit PMOS DAC
sources the anodic phase into the electrode (5 uA a step, 155 uA full scale)
and a 5-bit NMOS DAC sinks the cathodic phase (6 uA a step, 186 uA full
scale), each through a regulated-cascode output. After reset, and again
whenever the anodic code changes, a SAR search trims the sink code against
the source on an internal calibration node (CAL). In every interphase gap an
auxiliary sink Mc, driven through a source follower and held on a 1 pF MIM
capacitor, removes what the SAR left. The electrode never carries
calibration current, and the DC current left in the electrode after
calibration stays below 150 nA. At codes 22 and 28 it stays there when the
die goes from one end of -20 to 85 C to the other after the SAR
(Temperature after calibration, below).

The channel runs from a 3.0 to 3.6 V supply over -20 to 85 C, with a 1.8 V
logic supply, a 200 kHz clock and a 5 uA reference current. The analog blocks
use the kit's 5 V MOS (g5v0d10v5), its MIM capacitor (cap_mim_m3_1) and its
poly resistor (res_high_po_0p35). The sequencer is synthesisable
SystemVerilog for sky130_fd_sc_hd.

## Figures

Every figure in the table comes from one clean-clone CI run, that is `signoff run` on
every configuration at tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C) and ff_hot
(3.6 V, 85 C). The figures that no row prints (the LSB, DNL and unity-gain
frequencies, the pulse's charges, widths and edge delays, the ACAL point)
and the plots below are read from the files that the benches left in that
run's folders. `make figures RUNS=build/signoff/lilstimtrim/spec
MODEL_RUNS=build/signoff/lilstimtrim/spec` draws the plots from such a run.
`make figures` alone first makes a plot run of dac_dc, loop and
pulse_charge at tt and a model run at the three corners.

The model takes every block figure from block benches at the run's corner
and runs the real sequencer over all 32 codes. In every run ncore is the
netlist that Magic extracted from its layout and every other block is a
schematic ("ncore extracted" below). The core's hold is simulated on ncore
alone, extracted.

| Parameter | Limit | Typical (tt) | Worst corner | Bench, netlist |
|---|---|---|---|---|
| Anodic current at code 31, ELEC at VMID | 145 to 165 uA | 155.3 uA | 155.2 to 155.4 uA | dac_dc, ncore extracted |
| pDAC LSB, endpoint fit | | 5.009 uA | | dac_dc, ncore extracted |
| nDAC current at code 31, no offset unit | | 185.7 uA (LSB 5.990 uA) | | dac_dc, ncore extracted |
| Worst DNL over all codes, no mismatch | | 0.0021 LSB (pDAC), 0.0004 LSB (nDAC) | | dac_dc, ncore extracted |
| pDAC code-31 deviation, ELEC 0.5 V to VDD - 0.5 V at 3.0 V | at most 1 % | 0.0007 % | 0.0021 %, ff_hot | compliance, ncore extracted |
| nDAC code-31 deviation, same range | at most 1 % | 0.0005 % | 0.0009 %, ff_hot | compliance, ncore extracted |
| pDAC loop phase margin, codes 1 and 31 | at least 50 deg | 83.4 deg (2.33 MHz), 86.2 deg (2.14 MHz) | 83.3 deg, ss_cold | loop, ncore extracted |
| nDAC loop phase margin, codes 1 and 31 | at least 50 deg | 79.0 deg (4.77 MHz), 81.0 deg (4.39 MHz) | 78.3 deg, ff_hot | loop, ncore extracted |
| ACAL loop phase margin, Mc at 0.5 and 9 uA | at least 50 deg | 86.9 deg | 83.8 deg, ss_cold | cal_loop, ncore extracted |
| Anodic settling to 1 % | at most 5 us | 0.30 us | 0.35 us, ff_hot | settling, ncore extracted |
| Cathodic settling to 1 % | at most 5 us | 0.23 us | 0.24 us, ff_hot | settling, ncore extracted |
| Residual after calibration, codes 4, 17, 31 | at most 150 nA | 2.0 nA | 3.2 nA, ss_cold | residual, ncore extracted |
| Residual after calibration, code 31, 30 mismatch samples | at most 150 nA | 0.008 to 2.7 nA | | residual31, ncore extracted |
| Residual at codes 22 and 28 with the trims that the SAR found at the other end of -20 to 85 C | at most 150 nA | 0.55 nA | 0.76 nA at ff_hot | temp_swing, ncore extracted |
| Residual before calibration, codes 4, 17, 31 | reported only | 2.1, 7.3, 5.5 uA | | residual, ncore extracted |
| Trim codes found at codes 4, 17, 31 | | 3, 13, 25 | the same at ss_cold and ff_hot | residual, ncore extracted |
| Net charge of a pulse, 20-clock phases, code 4 and code 31 | | -0.27 pC, -2.07 pC | | pulse_charge, ncore extracted |
| Net charge of a pulse over its shortest period (235 us) | at most 150 nA | 8.8 nA | 13.8 nA, ff_hot | pulse_charge, ncore extracted |
| Code-31 phase widths at 20 clocks, anodic and cathodic | | 99.986 us, 99.994 us | | pulse_charge, ncore extracted |
| Half-amplitude start after the clock edge, code 31, anodic and cathodic | | 54.4 ns, 47.3 ns | 49.5 to 61.0 ns, 46.7 to 49.0 ns over the corners | pulse_charge, ncore extracted |
| Mc's current and CAL at the end of the code-31 ACAL (Mc's range 0 to 9 uA, CAL's window 0.5 V to VDD - 0.5 V) | | 5.55 uA, 1.975 V | | pulse_charge (its waveform file), ncore extracted |
| Supply current, outputs idle, 3.3 V, 27 C | at most 130 uA | 77.1 uA | typical only | quiescent, ncore extracted |
| Change of Mc's current over a 200 us hold, Mc at 0.5 and 9 uA | at most 150 nA | 0.58 nA | 1.6 nA, ff_hot | core_hold, ncore alone, extracted |
| ncore area | | 5486 um2 (95.3 by 57.6 um) | | drawn core configuration |
| Model residual after calibration, all 32 codes | at most 150 nA | 1.41 nA (code 29) | 2.99 nA, ff_hot (code 4); ss_cold 1.09 nA (code 29) | model, block benches with ncore extracted |
| Model codes whose ACAL point leaves CAL's window | none | 0 | 0 at every corner, CAL at most 2.27 V (ss_cold) | model |
| Model residual of a CHECK 5 ms after READY, code 31 | | 0.78 nA | 2.36 nA, ff_hot | model |
| Model net charge of a pulse, worst code, widths 1, 20 and 255 clocks | | 2.68, 2.54, 4.07 pC | 5.85, 5.78, 7.32 pC at ss_cold; 3.68, 3.56, 7.62 pC at ff_hot | model |
| Model against transistors, code-31 residual | at most 40 nA | 0.52 nA (model 0.78 nA, residual31 1.30 nA) | typical only | agreement, ncore extracted |
| Sequencer, routed on sky130_fd_sc_hd at a 5 us clock: core area | | 10840 um2 | | flow |
| Sequencer setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 1497.8 ns, 0.097 ns | | flow |
| Sequencer routing violations, outputs not driven by a flip-flop | 0, 0 | 0, 0 of 31 | | flow |
| Logic bench on the model with the real sequencer, failed checks and unknown outputs after reset | 0, 0 | 0 of 44235 checks, 0 | | logic, ideal parameters |

### Supply, mismatch and noise

The calibration holds only while both DACs keep the currents that they had
when S5 opened. Every mirror of the bias is therefore a wide-swing cascode,
so a supply step moves both DACs together. With VDD stepped by 0.3 V over
20 us, 60 us after S5 opens, the code-31 residual read 200 us after the
opening is 22.9 nA at tt, 24.5 nA at ss_cold and 14.0 nA at ff_hot
(residual_supply, ncore extracted, clean-clone CI run). The two DACs move together only as far as their units match. In two
fixed-seed mismatch samples at tt the pDAC and the nDAC moved by -4.4 and
-51.4 nA, and by -81.9 and -47.9 nA, and the residual read 47.4 and 31.5 nA
(residual_supply run by hand with two samples, ncore extracted, on the
earlier composite replicas; not rerun since).

The code-31 anodic current over 30 fixed-seed mismatch samples spans 148.7
to 162.0 uA at tt, 148.1 to 162.7 uA at ss_cold and 148.6 to 161.5 uA at
ff_hot, sigma 3.4, 3.8 and 3.3 uA, inside its 145 to 165 uA window (`make
fullscale`, fullscale bench, ncore extracted). Each replica is a single unit,
whose own mismatch sets most of that spread. Three sigma reaches about
11 uA, beyond the window's 10 uA from the centre.

When S5 opens, Cs keeps the noise that Mc's gate carried at that instant,
and no noiseless transient shows it. We estimate it from `.noise` in ACAL as
the rms at Mf's source times Mc's gm, with S5's kT/C added by hand: at code
31 with trim 25 it is 50.5 nA rms at tt, 53.2 nA at ss_cold and 48.9 nA at
ff_hot, and at code 4 with trim 3 it is 7.6, 7.9 and 7.5 nA (`make noise`,
noise bench, ncore extracted; an estimate, since ngspice has no periodic
noise analysis). The band runs from 1/(2 pi 200 us), below which the hold
and its use see the same noise, to S5's noise bandwidth into Cs. Most of it
comes from the bias's replicas and reference branches, whose noise every
unit copies; the n replica's single unit gives the largest part, 34 nA at
code 31, tt. The budget of 20 nA rms a hold is not met at code 31, and three
sigma of the frozen noise there reaches about 147 to 160 nA, about the whole
150 nA residual limit.

### Temperature after calibration

Nothing reruns the SAR when the die warms or cools, so the trim found at one
temperature must serve at every other. Each replica in the bias is one DAC
unit at one unit's current, so both DACs' code-31 currents keep their
ratio to 0.05% from -20 to 85 C at ss and ff at 3.0 and 3.6 V, and at tt at
3.3 V (DC operating points of the core, run by hand outside the benches;
tt was not run at 3.0 or 3.6 V). The temp_swing bench runs the SAR at 85 C and at -20 C, then
holds each run's trims into a CHECK at the other end and reads the residual
200 us after S5 opens, at codes 22 and 28 (ncore extracted):

| Corner | SAR at 85 C, CHECK at -20 C: trims, residuals at 22 and 28 | SAR at -20 C, CHECK at 85 C: trims, residuals at 22 and 28 |
|---|---|---|
| tt (3.3 V) | 18 and 23; -0.55 and -0.49 nA | 18 and 23; 0.14 and 0.18 nA |
| ss, 3.0 V, high res and cap | 18 and 23; -0.01 and 0.07 nA | 18 and 23; 0.56 and 0.66 nA |
| ff, 3.6 V, low res and cap | 18 and 23; -0.75 and -0.76 nA | 18 and 23; -0.27 and -0.36 nA |

Every swing in either direction stays within 1 nA, and each corner's SAR
finds the same trims at both ends of the range. Each SAR trial is set with
eq closed for a clock, and the comparator is strobed half a clock into the
free clock that follows (Operating modes). No transient holds a trim across
the range at the other codes. There the DAC ratio's 0.05% (about 0.08 uA at
code 31) stands against at least 2.0 uA left for Mc after the SAR in every
residual and residual31 run.

The DNL comes from one nominal run with no mismatch, so it shows only the
systematic steps of the two arrays. The mismatch DNL has not been run.

Magic's extraction of ncore adds a plate overlap on the held node and gives
S5's dummies the held node's whole diffusion area, so the extracted hold
reads its step low and its leakage high (Design notes, Drawn core). The hold
row is met on both netlists: the same core_hold bench on the ncore schematic
reads 2.0 nA at tt, 0.9 nA at ss_cold and 3.8 nA at ff_hot (`signoff sim
signoff/ncore.toml core_hold --schematic`), against 150 nA.

## Plots

Every plot is drawn by `make figures` with `scripts/plot_datasheet.tcl` from
the files that the benches leave in their run folders, here those of the CI
run that the table quotes (tt, and the model at the three corners), with
ncore extracted.

![DAC currents and DNL against code](figures/dac_codes.png)

Both DACs' currents into ELEC held at VMID at every code, and their DNL in
LSB of the endpoint fit (dac_dc, tt, ncore extracted). The nDAC is shown
without its 0.25 LSB offset unit, which is on only during the SAR.

![pDAC loop gain](figures/loop_p.png)

![nDAC loop gain](figures/loop_n.png)

Gain and phase of each regulated-cascode loop, broken at its booster's sense
input, at codes 1 and 31 (loop, tt, ncore extracted).

![Calibration and pulse at code 31](figures/pulse_31.png)

One calibration and one biphasic pulse at code 31 (pulse_charge, tt, ncore
extracted). CODE changes from 4 to 31 at 420 us and READY falls at 427.5 us.
The SAR then drives CAL above or below VMID as it tries each bit, and the
comparator reads the side. In the ACAL that follows, Mc settles at 5.55 uA with
CAL at 1.975 V, S5 opens and READY rises at 517.5 us. STIM rises at 530 us,
READY falls at 552.5 us for the priming clock, and the anodic phase starts
one clock later. The gap repeats the ACAL, and Mc carries its held current
through the cathodic phase. READY rises again at 782.5 us.

![Model residual against code](figures/model_residual.png)

The residual after calibration at every anodic code, from the real-number
model at tt, ss_cold and ff_hot (model run, block benches with ncore
extracted). The model's SAR finds the trim from the two DACs' currents into
CAL, ACAL solves for Mc's gate on CAL, and the held gate then takes S5's
step and 200 us of droop. The residual is largest where Mc carries least,
because S5's step on the held gate is larger there (0.18 mV at Mc 0.5 uA
against 0.02 mV at 9 uA, tt). It drops at the codes where the trim stays
and Mc takes one more LSB.

![Drawn ncore](figures/ncore_layout.png)

The drawn cathodic core, plotted by `make figures` with
`scripts/plot_layout.py` from the layout that `make layout` draws.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | Analog supply |
| VDDL | supply | 1.8 V | Logic supply |
| IREF | input | analog | 5 uA reference, sourced into the pin |
| VMID | input | analog | Mid-supply: the load's return and the comparator's reference |
| ELEC | output | analog | Electrode |
| MCS | output | analog | Source of the auxiliary sink Mc, tied to VSS on the chip |
| CLK | input | VDDL | 200 kHz clock |
| RST_N | input | VDDL | Asynchronous reset, active low, released synchronously |
| CODE[4:0] | input | VDDL | Anodic amplitude, 5 uA a step |
| STIM | input | VDDL | A rising edge in IDLE starts a pulse, and its high level sets the anodic width |
| CHECK | input | VDDL | Balance check: source and sink both on ELEC after a fresh calibration |
| READY | output | VDDL | High when the channel is calibrated and idle |
| TRIM[4:0] | output | VDDL | Sink code found by the SAR |

## Operating modes

The sequencer steps on the rising clock edge. S5 follows half a clock
later, on the falling edge, so that it opens before the steering, eq and Mf's
bias change and away from every rising-edge switching. The comparator's
strobe, which moves only the comparator's latch, also changes on the falling
edge. CODE passes two synchronising
flip-flops, and STIM and CHECK two more, so that a CODE written with a rising
STIM is taken first. A new CODE is taken only when two consecutive
synchronised samples agree.

| Mode | ELEC | CAL | S5 and Mc | Length |
|---|---|---|---|---|
| SAR | off | Both DACs, the offset unit and, through the mux, the comparator. Each bit's trial is set with eq closed for one clock, then CAL runs free for one clock, strobed in its middle and read at its end. A last clock holds the trim with eq closed | S5 open, Mc off | 11 clocks |
| ACAL | off | Both DACs and Mc, loop closed | S5 closed for 4 clocks from the first falling edge, then open | 5 clocks |
| IDLE (READY high) | off | eq to VMID | S5 open, Mc off | until STIM, CHECK or a new CODE |
| PRIME | off | Both DACs, eq closed | S5 open, Mc off | 1 clock |
| ANODIC | pDAC | eq to VMID | S5 open, Mc off | while STIM is high, at most 255 clocks |
| GAP | off | Both DACs and Mc, an ACAL | as ACAL | 5 clocks |
| CATHODIC | nDAC and Mc | eq to VMID | S5 open, Mc held | the anodic count |
| CHECK | pDAC, nDAC and Mc | an ACAL on entry, then eq | as ACAL, then held | while CHECK is high |

Reset or a new CODE runs SAR then ACAL before READY rises: 22 clocks
(110 us) after RST_N is released, and 20 clocks (100 us) after a new CODE.
READY falls within 4 clocks of a CODE change. A CODE change that arrives
before READY or during a pulse is queued, and the SAR runs as soon as the
channel is idle. A pulse never runs at an older code than the one present
when STIM rose. STIM and CHECK are taken only in IDLE, on a rising edge. An
edge that the sequencer sees outside IDLE is ignored, and the pin must fall
and rise again.

## Pulse limits

- The widest phase is 255 clocks, 1.275 ms at the 5 us clock. ANODIC ends
  there even if STIM stays high, and the cathodic phase always runs the same
  count as the anodic one.
- Pulses of 20-clock phases can repeat every 47 clocks (235 us) at the
  earliest: 20 anodic clocks, 5 of GAP, 20 cathodic, the IDLE clock that
  takes the next rising STIM and the priming clock. The pulse_charge bench
  divides each pulse's net charge by that period, and its row holds the
  result to 150 nA.
- ANODIC, GAP and CATHODIC run as one sequence that only reset interrupts.
  Charge delivered before a reset cannot be returned: a reset during a pulse
  ends it, and what the anodic phase has delivered stays on the electrode,
  up to about 200 nC for a full 255-clock phase at code 31.

## Supply order

The channel was powered up in both supply orders at tt, ss_cold and ff_hot
(power_up bench, ncore extracted, outside CI; Design notes, Review runs,
R3). RST_N was held low throughout, VMID followed VDD, and the late supply
rose in 10 us. Each run read the current in the load's 5 kOhm branch from
1 us after VDD appeared or started to rise. From these runs the rules are:

- VDD and VDDL may come up in either order. While VDDL is below about 1.2 V,
  vddl_sense holds every level shifter in the off state of its switch.
- Hold RST_N low until both supplies and IREF are up. Release with the
  supplies still rising was not simulated.
- When VDD appears before VDDL, a peak of up to 24.1 uA (ss_cold) and up
  to -1.28 pC flow in the first microsecond. In those runs every shifter was
  started in its unsafe state, and SAFE rose within about 1 ns.
- After the first microsecond the load's 5 kOhm branch carries less than
  150 nA in every case. The worst reading was 131.1 nA (tt), with VDD
  ramped from 0 and VDDL late. With VDD late and VDDL present it was
  41.7 nA (ss_cold), and with VDD instant and VDDL late 6.16 nA (ff_hot).
- The load as a whole is not held to 150 nA after the first microsecond.
  With VDD ramped from 0 and VDDL late, its 10 pF carries a spike of a few
  nanoseconds, far above 150 nA, as SAFE rises.

Ramps other than 10 us, the crossing corners and mismatch have not been run
at power-up.

## Four-channel array

lilstimtrim4 is four channels on one bias, one comparator, one SAR engine,
one VDDL detector and one window reference, with an electrode monitor on
every channel. Each channel calibrates in its own interphase gap and drives
its own electrode alone. The README gives its block diagram and ports.

### Sequence

| Event | Timing |
|---|---|
| READY[k] after RST_N is released | 22 + 11k clocks (110, 165, 220 and 275 us) |
| SAR requests | served in turn, starting after the channel last served; at most three SARs of wait |
| ACAL after a SAR | on the channel's own CAL, overlapping the next channel's SAR |
| Comparator strobe | the falling edge in the middle of each free SAR clock, read on the next rising edge. In the array bench channel 1's first S5 opens on such an edge, inside channel 3's SAR, and its residual after reset reads 46.2 nA at ff_hot, the most of the four (array, ncore extracted) |
| Monitor strobe | the middle of the last clock of a CHECK, and of the first clock after a cathodic phase |
| Monitor read | the next rising edge; EHI[k] and ELO[k] hold until the channel's next pulse starts |

A pulse or CHECK on one channel never waits for another channel's SAR. A
channel that needs the SAR engine waits in IDLE with READY low and takes no
STIM or CHECK.

### Electrode monitor

Each emon cell holds two StrongARM comparators, ELEC against VWH and VWL
against ELEC, with 8/3 input pairs (24 um2 a device, about 2.4 mV sigma
across a pair) and a weak 0.42/20 tail that lets the pair integrate for
about 100 ns before the latch decides. The inputs are gates only, so the
monitor adds no DC path to an electrode, and it draws no static current,
about 1 pC a strobe. The window reference in the bias passes 2.5 uA, mirrored
from the bias's own references, from VWH through two 15.5 kOhm poly
resistors to VWL, with VMID between them, so that only the difference of the
two mirrors is drawn from VMID. 8 pF to VMID on each line holds the kickback
of four monitors strobed together.

| Monitor figure (emon, schematic, bias and monitor alone) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Upper edge from VMID | 39.35 mV | 42.35 mV | 35.85 mV |
| Lower edge from VMID | 37.75 mV | 40.35 mV | 34.65 mV |
| Upper edge, 30 samples: range, sigma | 34.65 to 42.85 mV, 2.29 mV | | |
| Lower edge, 30 samples: range, sigma | 32.65 to 41.05 mV, 2.48 mV | | |
| Window reference current from VMID | 0.076 uA (at most 0.138 over 30 samples) | 0.123 uA | 0.035 uA |
| Window reference supply current | 2.50 uA | 2.51 uA | 2.49 uA |

The edges are found by halving from 24.6 to 50.2 mV with one strobe a
trial, read 2.5 us after the strobe as the sequencer reads it. Four monitors
strobed together on the one window moved the edges by up to 5 mV in a
scratch run (Design notes, Four monitors on one window).

### Idle current

The array draws 188.2 uA from VDD over 20 us of IDLE at tt
(array_monitor, ncore extracted), against 200 uA. The single channel draws
77.1 uA (quiescent, ncore extracted). The difference of the two runs, about
37 uA for each further channel, is each channel's own share; it was not
split by block in these runs.
