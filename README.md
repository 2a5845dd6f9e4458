# lilstimtrim

lilstimtrim is one self-calibrating biphasic current stimulator channel for an
implantable neurostimulator on SKY130, built at transistor level on the kit's
5 V MOS (g5v0d10v5). A 5-bit PMOS DAC sources the anodic phase (5 uA a step,
155 uA full scale) and a 5-bit NMOS DAC sinks the cathodic phase (6 uA a step,
186 uA full scale), each through a regulated-cascode output. After reset, and
again whenever the anodic code changes, a SAR search trims the sink code
against the source on an internal calibration node (CAL). In every interphase
gap an auxiliary sink Mc, driven through a source follower Mf and held on a
1 pF MIM capacitor behind a dummy-compensated switch S5, removes what the SAR
left. The electrode never carries calibration current. The channel runs from
3.0 to 3.6 V over -20 to 85 C, with a 1.8 V logic supply, a 200 kHz clock and
a 5 uA reference current.

```
            VDD ─────────────┬──────────────────────────────┐
   IREF ─► bias ─ VBP, VXP ─►│ pdac ◄── ota_p   (anodic)    │
                             │   ├─ p-cascode to ELEC ──────┼──► ELEC ── 5k ║ 10p ── VMID
                             │   └─ p-cascode to CAL ──┐    │
                             │                         CAL ─┼─ mux ─ CMPIN ─ comp ─► CMP (VDDL)
                             │   ┌─ n-cascode to CAL ──┘    │  ▲ eq: CAL to VMID      ▲ reset: CMPIN to VMID
                             │   ├─ n-cascode to ELEC ──────┘
         bias ─ VBN, VXN ──► ncore ── nsteer ◄── ota_n  (cathodic)
                             ncore (drawn): nDAC units, offset unit, Mc, Mf, S5 + dummies, Cs
                             nsteer: n-cascodes to ELEC and CAL, CAL cap, eq and mux switches
   CLK, RST_N, CODE[4:0], STIM, CHECK ─► seq (SystemVerilog) ─► lshift ×22 ─► switch gates
                                          READY, TRIM[4:0] ◄──┘        ▲ SAFE
                                                 VDDL ─► vddl_sense ───┘
```

One channel (SPICE subcircuit `channel`) holds pdac, ota_p, ncore, nsteer,
ota_n and its 20 level shifters. `lilstimtrim_core` adds the bias, the
comparator with its two level shifters and vddl_sense, and `lilstimtrim`
adds the sequencer. Bias voltages, VMID, the comparator's input node CMPIN and
SAFE enter the channel as ports, so that several channels can share them.
CAL reaches the comparator only through the channel's mux switch, closed in
that channel's SAR alone, and the comparator's input node is reset to VMID
whenever no mux is closed.

## Results

Every figure in the tables below comes from one clean-clone CI run of
`.ci/run`, that is `signoff run` on every configuration, except where the
text under a table says otherwise. The three planted faults of the
channel and the layout fault of ncore were each caught. In every channel
bench ncore is the netlist that Magic extracted from its layout and every
other block is a schematic ("ncore extracted" below). signoff's own table
marks such rows "met on the schematic", because most blocks are
schematics. The worst corner is taken over tt (3.3 V, 27 C), ss_cold
(3.0 V, -20 C) and ff_hot (3.6 V, 85 C).

| Row | Limit | Typical | Worst corner | Bench, netlist |
|---|---|---|---|---|
| Residual after calibration, codes 4, 17, 31 | at most 150 nA | 2.0 nA (-0.7, 2.0, 1.3) | 3.2 nA, ss_cold | residual, ncore extracted |
| Residual before calibration, codes 4, 17, 31 | reported only | 2.1, 7.3, 5.5 uA | | residual, ncore extracted |
| Trim codes found at 4, 17, 31 | | 3, 13, 25 | the same at ss_cold and ff_hot | residual, ncore extracted |
| Residual at code 31, 30 mismatch samples | at most 150 nA | 0.008 to 2.7 nA | | residual31, ncore extracted |
| Residual at codes 22 and 28 with the SAR's trims from the other end of -20 to 85 C, both directions | at most 150 nA | 0.55 nA | 0.76 nA, ff_hot | temp_swing, ncore extracted |
| Net charge of a 20-clock pulse over its shortest period | at most 150 nA | 8.8 nA | 13.8 nA, ff_hot | pulse_charge, ncore extracted |
| Residual at code 31 with VDD stepped 0.3 V 60 us after S5 opens | at most 150 nA | 22.9 nA | 24.5 nA, ss_cold | residual_supply, ncore extracted |
| Anodic current at code 31 | 145 to 165 uA | 155.3 uA | 155.2 to 155.4 uA | dac_dc, ncore extracted |
| pDAC code-31 deviation, 0.5 V to VDD - 0.5 V at 3.0 V | at most 1% | 0.0007% | 0.0021%, ff_hot | compliance, ncore extracted |
| nDAC code-31 deviation, 0.5 V to VDD - 0.5 V at 3.0 V | at most 1% | 0.0005% | 0.0009%, ff_hot | compliance, ncore extracted |
| pDAC regulated-cascode phase margin, codes 1 and 31 | at least 50 deg | 83.4 deg | 83.3 deg, ss_cold | loop, ncore extracted |
| nDAC regulated-cascode phase margin, codes 1 and 31 | at least 50 deg | 79.0 deg | 78.3 deg, ff_hot | loop, ncore extracted |
| ACAL loop phase margin, Mc at 0.5 and 9 uA | at least 50 deg | 86.9 deg | 83.8 deg, ss_cold | cal_loop, ncore extracted |
| Anodic settling to 1% | at most 5 us | 0.30 us | 0.35 us, ff_hot | settling, ncore extracted |
| Cathodic settling to 1% | at most 5 us | 0.23 us | 0.24 us, ff_hot | settling, ncore extracted |
| Supply current, outputs idle | at most 130 uA | 77.1 uA | typical only | quiescent, ncore extracted |
| Change of Mc's current over a 200 us hold, Mc at 0.5 and 9 uA | at most 150 nA | 0.58 nA | 1.6 nA, ff_hot | core_hold, extracted |
| ncore DRC, LVS | zero errors, match | clean, 48 devices and 16 ports match | | signoff/ncore.toml |
| ncore area | | 5486 um2 (95.3 by 57.6 um) | | signoff/ncore.toml |
| Model residual after calibration, all 32 codes | at most 150 nA | 1.41 nA (code 29) | 2.99 nA, ff_hot (code 4) | model, block benches with ncore extracted |
| Model against transistors, code-31 residual | at most 40 nA | 0.52 nA (0.78 against 1.30 nA) | typical only | agreement, ncore extracted |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0 of 44235 checks, 0 | | logic, Icarus |
| Sequencer testbench failures | 0 | 0 of 4800 checks | | sequences, Icarus |
| Routed sequencer: violations, setup and hold slack | 0, at least 0 ns | 0, 1497.8 ns, 0.097 ns | slow and fast Liberty, 5% derate | flow, 10840 um2 core |
| Sequencer outputs not driven by a flip-flop | 0 | 0 of 31 | | flow |

The sequencer's setup slack now reads 1.5 us, because S5's path from its
falling-edge flip-flop has only half a clock. The phase-edge delays that
pulse_charge reads are given in the datasheet.

![Drawn ncore](doc/figures/ncore_layout.png)

The plot is made by `make figures` (scripts/plot_layout.py) from the layout
that `make layout` draws.

The datasheet, with the model's residual at every code, the DAC and loop
curves and a calibrated pulse, is `doc/datasheet.md`. Its table and plots
come from the same CI run. `signoff/pending`, which CI prints, keeps the
open items: the noise that S5 freezes on Cs is over its 20 nA budget, and
the array's run time and CI's time are over their budgets. `make fullscale`
runs the code-31 anodic current over 30 mismatch samples at each corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine.
It runs three configurations. `signoff/lilstimtrim.toml` runs every channel
bench at the typical, slow-cold and fast-hot corners, and the code-31
residual over 30 fixed-seed mismatch samples, with ncore extracted from its
layout and every other block as a schematic. Its temperature bench
(`temp_swing`) runs the SAR at 85 C and at -20 C at the corner's process and
supply and holds each run's trims into a CHECK at the other end. The same
configuration runs the real-number model at each corner from block benches (`model`), compares it
with the transistors at tt (`agreement`), runs the sequencer's directed
testbench (`sequences`) and the logic testbench around the model (`logic`),
puts the sequencer through the kit's stock OpenROAD flow (`flow`), and plants
three faults that the rows must catch. `signoff/ncore.toml` checks the
drawn core alone: DRC with the kit's KLayout deck and Magic's full rules, LVS
against the ncore schematic, and the hold of Mc's gate on the extracted core.
`signoff/lilstimtrim4.toml` runs the array's rows at the same three
corners: two whole-array transients (`array` for the residuals after reset
and the crosstalk from a neighbour, `array_monitor` for the monitor's flags
and the idle current), the monitor with the bias alone at every corner and
over 30 samples (`emon`), the four-channel logic bench (`logic4`) and the
stock flow on the four-channel sequencer (`flow4`), and one planted fault in
the shared SAR. Its corners are locked; its rows are the project's own. Each
configuration holds its figures to the specification's limits in a locked
copy (`signoff/*.limits.toml`). Only a run whose last line is `SIGNOFF PASS` is signed off. A run that
ends `SIGNOFF OPEN` has failed only on rows that stand in `signoff/pending`.

## Set-up and use

On a fresh machine with the kit under `$PDK_ROOT` and the tools on the path,
two commands do the work:

```
make sim BENCH=residual CORNER=tt     # netlists, cosimulation build, residual bench at tt
make test                             # sequencer testbench and Tcl tests
```

`make check` runs the whole sign-off, as `.ci/run` does after installing Tcl,
make and gnuplot. `make reviews` repeats the runs behind the design review items, and
`make crossings` runs each block's shortest bench at the crossing corners of
`reviews/crossings.toml` (both outside CI). Also outside CI, `make noise`
estimates the noise that S5 freezes on Cs at codes 4 and 31 at the three corners,
and `make crossing` runs residual31 over 30 fixed-seed samples at ss_lowrc and
prints the highest CAL at an S5 opening and the largest residual. `make figures` runs dac_dc, loop
and pulse_charge at tt and the model at the three corners, and draws the
datasheet's plots from their run folders. `make flow` runs the OpenROAD flow
alone. Tools used: xschem (netlists), ngspice with its Icarus Verilog
cosimulation (`d_cosim`), Icarus Verilog, Magic, KLayout, Yosys and OpenROAD
with the flow scripts under `$FLOW_HOME`, Tcl with tcllib, gnuplot (Debian's
gnuplot-nox) and `signoff`.

## Contents

| Path | What it holds |
|---|---|
| `xschem/` | Leaf cells: bias (with the monitor's window reference), pdac, ota_p, ncore, nsteer, ota_n, comp, lshift, vddl_sense, emon |
| `layout/ncore.tcl` | Magic script that draws ncore from the kit's device generators (`make layout`) |
| `spice/` | One channel with its level shifters (`channel.spice`), the single channel's analog core and product (`lilstimtrim.spice`), and the four-channel array (`lilstimtrim4.spice`) |
| `rtl/` | `seq.sv`, the SAR, mode and monitor control for one or more channels (parameter CHANNELS), and its cosimulation wrappers for one and four channels |
| `model/` | Real-number model of the channel (`channel_model.sv`) and of the product around `seq.sv`, its run over every code and width, and its block benches |
| `flow/` | Stock OpenROAD flow settings, constraints and driver for `seq`, with one or four channels |
| `benches/` | ngspice benches, one a row group |
| `scripts/` | Residual and pulse-charge readings from channel and array transients, the model's driver, the datasheet's plots and the layout plot |
| `tests/` | Sequencer and logic testbenches for one and four channels, tcltest cases, and the planted faults |
| `doc/` | Datasheet, design review table, design notes and figures |
| `signoff/` | Sign-off configuration, locked limits and open items |
| `reviews/` | Review configuration with the crossing corners, run by hand |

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
| RST_N | input | VDDL | Asynchronous reset, active low |
| CODE[4:0] | input | VDDL | Anodic amplitude, 5 uA a step |
| STIM | input | VDDL | A rising edge in idle starts a pulse; its high level sets the anodic width, at most 255 clocks |
| CHECK | input | VDDL | Balance check: source and sink both on ELEC after a fresh calibration |
| READY | output | VDDL | Calibrated and idle |
| TRIM[4:0] | output | VDDL | Sink code found by the SAR |

Every switch and READY comes straight from a flip-flop, decoded from the next
state, so it changes on the rising clock edge with the state. S5 alone is
taken by a falling-edge flip-flop and closes and opens half a clock later,
so it opens half a clock before the steering, eq and Mf's bias change. The
SAR takes 11 clocks.
READY rises 22 clocks (110 us) after RST_N is released. It falls within 4
clocks of a CODE change and rises again 20 clocks (100 us) after the new
CODE. A STIM or CHECK raised before READY has fallen and risen again may be
ignored. A rising STIM starts the anodic phase after one priming clock, in which
both DACs settle into CAL. Pulses of 20-clock phases can repeat every 47
clocks (235 us). A pulse never runs at an older code than the one present when STIM
rose. Charge delivered before a reset is not returned.

## Four-channel array

lilstimtrim4 places four channels side by side on one bias, one comparator,
one SAR engine, one VDDL detector and one window reference. Each channel keeps
its own DACs, boosters, steering, CAL node, Mc hold and electrode, so each
calibrates in its own interphase gap and drives its own electrode alone. An
electrode monitor on every channel (emon) compares ELEC with VMID plus and
minus a window of about 38 mV and flags an electrode left outside it after a
pulse or at the end of a CHECK. Both products are built from the same leaf
cells and the same `channel` subcircuit.

```
 IREF ─► bias ── VBP, VBN, VXP, VXN (voltages) ─┬───────────┬───────────┬───────────┐
           └── VWH, VWL (VMID ± VW) ─► emon ×4  ch0         ch1         ch2         ch3
                                               ELEC0       ELEC1       ELEC2       ELEC3
 CAL0..3 ─► each channel's mux switch (closed only in its own SAR) ─► CMPIN ─► comp ─► CMP
 ELEC0..3 ─► emon0..3 ─► ABOVE, BELOW
 CLK, RST_N, CODE0..3, STIM[3:0], CHECK[3:0], CMP, ABOVE, BELOW ─► seq (CHANNELS = 4) ─► lshift ×86
   READY[3:0], TRIM0..3, EHI[3:0], ELO[3:0] ◄──┘
```

The SAR engine serves the channels that ask for it in turn, starting after
the channel last served, so no channel waits for more than three SARs. After
reset READY[k] rises 22 + 11k clocks after RST_N. A channel's ACAL follows its
SAR on its own CAL and overlaps the next channel's SAR, and a pulse or CHECK on
one channel never waits for another channel's SAR. S5 opens on a falling clock
edge, half a clock from every rising-edge switching of every channel. The
shared unit gate lines VBP and VBN carry no per-channel filter and no
capacitor of their own, only the units' gates, so that a neighbour's kick is
short; what a victim's hold still freezes of it is the `array_crosstalk` row
(Array results).

The monitor is strobed in the middle of the last clock of every CHECK, while
both DACs drive ELEC and ELEC - VMID is the residual times the load, and in
the middle of the first clock after every cathodic phase, when no DAC drives
ELEC. The sequencer reads it on the next rising edge. EHI[k] (ELEC above
VWH) and ELO[k] (below VWL) hold until the channel's next pulse starts, and
reset clears them. At the 47-clock period the reading after a pulse lands on
the edge that starts the next one, and it is kept. A lead that leaks shows
after the pulse. A calibration that went wrong shows in CHECK while its cause
lasts, because CHECK's own ACAL would otherwise take up to 9 uA of it in Mc.

### Ports of lilstimtrim4

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS, VDDL, IREF, VMID | | | As the channel |
| ELEC0 to ELEC3 | output | analog | Electrodes |
| MCS0 to MCS3 | output | analog | Each channel's Mc source, tied to VSS on the chip |
| CLK, RST_N | input | VDDL | As the channel |
| CODE0[4:0] to CODE3[4:0] | input | VDDL | Each channel's anodic amplitude |
| STIM[3:0], CHECK[3:0] | input | VDDL | As the channel, one a channel |
| READY[3:0] | output | VDDL | Each channel calibrated and idle |
| TRIM0[4:0] to TRIM3[4:0] | output | VDDL | Each channel's sink code |
| EHI[3:0], ELO[3:0] | output | VDDL | The electrode above or below the monitor's window after the channel's last pulse or CHECK |

In the SPICE subcircuit a bus is written bit by bit (CODE2_4 is bit 4 of
CODE2).

### Array results

The figures below come from the same clean-clone CI run of `.ci/run` as the
channel's, on `signoff/lilstimtrim4.toml`, with ncore extracted in every
whole-array transient and every other block a schematic. Both whole-array
decks ran at the residual benches' tolerances at all three corners. The emon
figures come from the monitor cell with the bias alone.

| Row | Limit | tt | ss_cold | ff_hot | Bench, netlist |
|---|---|---|---|---|---|
| Residual after reset, codes 4, 17, 31, 9, read 200 us after each S5 opening | at most 150 nA | 23.2 nA (-0.37, -23.2, 1.31, -0.17) | 9.48 nA (0.95, -9.48, 2.60, 1.05) | 46.2 nA (1.40, -46.2, 2.21, 0.74) | array, ncore extracted |
| Crosstalk: twelve victim holds 0 to 3 clocks after channel 0's PRIME, GAP and CATHODIC edges, and each victim's mean load current over channel 0's activity, worst | at most 150 nA | 45.0 nA (channel 2, 1 clock after GAP; means 0.6 to 9.0 nA) | 34.4 nA (channel 2, 1 clock after GAP; means 1.6 to 4.9 nA) | 100.2 nA (channel 2, 0 clocks after CATHODIC; channel 1 0 clocks after PRIME -67.7 nA; means 7.5 to 22.3 nA) | array, ncore extracted |
| Charge shift of a victim over one of channel 0's pulses, estimated from its mean load current over its holds inside the pulse less its residual before, times 46 clocks (stretch row) | 2 pC budget | 4.81 pC | 2.13 pC | 10.96 pC | array, ncore extracted |
| Wrong monitor flags after the pulses and after CHECK | 0 | 0 | 0 | 0 | array_monitor, ncore extracted |
| Idle current of the array | at most 200 uA | 188.2 uA | 182.0 uA (not judged) | 194.4 uA (not judged) | array_monitor, ncore extracted |
| Monitor window edges from VMID, upper and lower | 25 to 50 mV | 39.35, 37.75 mV | 42.35, 40.35 mV | 35.85, 34.65 mV | emon, schematic |
| The same over 30 mismatch samples | 25 to 50 mV | upper 34.65 to 42.85 mV (sigma 2.29), lower 32.65 to 41.05 mV (sigma 2.48) | | | emon, schematic |
| Window reference current from VMID | at most 1 uA | 0.076 uA (0.035 to 0.138 over 30 samples) | 0.123 uA | 0.035 uA | emon, schematic |
| Window reference supply current | at most 10 uA | 2.50 uA | 2.51 uA | 2.49 uA | emon, schematic |
| Four-channel logic bench failures, unknown outputs after reset | 0, 0 | 0 of 221623 checks, 0 | | | logic4, Icarus |
| Routed four-channel sequencer: violations, setup and hold slack | 0, at least 0 ns | 0, 1497.4 ns, 0.101 ns | slow and fast Liberty, 5% derate | | flow4, 39007 um2 core |
| Four-channel sequencer outputs not driven by a flip-flop | 0 | 0 of 118 | | | flow4 |

The 30-sample emon figures are from an earlier CI run and were not read
again here. Channel 1's reading after reset is the one whose S5 opens
inside another channel's SAR (channel 3's), on a falling edge where the
comparator's strobe changes, and it reads the most of the four (Design
notes, SAR trial start). That the strobe's edge moves it was read from the
timing and the runs, and was not traced in the circuit.

The planted fault in the shared SAR (`tests/faults/seq_mux_late.patch`, the
mux select one clock late) made logic4 report 396 failures against 0 without it, in a copy of the
project run by hand, and the CI run above caught it in its fault check.
