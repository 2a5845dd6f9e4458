Design notes
============

These notes keep what failed on the way and how it was fixed, the runs
behind the design review items and the runs at the crossing corners. Every
figure names its bench, corner and netlist. ncore is drawn and extracted;
every other block is a schematic. A figure marked
"block test" comes from a cell's own test deck during its design, with ideal
bias and control sources; those decks are not kept in the project.

Design failures
---------------

pDAC current spike at phase start
   In idle, with both cascodes clamped, XP floated up to about 3.24 V, above
   VXP, so ota_p parked GA at VSS. When PE rose the ELEC cascode's gate was
   pulled near 0.2 V and the charge on XP went into ELEC: 1.16 mA peak at
   code 31, then about 1 us of excess current. Two series nfets (gates PEB
   and PCB) now pull XP low while both paths are off, so ota_p idles with GA
   high and each phase ramps up from zero. Code-31 settling improved from
   1.02 to 0.87 us (block test of pdac, tt, schematic).

nDAC settling from idle
   XN floated in idle and ota_n railed GA at VDD, so the cascode gate was
   charge-shared to about 2.9 V at phase start: code 1 took 3.7 us and
   code 31 gave a 674 uA spike. Two series nfets (gates NEB and NCB) park GA
   on XN while both cascodes are off. Settling is now 0.2 to 0.3 us with no
   overshoot (block test of ncore, tt, schematic).

Hold droop at ff_hot
   Mc's gate drifted 1.9 mV in 200 us (22 nA) at 85 C (block test of ncore,
   ff_hot, schematic). The cause was
   subthreshold leakage of the 0.42/1 clamp on Mc's gate, 9.4 pA. The clamp
   is now 0.42/4 (0.23 pA) and the drift is 0.11 mV (hold, ff_hot,
   schematic).

CAL window at ss_cold
   With Mf at 20/0.5, CAL reached 2.418 V at 9 uA in Mc, 82 mV from the
   2.5 V window edge (block test of ncore, ss_cold, schematic). Mf is now 40/0.5 and CAL stays at 2.36 V (cal_loop,
   ss_cold, schematic).

ota_n supply current
   The first cut drew 24.7 uA because its narrow bias mirrors ran at 2.9 uA
   instead of 2.5 uA. The bias branches were resized and it now draws
   18.3 uA (block test of ota_n, tt, schematic).

vddl_sense load
   A single 0.42/50 pfet load has no model in the kit, whose 5 V pfet bins
   stop at L = 20 um. The load is two 0.42/20 pfets in series.

vddl_sense threshold
   The first sense device (0.42/4) tripped at 1.34 to 1.37 V of rising VDDL.
   At L = 3 it trips at 1.23 to 1.29 V rising and 1.08 to 1.17 V falling over
   the three corners (block test of vddl_sense, schematic).

Comparator hold latch at a DC operating point
   The NAND hold latch has a symmetric metastable DC solution before the
   first strobe, which drew about 94 uA at ff_hot in one operating point (block
   test of comp, schematic). It
   resolves at the first strobe. It is left as is, and the quiescent bench
   reads its current after the SAR has strobed the latch many times.

First SAR ran on code 0
   After reset the sequencer accepted the empty CODE synchroniser as a new
   code, ran a SAR on code 0 and only then calibrated the real code. The
   acceptance now waits until the synchroniser has been filled for three
   clocks.

Sequencer outputs while VDDL is absent
   The cosimulation's output bridges drive fixed 1.8 V levels whatever VDDL
   does, so a power-up run would show logic outputs high with VDDL at 0. Each
   output now leaves through a kit buffer (sky130_fd_sc_hd__buf_1) on VDDL,
   as the synthesised block's pins would.

Late anodic start
   A train of 20-clock pulses at code 31 left -88 pC a pulse at tt, -113 pC
   at ss_cold and -67 pC at ff_hot (pulse_charge, schematic, before the
   fix: 383, 492 and 291 nA against 150 nA). The anodic current crossed half
   amplitude 450 to 790 ns after its edge and the cathodic in 46 to 49 ns.
   In idle ota_p's output sits at VDD with XP pulled to VSS, so at the
   anodic edge it had to slew about 1.4 V before the ELEC cascode conducted.
   The cathodic phase starts from GAP with ota_n at its working point. A
   rising STIM now first runs one priming clock with both DACs on CAL and eq
   closed, and ANODIC only moves the pDAC's steering to ELEC. The anodic
   start is now 50 to 60 ns after its edge and the cathodic 45 to 49 ns,
   with -0.9 to -3.4 pC a pulse at code 31 (pulse_charge, all three
   corners, ncore extracted, with the eq switch of the R3 entry below). Parking ota_p as a follower on XP was not simulated. It
   would leave GAP at about VXP, still 1.1 V from its working point.

Hold drift through MFS in the drawn core
   The first layout drifted Mc's gate by +0.10 mV (+1.25 nA) over the
   200 us hold (hold, tt, extracted). MFS rises by about 0.24 V when Mf's
   bias turns off one clock after S5 opens, and 0.44 fF of wiring coupled
   it to MCG. Both S5 drains now leave the cluster sideways and MFS runs
   well below the held node, which cut the coupling to 0.31 fF and the
   drift to +0.07 mV (+0.86 nA).

Uneven S5 and S5B coupling to the held node
   The MCG link first ran beside the S5B gate wire and coupled 0.32 fF to
   S5B against 0.11 fF to S5, so the two gate edges did not cancel. The
   link now runs midway between the two gate wires, at 0.14 and 0.13 fF.

Label moved by Magic
   A label placed over a via was moved by Magic to the via layer, and MFS
   lost its metal3 label. Labels now sit on plain metal only.

Decoded sequencer outputs
   The flow's trace of the routed sequencer found 20 of its 26 output bits
   driven by logic, not by a flip-flop: every switch was decoded from the
   state and step registers, so S5 could glitch closed at GAP to CATHODIC
   (flow bench, before the change). Each switch is now decoded from the next
   state and step and registered, and the count reads 0 with the same clock
   timing (flow bench, seq_tb, pulse_charge at tt unchanged at 9.011 nA,
   ncore extracted).

Flow port buffers
   The stock flow buffers every port with clkdlybuf4s15_1 and repairs hold
   with dlygate cells. A trace that knew buffers by their names missed
   them, so the flow bench now takes each cell's function from Liberty and
   counts delay cells as buffers.

Model DAC tables from DC sweeps
   A DC sweep of the pDAC over its codes fell back to gmin stepping at every
   point in ngspice's hsa mode and took about 4 minutes. The pDAC
   and nDAC tables now come from one transient of 5 us stairs across the 32
   codes, read mid-stair with Gear integration, in 19 s and 40 s.
   Trapezoidal integration rang by about 0.26 uA at each stair.

False holds in the model
   Before the outputs were registered, the model saw S5 glitch in zero time
   on clock edges in Icarus and started a hold that did not exist. The model
   now reads the sequencer's outputs 1 ps after each edge and times each
   phase from the edge.

Negative phase delays
   The model's phase delays are the edges of ideal steps that carry each
   phase's charge. At codes 1 and 4 some read negative, down to -129 ns for
   the cathodic start at ss_cold, and a delay cannot run before its edge.
   A negative delay is moved to the other end of its phase, which keeps the
   phase's charge.

Model readings at six digits
   ngspice's meas and echo values kept about six digits, too few for the
   hold step. The hold and DAC tables are read from wrdata files.

CAL during the SAR's eq clocks
   The code-31 pulse run shows CAL near 3.05 V through the first SAR bits
   (pulse_charge, tt, ncore extracted). The eq switch, about 20 kOhm since
   the R3 runs, cannot hold tens of microamps of DAC difference at VMID, so
   CAL does not return to VMID in each bit's first clock. The SAR still
   ends on the same trims at every corner (3, 14 and 25 for codes 4, 17 and
   31, residual bench, ncore extracted), and the model, whose comparator
   reads the DAC currents alone, finds the same trims at tt. Nothing was
   changed.

IREF pin floating at power-up
   With the reference branch cascoded, IREF reached MN0 only through its
   cascode, whose gate bias needs VDD, so every channel transient stopped
   3 to 5 us into the supply ramp on a "timestep too small" at VCN. A long
   0.42/4 diode (MNS) from the IREF pin to MN0's drain now carries IREF
   until VCN is up and 0.1 to 0.3 nA afterwards. Its current also flows in
   MN0, so the mirror ratio is unchanged. power_up at tt then ran both
   supply orders with the earlier figures (VDD late 13.5 nA after the first
   microsecond, VDDL late 5.9 nA).

Hot-carrier current in the p cascodes
   With the new cascoded bias, the nDAC moved 1.9% when VDD rose from 3.3
   to 3.6 V at ff_hot. The p-mirror cascodes at L = 2 drew about 0.1 uA of
   hot-carrier substrate current into VBN, growing with their Vsd. At
   L = 4 the same step moves the nDAC 0.024% (block test of the bias with
   the DACs, ff_hot, schematic).

Composite replica against VDD
   A replica of nine units in three stacks of three tracked a 0.3 V supply
   step to only 0.036 to 0.038%, against 0.002% for a single unit, because
   the unit switch's drop moves 1.1 mV with VDD and the composite answers
   its drain voltage less than one unit does. Two stacks of two track to
   0.026 to 0.031% and still halve the replica's mismatch, so each replica
   had four units until the drift of the DAC ratio against temperature
   (below) replaced them with single units.

Cascode bias headroom
   The first cascode biases left the mirrors at 0.42 V of Vds against a
   saturation voltage of 0.37 V, and the replica current still moved up to
   0.045% for 0.3 V of VDD. Weaker bias diodes now give the n mirrors
   0.54 V and the p mirrors 0.65 V.

Full scale after the composite replica
   The composite draws about 3% less than one unit at the same gate, which
   raised the code-31 anodic current to 159.7 uA. MN2's and MP2's widths
   re-centred it near 155 uA, so that 30 mismatch samples keep about 3 uA
   of margin on each side at every corner.

Sequencer checks of the new S5 edge
   The first seq_tb run gave 4 failures at 2.5 us: the new falling-edge S5
   check fired on the reset transition from an unknown value. The check now
   compares only from a known previous value. The four-channel check of a
   pulse during another channel's SAR first sampled before STIM had passed
   its synchroniser and the priming clock, and now samples 8 clocks after
   STIM.

cal_loop search
   The noise run that shares cal_loop's search first stopped with "no data
   saved", because the AC run's save list still applied; the deck deletes
   its vectors before ``noise``. One measure name reused for both codes
   would have kept a stale value had the second failed, so each code has
   its own.

Sink spread after the copy of the p replica
   In the noise attempt of R22, with the n replica fed from a copy of the p replica (two stacks of two
   4.57/2 units), the nDAC reached 193.3 uA at trim 25 at ss_cold, above
   the source, and cal_loop found no bench current up to 8 uA that put
   9 uA in Mc (cal_loop, ss_cold, ncore extracted). The copy and the
   replica answered the corners differently. The copy is now four stacks
   of four 4.67/2 units, like the n replica, which brings the cathodic
   ss_cold to ff_hot ratio from 1.067 to 1.059 and leaves the source 1.5
   to 7.7 uA above the sink at trim 25 at every corner.

Monitor comparator offset
   The first emon comparator had a strobe-gated 0.42/4 tail, an 8/2 input
   pair and a 1/0.5 latch whose nodes drove a NAND hold latch directly. It
   decided within 10 ns, before its own kickback had settled (15 mV on VWH
   behind 2 pF, 7 mV on ELEC), and the hold latch loaded the two latch nodes
   unequally. At tt the upper edge read 26 mV against a VW of 39 mV, and 30
   samples spread from 12 to 72 mV (emon, schematic). A weak 0.42/20 tail on
   VDDL in series with the strobe switch now lets the pair integrate for
   about 100 ns, the latch devices are 1 um long, both latch nodes see equal
   inverters, and a NOR latch holds the decision.

Monitor bench step
   With a 10 ns maximum step the edges moved by up to 5 mV (the ff_hot lower
   edge read 41.8 mV instead of 37.0 mV), because the kickback's settling
   inside the integration was stepped over. The bench first kept a 2 ns
   step over its whole 3.5 us trials, about 43 CPU-seconds a run, or 24
   CPU-minutes for the corners and the 30 samples. It now strobes 0.2 us
   into each trial, stops at the read 2.5 us later, halves from 24.6 to
   50.2 mV in 8 steps of each edge (0.1 mV, with 25 and 50 mV on step
   boundaries), and holds the step under 2 ns only for the 202 ns of the
   decision, by a pulse source that sets a breakpoint every 3.6 ns there.
   A pulse of zero width set no breakpoints after its first edge, so steps
   grew to 15 ns and the edges moved by about 3 mV; every segment now has a
   width. The 30 samples take about 4 CPU-minutes, and every edge moved by
   at most 0.16 mV (emon, tt, 30 samples, schematic), which is about the
   bench's own numerical floor: sample 29's lower edge lands in different
   0.08 mV bins with uniform 2, 1 and 0.5 ns steps.

Four monitors on one window
   The four emon cells are strobed together after a common CHECK, and their
   kickback lands on VWH and VWL at once. With 2 pF on each line the ff_hot
   edges fell to 21.4 and rose to 47.0 mV (four cells on one bias, scratch
   deck, schematic). 8 pF on each line, to VMID, brings them back to
   30.9 to 43.0 mV at the three corners.

Long 5 V nfets
   nfet_g5v0d10v5 at L = 30 um has no model bin ("could not find a valid
   modelname"). The monitor's tail stays at L = 20 um.

Four-channel flow
   The first run of the flow with four channels stopped while reading its
   reports: the router had left one antenna violation, which the stock flow
   repaired with a diode cell. The diode has a timing view and no output
   pin, which the report and its reader did not expect. Such cells are now
   listed as passive, and the reader accepts a passive cell only when it has
   no output (tcltest cases flow-22 to flow-24).

Cosimulation ports wider than 32 bits
   The first array deck stopped advancing at 37.5 us, the clock edge at which
   the sequencer leaves reset, with ngspice spinning inside the Icarus shim.
   The shim keeps each port's value in 32 bits, and the four-channel wrapper
   had one input vector of 39 bits and one output vector of 118. The array
   now cosimulates ``rtl/seq4_cosim.sv``, whose nine ports are at most 28
   bits wide; the single channel's two vectors (12 and 31 bits) were within
   the limit all along.

Array run time
   The plan gave the array's transistor rows one deck a corner of about 16
   CPU-minutes, from about 1 CPU-second a simulated microsecond. The first
   deck held every array row in one 1620 us run from power-up (four SARs
   after reset, each channel's CHECK, channel 0's new code, SAR and two
   pulses with twelve victim holds, channel 1's SAR with its fault, pulses
   on all four and a last CHECK). At tt it had run 81 CPU-minutes when it
   was stopped, short of its end. Three things set the cost. ngspice spends
   about 2 CPU-minutes expanding the array's subcircuits and parameters
   before the first timepoint (``rusage``: 126 s of subckt and parameter
   expansion against 2.6 s of analysis for the first microsecond), the array
   has about 2300 MOS, four times the channel, at 40 to 60 ms a timepoint,
   and every SAR and ACAL clock of any channel takes about 200 timepoints.
   The deck's operating point was skipped with ``uic``, since every supply
   starts from 0 V, and the rows were split into two decks a corner that run
   side by side: ``array`` (residuals and crosstalk, 1025 us) and
   ``array_monitor`` (flags and idle current, 882 us), whose SARs after
   reset no longer wait for the residual readings. With ngspice's own
   tolerances the monitor deck took 23 CPU-minutes at tt and ff_hot, but at
   ff_hot it stopped at 67.5 us with "time reversal in Icarus Shim VPI": a
   timestep rejected after the sequencer had already moved on. The
   quiescent bench, the only channel deck at ngspice's own tolerances, has
   met the same error once. The monitor deck is back on the residual
   benches' tolerances. The 16 CPU-minute figure is not met
   (``signoff/pending``).

   A profile of the array deck's first 150 us at tt (``rusage``, one
   thread, schematic cells but ncore extracted) shows where the time goes:
   10501 circuit equations from about 2450 MOS, 58% of them in the 86
   level shifters and the sequencer's 118 output buffers; 118 s of subcircuit and parameter expansion and 34 s of parsing;
   then 357 s of analysis for 6639 accepted and 2128 rejected timepoints,
   275 s of it in device loading (9 ms an iteration, 3.5 iterations a
   timepoint). The timepoints crowd at the clock edges: in 100 us of SAR
   and ACAL, 58% of them fell in the first 100 ns after a rising edge,
   where the level shifters and output buffers switch at steps of about
   13 ps for 1.6 ns, and 11% at the falling edge; a quiet clock with no
   output change still costs about 60. Gear integration instead of the
   trapezoidal rule, on the same 150 us, took 11552 timepoints and 497 s of
   analysis against 8768 and 357 s, and was dropped. No setting short of
   looser tolerances than the residual benches' own brings the deck near
   16 CPU-minutes: a whole array of transistors costs about 4 CPU-seconds a
   simulated microsecond, and the rows need about 1000 us of it.

   ngspice's ``bypass`` is off by default, so every device is evaluated at
   every iteration. The long transients (residual, residual31,
   residual_supply, pulse_charge, settling, both temperature-swing decks
   and array_monitor) now set ``.options bypass=1``. Side by side at
   tt on this machine (one thread a run, schematic cells, ncore
   extracted), residual_supply took 136.7 CPU-s against 155.5 and settling
   167.7 against 178.1. Against the clean-clone CI run before it (no
   bypass, tt), residual read 2.054 nA against 2.020, pulse_charge 9.12
   against 8.83 nA, residual_supply 22.93 against 22.87 nA, the temperature
   swing 0.574 against 0.552 nA, settle_p and settle_n 0.304 and 0.236 us
   against 0.304 and 0.235 us, and array_monitor gave 0 wrong flags and
   188.181 uA as before, in 50 CPU-minutes. The saving is 6 to 12% on the
   channel's decks. In a clean-clone CI run with bypass, array_monitor took
   48, 52 and 45 minutes at tt, ss_cold and ff_hot against 61, 71 and 53
   without, but the array deck ran more than 91 minutes at every corner,
   against 79, 97 and 73 without, slower at tt and ff_hot, so the array
   deck runs without bypass.
   Bypass does not bring the whole array near 16 CPU-minutes a deck.

Crosstalk at ff_hot
   In the first whole run of the array deck at ff_hot (clean-clone CI, ncore
   extracted), two of the twelve victim holds read more than 150 nA: channel
   2's hold 0 clocks after channel 0's CATHODIC edge read 196.2 nA and
   channel 1's 0 clocks after its PRIME edge 150.2 nA, against 0.9 to
   78.3 nA for the other ten. The victims' charge over one of channel 0's
   pulses moved by up to 22.7 pC, against the 2 pC budget. The same run read
   the array's residuals after reset at 1.7, 38.2, 2.1 and 0.7 nA, channel
   1's hold spanning channel 0's new SAR. At tt the worst hold read 49.0 nA
   (channel 2, 1 clock after GAP), the residuals after reset 0.1 to 5.2 nA,
   and the charge shift 5.5 pC.

   Cause, simulated on scratch copies of the array deck at ff_hot (ncore
   extracted, 330 us each) in which channel 2 at code 31 opens S5 half a
   clock after one edge of a code-31 pulse on channel 0. At the GAP to
   CATHODIC edge VBP rose 12.8 mV within 15 ns and fell back with a time
   constant of about 0.4 us. Channel 2's CAL fell 100 mV and its Mc from
   5.33 to 4.41 uA, and Mc had come back only to 5.17 uA when S5 opened:
   153 nA frozen on Cs, against 0.3 nA without the pulse. With VMID ideal
   the figure was the same, so the loads' common return is not the path.
   The kick came with the pDAC's five bit switches opening at that edge. A
   scratch bench of the bias and two channels (schematic, ff_hot, channel
   1 in ACAL with S5 opening 2.5 us after channel 0's GAP to CATHODIC
   edge) read 101.6 nA with the bits opening at the edge, -40.4 nA with
   them left on, and 2.0 nA with no edge. Half-size dummy switches on the
   units' side of each bit switch, driven in antiphase to cancel the
   switches' gate feedthrough, left it at 101.8 nA, so the charge comes
   from the units themselves as their drains float up to VDD, not from
   the switches' gates.

   First attempt, backed out: seq kept both codes on the bit switches in
   every state but SAR, so that the steering alone turned a DAC on and
   off. The model's figures did not move (model_ideal.txt equal byte for
   byte), the logic benches passed with their mode tables changed to
   match, and on the scratch array decks at ff_hot channel 2's frozen Mc
   error half a clock after channel 0's edge went from 153 to -58 nA at
   CATHODIC and from -251 to -9 nA at PRIME. The whole array deck at
   ff_hot (``signoff sim``, ncore extracted) then read the CATHODIC case at
   -21.7 nA but channel 1's hold 0 clocks after PRIME at 182.6 nA, 1 of 15
   readings over the limit, and a charge shift of 29.1 pC; the residuals
   after reset and the monitor's flags did not move. The array's idle
   current at tt rose from 187.7 to 583.2 uA (array_monitor): with both
   steering cascodes off, each booster's output is parked on its DAC node
   (XP or XN), so with the bits left on the units' whole current flows
   through the park switch into the booster's output, which then sits at
   its rail. That also leaves every booster railed in IDLE, and PRIME
   starts from there, which is the likely cause of the worse PRIME case.
   The change was taken back. The channel's own rows at tt had held
   (residual 1.479 nA, pulse_charge 8.87 nA, settling 0.32 and 0.24 us,
   ``signoff sim``, ncore extracted), but its idle current would have broken
   iq.

   On the same two-channel bench, a buffer between the bias's replica and
   the shared lines took most of the kick: an ideal unity-gain buffer of
   20 kOhm output resistance driving VBP and VBN read 19.4 nA. A real one,
   matched source followers of 2 uA a line with the replica inside the
   loop, read 21.1 nA at ff_hot and 6.3 nA at tt, but at ss_cold the p
   follower's 1.15 V gate-source drop left the replica's cascoded sink
   0.38 V and the channel failed (-5.1 uA). A larger capacitor on VBP made
   it worse (2 pF to 10 pF: 584.5 nA), because the same kick then lasts
   longer into the victim's ACAL.

   Second attempt: the bias's two 2 pF capacitors on VBP and VBN are gone,
   so that the shared lines carry only the units' gates and recover
   faster from a neighbour's edge. Two-channel bench: 36.8 nA at ff_hot
   (101.6 before), 10.2 nA at tt (24.2), 20.1 nA at ss_cold (28.8). Scratch
   array decks at ff_hot (ncore extracted), channel 2's frozen Mc error
   half a clock after channel 0's edge: 62 nA at CATHODIC (153 before) and
   -111 nA at PRIME (-251), where the kick is on VBN as the n-units turn
   on. The channel's residual row did not move (residual, ``signoff
   sim``, ncore extracted: 1.477 nA at tt, 3.683 nA at ss_cold, as before).
   The array's rows at every corner come from the CI run (README, Array
   results).

Array readings after a SAR
   The first readings of that run stopped at channel 1's S5 opening at
   190 us, which ends the ACAL after its SAR and is followed by IDLE, not by
   a hold. Openings with no drive on ELEC after them are now passed over,
   unless they fall 0 to 3 clocks after one of channel 0's edges.

A failed calibration that has gone
   A channel calibrated with 12 uA into its CAL during the SAR and the ACAL
   after it is left trimmed two LSB high. If the current is gone by the next
   CHECK, that CHECK's own ACAL leaves Ia - Inc = -5 uA on ELEC at code 17,
   which is -25 mV, inside the window, and no flag rises (logic4 variant,
   ideal parameters). The flag in CHECK comes only while the fault lasts
   through CHECK's ACAL, where Mc takes 7 uA and ELEC then sees -12 uA, or
   -60 mV. The array deck therefore keeps the 12 uA on through every ACAL of
   channel 1, its last CHECK's included, as a lasting fault would.

DAC ratio against temperature
   A trim found by the SAR at 85 C and held at -20 C left 713.9 nA at
   code 28 and 127.0 nA at code 22 (temp_swing, tt, ncore extracted). The
   replicas were composites of four units in two stacks of two, fed 5.68
   and 4.86 uA so that the units came to 6 and 5 uA at 27 C. A stacked
   unit does not behave as one unit of twice the length, and the error
   moves with temperature: from 85 to -20 C the nDAC's code-31 current
   rose 2.5% and the pDAC's 0.5% (DC operating points of the core, tt,
   3.3 V), so the ratio went from 1.2001 to 1.2237 and at code 28 the sink
   outgrew the source by more than the offset unit's 1.5 uA. Each replica
   is now one unit at one unit's current, fed 5 uA by a copy of MN0 and
   6 uA by six fifths of MP0. The ratio then moves by 0.05% at most from
   -20 to 85 C at ss and ff at 3.0 and 3.6 V, and at tt at 3.3 V (same
   operating points, code 31, run by hand; tt at 3.0 and 3.6 V not run),
   and temp_swing reads at most 0.55 nA at tt and 0.76 nA at ff_hot in
   both directions. The single unit's mismatch widens the code-31 anodic
   current over 30 fixed-seed samples to 148.7 to 162.0 uA at tt, 148.1
   to 162.7 uA at ss_cold and 148.6 to 161.5 uA at ff_hot (sigma 3.4, 3.8
   and 3.3 uA, make fullscale, ncore extracted), still inside 145 to
   165 uA. Two pDAC units at 10 uA with a bit-1 switch copy, 5 uA more
   from VDD, gave sigma 2.9 to 3.3 uA but 165.2 uA in one ss_cold sample,
   and was not kept. In the clean-clone CI of the single-unit replicas
   residual_supply read 22.9, 24.5 and 14.0 nA at tt, ss_cold and ff_hot
   (4.0, 1.6 and 7.2 nA before), and the array's worst crosstalk hold
   100.5 nA at ff_hot (81.7 nA before), both inside 150 nA. Neither change
   was traced further.

SAR trial start at ss, 3.0 V, 85 C
   At ss_cold's process and supply the SAR at 85 C trimmed code 28 to 24,
   whose sink exceeded the source by 3.58 uA, so the residual missed at
   85 C itself and at -20 C (temp_swing, and its use deck rerun at 85 C
   with trim 24, ncore extracted). Each trial after the first was set on
   the edge that started its free clock. In the eq clock before it the
   previous trial still drove CAL, and the eq switch's 20 kOhm could not
   hold CAL near VMID against tens of microamps: CAL sat at 2.74 V (3.0 V
   supply) after trial 16, the DACs into CAL left regulation, and under
   trial 24 CAL fell only to 2.63 V by the strobe, so bit 3 was kept
   (swing_sar rerun with CAL saved). The comparator was strobed at the end
   of the free clock and read a clock later, so the next trial could not be
   set before that eq clock. The strobe now rises on the falling edge in
   the middle of the free clock, the decision is read on the rising edge
   that ends it, and that edge sets the next trial with eq closed. Every
   trial so starts from CAL held against that trial's own imbalance, on the
   side to which the free clock then moves it. The last of the 11 clocks
   holds the trim with eq closed, so READY keeps its timing. CAL runs free
   for half a clock before the strobe instead of a whole one; at the
   offset unit's 1.5 uA that still moves CAL by about 0.9 V on CCAL's
   4 pF (hand figure). Besides S5 and the monitor's strobe, the strobe is
   the only falling-edge output, and it drives only the comparator's latch.
   temp_swing at ss_cold then trims code 28 to 23 at both ends and reads
   0.66 nA worst, and at tt and ff_hot 0.55 and 0.76 nA (signoff sim,
   one corner each, ncore extracted). The residual bench at ss_cold trims
   code 17 to 13, where Ia - Inc is 7.24 uA and the offset unit rejects
   14, and reads 3.2 nA worst. The strobe's falling edges are also where a
   neighbour's S5 may open. In the array bench channel 1's first S5
   opening falls inside channel 3's SAR, and its residual after reset went
   from -10.1, -5.57 and -24.5 nA to -23.2, -9.48 and -46.2 nA at tt,
   ss_cold and ff_hot (array, clean-clone CI, ncore extracted); the other
   three channels moved by less than 0.5 nA. The worst crosstalk hold read
   45.0, 34.4 and 100.2 nA, against 46.7, 57.6 and 100.5 nA before. All
   stay inside 150 nA. That the strobe moves channel 1 was read from the
   timing and not traced in the circuit. Keeping the strobe on the rising
   edge would take three clocks a bit, 15 clocks a SAR, and move READY and
   every bench's schedule by 20 us.

Review runs
-----------

R1, CAL and Mc at the ends of Mc's range (cal_loop, schematic)

   ============  =========  =========  ==============  ==============  ============
   Corner        CAL at     CAL at     Mc's gm at      Mc's gm at      Worst phase
                 0.5 uA     9 uA       0.5 uA          9 uA            margin
   ============  =========  =========  ==============  ==============  ============
   tt            1.546 V    2.231 V    5.9 uS          14.0 uS         87.0 deg
   ss_cold       1.784 V    2.362 V    6.6 uS          17.6 uS         84.1 deg
   ff_hot        1.277 V    2.135 V    5.2 uS          10.5 uS         88.6 deg
   ============  =========  =========  ==============  ==============  ============

   CAL stays inside 0.5 V to VDD - 0.5 V and Mc's gm below 20 uS at every
   corner. The loop is broken at Mf's gate, where CAL's load does not change.

R3, power-up with one supply late (power_up, ncore extracted)
   In the first order VDD and IREF are present from the start, VDDL is held
   at 0 for 500 us and every level shifter starts in its unsafe state by
   ``.ic``. The second order (``--at vdd_late=1``) has VDDL and IREF present
   from the start and VDD held at 0 for 500 us, with VMID following it. The
   third case (``--at vdd_ramp=1``) is the first order with VDD rising from 0
   in the first 10 us and no ``.ic``, so each shifter starts from 0 and takes
   whatever state SAFE and its input give it. The late supply then rises in
   10 us, and each run ends 50 us after it starts to rise. RST_N is low
   throughout. The first microsecond is counted from the moment VDD appears
   or starts to rise, which is time 0 in the first and third cases and
   500 us in the second. The criterion is a current below 150 nA in the
   load's 5 kOhm branch (i(vload)) after that microsecond. The 10 pF load
   capacitor returns to VMID outside that branch, and its current is not
   read.

   ===========  =========  ========  ============  ============  ==========  ============  ===============
   Late supply  VDD        Corner    Peak, first   Charge,       Worst       Charge,       SAFE
                                     microsecond   first         after       whole run
                                                   microsecond
   ===========  =========  ========  ============  ============  ==========  ============  ===============
   VDDL         instant    tt        23.0 uA       -1.215 pC     5.36 nA     -1.215 pC     high at 0.86 ns
   VDDL         instant    ss_cold   24.1 uA       -1.281 pC     4.46 nA     -1.281 pC     high at 1.07 ns
   VDDL         instant    ff_hot    22.5 uA       -1.177 pC     6.16 nA     -1.189 pC     high at 0.73 ns
   VDD          10 us      tt        13.5 nA       -0.013 pC     39.0 nA     -0.134 pC     at most 0.053 V
   VDD          10 us      ss_cold   12.1 nA       -0.011 pC     41.7 nA     -0.121 pC     at most 0.067 V
   VDD          10 us      ff_hot    16.3 nA       -0.015 pC     33.0 nA     -0.152 pC     at most 0.041 V
   VDDL         10 us      tt        13.5 nA       -0.013 pC     131.1 nA    -0.134 pC     high at 4.55 us
   VDDL         10 us      ss_cold   12.0 nA       -0.011 pC     117.5 nA    -0.121 pC     high at 5.00 us
   VDDL         10 us      ff_hot    16.3 nA       -0.015 pC     121.7 nA    -0.163 pC     high at 4.17 us
   ===========  =========  ========  ============  ============  ==========  ============  ===============

   Every case meets that criterion. The load as a whole is not held to
   150 nA after the first microsecond. With VDD ramped from 0 and VDDL
   late, its 10 pF carries a spike of a few nanoseconds, far above 150 nA,
   as SAFE rises. No requirement limits the current at power-up.

   With VDDL late and VDD instant, the peak of the first microsecond is the
   charge of the switches that ``.ic`` turned on, which SAFE clears within
   about 1 ns. With VDD late, SAFE stays low because VDDL is already
   present, and each shifter takes the state of its input as VDD rises.
   While VDD was still absent the 5 kOhm branch carried at most 0.68 nA
   (tt), 0.33 nA (ss_cold) and 0.99 nA (ff_hot).

   During the ramp of VDD the 5 kOhm branch carries about 14 nA, because
   VMID follows VDD and charges ELEC's own capacitance through the 5 kOhm
   load. The worst reading of the second and third cases is a blip of
   about 0.1 us as SAFE or the shifters settle at a VDD of 0.9 to 1.2 V. The pull-downs on XP
   (gates PEB and PCB) then discharge XP from 0.7 to 0.9 V in about 30 ns,
   and the step couples into ELEC through the off cascode (power_up deck
   rerun by hand with XP, ELEC and the shifter outputs saved, tt, both
   cases).

   The third case first missed the requirement, with 174 nA at tt and
   199 nA at ff_hot (same bench and corners, eq switch 1/0.5 and 2/0.5).
   When SAFE fell, 7 us into the rise of VDDL, the eq shifter took the
   sequencer's reset value and joined CAL, still near 0.1 V with about
   4 pF, to VMID. The charge was drawn through VMID's 100 Ohm source, so
   VMID dipped by about 30 mV and the load carried the part of that step
   that ELEC's own capacitance held back. In the first case ``.ic`` had
   already pulled CAL to 1.56 V, which hid the step. An eq shifter whose
   safe state is on was tried by hand and gave 139.8 and 129.8 nA, but it
   breaks the rule that every shifter rests with its switch off. The eq
   switch is now 1/2 and 2/2, about 20 kOhm at VMID, so CAL's first charge
   is spread over a time constant of about 80 ns (4 pF and 20 kOhm, an
   estimate) and VMID no longer dips. In the hand rerun at tt the worst
   reading of the third case is the XP blip above, 3.7 us into the ramp.
   This was not checked by hand at ss_cold and ff_hot.

R5, S5 opening (hold, schematic)
   An ACAL with S5 closed, S5 opening alone, and one clock later both DACs on
   ELEC. The step on Mc's gate across S5's opening and the change of Mc's
   current once the steering has moved:

   ========  ======  ===============  ===============  ===================
   Corner    Code    S5 input         Step on Mc's     Change of Mc's
                                      gate             current
   ========  ======  ===============  ===============  ===================
   tt        4       on time          -0.151 mV        -1.83 nA
   tt        4       5 ns late        -0.152 mV        -1.84 nA
   tt        31      on time          -0.174 mV        -2.49 nA
   tt        31      5 ns late        -0.175 mV        -2.50 nA
   ff_hot    4       on time          -0.284 mV        -2.90 nA
   ff_hot    4       5 ns late        -0.283 mV        -2.89 nA
   ff_hot    31      on time          -0.237 mV        -2.66 nA
   ff_hot    31      5 ns late        -0.238 mV        -2.68 nA
   ========  ======  ===============  ===============  ===================

   The budget is 1.5 mV (30 nA), the stretch 0.5 mV.

R7, droop of Mc's gate over 200 us at code 4 (hold, schematic)

   ========  ===================  ===================
   Corner    gmin 1e-12           gmin 1e-15
   ========  ===================  ===================
   tt        +0.456 mV, +5.51 nA  below 1 uV, +0.004 nA
   ff_hot    +0.741 mV, +7.46 nA  -0.114 mV, -1.15 nA
   ========  ===================  ===================

   The meas values have a resolution of 1 uV on the gate and 1 pA on Mc's
   current.

Drawn core (signoff/ncore.toml, extracted)
   ncore is 95.3 by 57.6 um (5486 um2). The 31 units and the free slot sit
   in a 4 by 8 common-centroid array inside a ring of dummies, ten columns
   by six rows of W/L 4/2 cells at a 5.0 by 7.0 um pitch, with bit 4 in a
   checkerboard and bits 3 to 0 placed symmetrically about the centre. Each
   column carries the five drain tracks D0 to D4 on metal2. The bit switches
   and the offset unit with its two dummies form one row below the array.
   Mc, its clamp, S5 and S5's dummies sit in one cluster beside Cs, and Mf
   is alone in a deep-n-well pocket whose p-well tap is MFS. The extracted
   core has 453.8 fF of wiring capacitance. DRC is clean in the kit's
   KLayout deck and in Magic's full rules, and LVS matches 48 devices and 16
   ports, after signoff drops the 31 dummies whose terminals are all on VSS.

   Magic's extraction adds about 49 fF from MCG to VSS for the metal4 over
   metal3 overlap under Cs's top plate, although the MIM device already
   models the plate, and it gives the S5 dummies (source on drain) the held
   node's whole diffusion area. The extracted hold therefore reads a step
   about 5 % small and a junction leakage high. The schematic run of the
   same bench (``signoff sim signoff/ncore.toml core_hold --schematic``)
   reads 2.0 nA at tt and 3.8 nA at ff_hot, against 0.58 and 1.57 nA
   extracted (tt, ff_hot). The gap is larger than those 5 % and has not been
   analysed. Both are far inside 150 nA, and the item stays in
   ``signoff/pending`` as a tool row.

Residual run around S5's openings (residual deck rerun by hand, tt, schematic)
   The residual deck was rerun with CAL and Mc's gate also saved and a 20 ns
   print step. The SAR found trims 3, 14 and 25 for codes 4, 17 and 31. In
   each CHECK, CAL read 1.725 V, 1.669 V and 2.011 V 0.2 us before S5 opened.
   Mc's gate moved by -0.20 mV, -0.19 mV and -0.27 mV from 0.2 us before to
   2 us after the opening, and 200 us after the opening it was within 1 uV of
   its value at 2 us. It was read at those three instants only. One clock after
   the opening both DACs moved to ELEC. 1 us later the load current read
   2.5 nA, 4.8 nA and 13.4 nA, and at the reading, 200 us after the opening,
   2.4 nA, 2.0 nA and 4.2 nA.

Simulator tolerance
   The code-31 residual moves from 4.212 nA at reltol 1e-5 to 4.211 nA at
   reltol 1e-6 (residual31, tt, schematic, no mismatch), about 1 pA. The run
   took 3.7 and 7.4 minutes of CPU time. The print step of the transient
   also bounds ngspice's internal step: raising it from 20 ns to 500 ns moved
   the code-31 residual of one mismatch sample from 2.7953 nA to 2.7941 nA
   and cut the run from 5.1 to 3.0 minutes of CPU time (residual31, tt,
   schematic, sample 1), so the residual benches use 500 ns.

R22, noise frozen on Cs (noise, ncore extracted, estimate from .noise)
   The bench puts the core in ACAL with S5 closed at codes 4 and 31, with
   Mc placed at 4.75 uA by the same secant search as cal_loop, and runs
   ``.noise`` at Mf's source. The rms over the band, times Mc's gm, is the
   current that Cs freezes when S5 opens. S5's kT/C on Cs (64 uV at 27 C)
   is added in quadrature by hand, because the kit's fully-on 5 V nfet reads
   negative thermal noise. The band starts at 1/(2 pi 200 us), because
   slower noise moves the DACs and the held correction alike, and ends at
   pi/2 times the pole of S5 into Cs (46 MHz at tt). ngspice has no
   periodic noise analysis, so this is an estimate.

   ==========================  =======  =======  =======
   Design                      tt       ss_cold  ff_hot
   ==========================  =======  =======  =======
   Before (code 31)            66.4 nA           66.2 nA
   Cascoded bias (code 31)     39.7 nA  40.3 nA  40.4 nA
   Cascoded bias (code 4)      6.4 nA   6.6 nA   6.5 nA
   Single-unit replicas (31)   50.5 nA  53.2 nA  48.9 nA
   Single-unit replicas (4)    7.6 nA   7.9 nA   7.5 nA
   ==========================  =======  =======  =======

   The single-unit replicas, which keep the DAC ratio over temperature,
   raised the estimate at code 31 by a fifth to a third, and the n
   replica's single unit now gives the largest part, 34 nA at tt (noise,
   signoff sim at the three corners, ncore extracted). The budget of 20 nA
   rms is not met. On the cascoded bias the largest parts at code 31, tt,
   were the p replica's sink MN2 and the p-mirror reference MN6 (about 16
   nA each), the n replica's four units (about 20 nA together), MP0 and MP2
   (9 to 10 nA each), the p replica's units (12 nA together) and ota_p's
   input pair (7 nA), 34 nA of it thermal and 20 nA flicker.

   Three attempts brought the estimate down, on a branch that was then
   backed out. First, the n replica's current was copied from the p
   replica on VBP instead of being mirrored from PREF, so the IREF mirror,
   the p replica and the cascode bias move both DACs alike and cancel on
   CAL, and the n replica became sixteen units in four stacks of four
   (26.0 nA at code 31, tt). Second, CAL's capacitor went from 4 to 12 pF
   and ota_p's input pair from 10/2 to 20/4 (17.6 nA). Third, the pair
   went to 40/4 and the copy got a second cascode (16.9, 16.8 and 18.6 nA
   at tt, ss_cold and ff_hot). That design met every row that was run on
   it by hand, but the whole residual bench at tt then read 611 nA at
   code 17: the SAR left 0.61 uA, and Mc was held off (residual, tt, ncore
   extracted, in a clean-clone CI run that was stopped after it). The cause was not found before the
   change was backed out. The likely suspects are the ACAL loop, four
   three times slower at Mc's low end with 12 pF on CAL, and the copy's new
   spread at the low end of Mc's range.

R24, cal_loop and CI time
   cal_loop found Mc's range ends with a 321-point DC sweep of the whole
   channel core with every node saved, about 17 to 18 CPU-minutes a corner
   here. It now takes one operating point at no bench current and a secant
   search for each end, two operating points each, saving only Mc's
   current, CAL and the probed nets. CAL, Mc's gm and the phase margin are
   the same to ten printed digits at tt, ss_cold and ff_hot, and the bench
   takes about 25 CPU-seconds a corner. ``.ci/run`` runs the configurations
   side by side. A clean-clone CI run took 47 min 22 s and 272 CPU-minutes
   on this machine while a 4-job design run shared it. Its slowest benches
   were residual31 (30 samples, about 290 s each), residual, pulse_charge,
   compliance and residual_supply (about 760, 710, 415 and 390 s a corner).
   The previous design's CI took 18 to 19 minutes and 120 CPU-minutes on a
   faster machine of the same kind; a residual31 run of the previous and
   the present design side by side here took 3.7 and 4.1 CPU-minutes.

R27, truncation tolerance and KLU (side by side at tt, ncore extracted)
   Every channel deck that cosimulates seq holds XSPICE devices, and ngspice
   then lowers trtol from 7 to 1 for the whole circuit. The decks behind
   CI's rows (residual, residual31, residual_supply, pulse_charge, settling
   and quiescent) now set ``.options klu xtrtol=7``, which keeps ngspice's
   own truncation factor and solves with KLU. reltol, abstol and vntol stay as they were. We ran each
   transient bench at tt before and after the change, side by side on this
   8-core machine with one ngspice run a core, nominal and two fixed-seed
   mismatch samples each. The times are the wall seconds of each ngspice
   run, from its run folder's file times, with one run a core.

   ================  ===========  ======================  ======================  ==========  =========
   Bench             Run          Before                  After                   Seconds     Timepoints
   ================  ===========  ======================  ======================  ==========  =========
   residual          nominal      -0.806, 1.479, 0.083    -0.806, 1.479, 0.089    602 / 326   40960 / 25584
   residual          sample 1     -0.649, 1.430, 0.199    -0.645, 1.428, 0.198    614 / 354   41364 / 25749
   residual          sample 2     -0.902, 0.444, 2.298    -0.888, 0.450, 2.301    608 / 387   41257 / 25807
   residual31        sample 1     0.1987 nA               0.1983 nA               195 / 110   14513 / 9073
   residual31        sample 2     2.2975 nA               2.3037 nA               207 / 118   14477 / 9023
   residual_supply   nominal      4.006 nA                4.008 nA                219 / 147   14457 / 9108
   residual_supply   sample 1     47.40 nA                47.40 nA                244 / 125   14719 / 9205
   residual_supply   sample 2     31.48 nA                31.47 nA                224 / 133   14689 / 9094
   pulse_charge      nominal      9.33 nA                 9.86 nA                 489 / 266   30033 / 18647
   pulse_charge      sample 1     8.75 nA                 7.68 nA                 435 / 266   30464 / 18868
   pulse_charge      sample 2     9.11 nA                 9.57 nA                 444 / 284   30397 / 18767
   settling          nominal      0.311, 0.233 us         0.324, 0.230 us         191 / 140   19042 / 17598
   settling          sample 1     0.319, 0.236 us         0.311, 0.236 us         197 / 170   19028 / 17633
   settling          sample 2     0.324, 0.236 us         0.327, 0.229 us         206 / 175   19062 / 17587
   quiescent         nominal      74.141 uA               74.141 uA               73 / 33     2912 / 1877
   agreement         nominal      1.604 nA                1.601 nA                240 / 130   14267 / 8967
   ================  ===========  ======================  ======================  ==========  =========

   The residual rows give codes 4, 17 and 31 in nA, settling gives the
   anodic then the cathodic phase, and agreement gives the model's gap to
   the transistors' code-31 residual, whose residual31 deck is timed. Every
   trim is the same before and after (3, 13 and 25 or 24), and CAL at the
   S5 opening reads the same to six digits (1.81485 and 2.08839 V). The
   pulse-charge figure moves by up to 1.1 nA, because the code-31 charge
   of a pulse (-2.19 against -2.32 pC at nominal) is the small difference
   of two 15.5 nC phases. The largest change, 0.25 pC in sample 1, is
   16 ppm of either phase. The phase widths agree within 1.5 ns. settling keeps its own 20 ns step limit, so it gains least.
   The same set of runs took 102 CPU-minutes before and 64 after (user
   time of each ``signoff sim``).

   residual_supply's mismatch samples read 47.4 and 31.5 nA against 4.0 nA
   at nominal, because the two DACs no longer move together over the step.
   At nominal the pDAC and the nDAC change by -45.4 and -49.1 nA, in sample
   1 by -4.4 and -51.4 nA, and in sample 2 by -81.9 and -47.9 nA. The
   largest, 0.053% of full scale, is just over the 0.05% that the bias was
   designed for. The row is judged at the nominal corners, where it holds
   with a wide margin, and no mismatch run of it is in CI.

   A clean-clone CI of this change took 30 min 12 s and 191 CPU-minutes,
   both configurations SIGNOFF PASS. The host ran slower than during the
   side-by-side runs: residual31 took 142 to 175 s a sample there, and
   153 and 154 s for two samples run together on the idle machine
   afterwards, against 110 to 118 s above. Its longest benches, in minutes
   of run time summed over their runs, were residual31 (30 samples, 81),
   residual (21), compliance (19.5), pulse_charge (15), the model (11, and
   8 more in the fault that reruns it) and settling (9.5).

compliance on held stairs (compliance, ncore extracted)
   compliance has no XSPICE device, and KLU made it no faster (340 against
   321 s at tt). Every point of its DC sweep started ngspice's dynamic gmin
   stepping, as the DC sweeps of the model's DAC tables did. An iteration
   limit of 400 (itl2), gmin 1e-12 and rshunt 1e15 or 1e9 each still
   stepped at every one of the first 27 to 42 points, where those runs were
   stopped. The bench now holds ELEC on
   20 mV stairs of 2 us from 0.4 V to VDD - 0.4 V, each step taking 50 ns,
   and reads every stair at its end with Gear integration, as the model's
   DAC tables are read. The figures move by 0.05 to 0.17 nA, at most about
   1e-6 of the current, and a run takes 34 s at tt instead of 321 to 388 s.

   =========  ==========================  ==========================
   Corner     DC sweep: pDAC, nDAC        Stairs: pDAC, nDAC
   =========  ==========================  ==========================
   tt         0.000583 %, 0.000481 %      0.000689 %, 0.000548 %
   ss_cold    0.000193 %, 0.000367 %      0.000224 %, 0.000458 %
   ff_hot     0.00196 %, 0.000873 %       0.00207 %, 0.000928 %
   =========  ==========================  ==========================

   At tt, 4 us stairs read 0.000670 % and 0.000548 %, and reltol 1e-5
   read 0.000671 % and 0.000548 %, so the 2 us stairs are settled. The DC
   figures come from the CI run above and the stair figures from runs of
   the bench alone.

Model block benches side by side (model, ncore extracted)
   The model ran its eight block decks one after another, 218 s at tt in
   CI, of which the nDAC table took 85 s. The pDAC and nDAC tables now run
   together, then Mc, the hold and the four delay decks, which need only
   the tables' bias and trims. The model at tt takes 104 s and writes the
   same parameter file to every digit. The fault that reruns the model at
   every corner gains most, because it runs alone after the other rows.

   The clean-clone CI with both changes took 27 min 17 s and 187
   CPU-minutes (185.1 user, 1.8 system), both configurations SIGNOFF PASS,
   every row's figure the same as in the run before apart from compliance.
   The host was slower again (residual31 about 165 s a sample), so the
   spec rows took 23.4 minutes as before, and the faults 3.3 minutes
   instead of 5.4. Its longest benches: residual31 (30 samples, 4936 s in
   all), residual (1385 s, three corners), pulse_charge (1085 s), settling
   (873 s) and residual_supply (498 s), in wall seconds of each run. A
   last clean-clone CI, with only documents, plots and the pending list
   changed on top, took 26 min 26 s and 182 CPU-minutes with the same
   figures.

   power_up keeps trtol 1. Its readings are peaks of short blips. Both
   settings were run side by side at tt (power_up, ncore extracted), trtol 1
   first: the worst reading after the first microsecond was 131.3 against
   120.9 nA in the VDD ramp case (limit 150), 4.98 against 3.00 nA with
   VDDL late, and 38.76 against 38.89 nA with VDD late. The runs took 10 to
   16% less time with the options. The options were taken out of that deck
   again, so that the review runs keep the finer step where a peak is read.

R25, supply step after the hold (residual_supply, ncore extracted)
   Code 31 from power-up, CHECK after READY, VDD stepped by 0.3 V over
   20 us starting 60 us after S5 opens (down from 3.3 and 3.6 V, up from
   3.0 V at ss_cold), residual read 200 us after the opening. Each DAC's
   change is read between the start of the step and the reading.

   ==========  =========================  =========================
   Corner      Old bias: residual,        Cascoded bias: residual,
               pDAC and nDAC change       pDAC and nDAC change
   ==========  =========================  =========================
   tt          711 nA, -517, -1226 nA     4.0 nA, -45, -49 nA
   ss_cold     724 nA, +547, +1275 nA     1.6 nA, +41, +44 nA
   ff_hot      631 nA, -432, -1063 nA     7.2 nA, -40, -46 nA
   ==========  =========================  =========================

   The old bias's mirrors had drains that followed VDD. Every mirror is now
   a wide-swing cascode, its reference branch included, with a long diode
   (MNS) that carries IREF until the cascode bias is up. The noise attempt
   of R22, which copied the n replica's current from VBP, first read 151,
   78 and 207 nA here, because its copy's drain sat on VBN while the copy
   works at only 0.25 V; a second cascode brought it to 34, 10 and 45 nA.

R26, anodic full scale over mismatch (fullscale, ncore extracted)
   The code-31 anodic current into ELEC at VMID over 30 fixed-seed mismatch
   samples a corner (``make fullscale``), in uA:

   ==========  ============================  ============================
   Corner      Old bias: range, mean, sigma  Cascoded bias
   ==========  ============================  ============================
   tt          146.8-166.1, 157.6, 5.11      150.3-160.8, 155.6, 2.28
   ss_cold     144.2-163.3, 156.1, 5.26      151.3-162.0, 156.8, 2.43
   ff_hot      147.1-169.3, 158.7, 5.28      149.0-159.9, 154.2, 2.44
   ==========  ============================  ============================

   The old bias leaves the 145 to 165 uA window at every corner. The
   replicas are now composites of four units in two stacks of two, the
   replica's regulating pair is four times larger, and the mirrors are
   7.6/16 and 8/8. At tt about 1.3% of sigma remains: ota_p's offset
   (0.8%), the replica (0.85%), the IREF mirror pair (0.46%) and the pDAC
   units (0.30%), from hand-run 1 mV threshold shifts on the cascoded
   bias. These runs were made before the channel level was split off, which
   changed no device of the bias or the DACs.

Crossing corner ss_lowrc, CAL at 9 uA (make crossing, ncore extracted)
   CAL sat 11 mV inside its window at ss, 3.0 V, low R and C with Mc at
   9 uA. residual31 reads CAL at each S5 opening. Over 30 fixed-seed
   samples at ss_lowrc the highest CAL was 2.3699 V (sample 19, Mc at
   7.8 uA), 130 mV below VDD - 0.5 V, and the largest residual 10.05 nA
   (sample 25). That run was made on the design before the cascoded bias and the channel
   level (its code-31 anodic current spread 143.1 to 167.7 uA, the R26
   case). Repeated on the present design, the highest CAL was 2.4240 V
   (sample 12), 76 mV below VDD - 0.5 V, and the largest residual 5.30 nA
   (the same sample).
   In the second run sample 12 needed 7.9 uA of Mc. Neither run reached
   the 9 uA case behind the 11 mV margin in these samples;
   cal_loop's own 9 uA point at ss_cold reads CAL at 2.36 V. CAL's ACAL
   point was left as it was.

Crossing corners
----------------

The three sign-off corners leave out the crossings of the specification's
ranges. We ran each block's shortest bench once at five of them, outside CI,
with ``make crossings`` (configuration ``reviews/crossings.toml``, which
includes the sign-off configuration and adds these corners). Slow and cold at
3.0 V is ss_cold, which CI runs.

============  =======  =====  ===========  ============  =======
Corner        MOS      VDD    Temperature  Res and cap   VDDL
============  =======  =====  ===========  ============  =======
ff_hot_lowv   ff       3.0 V  85 C         low           1.62 V
ss_lowrc      ss       3.0 V  -20 C        low           1.62 V
ff_highrc     ff       3.6 V  85 C         high          1.98 V
ss_hot        ss       3.0 V  85 C         high          1.62 V
ff_cold       ff       3.6 V  -20 C        low           1.98 V
============  =======  =====  ===========  ============  =======

Every figure below is from one run of each bench at each corner, with ncore
extracted and every other block a schematic. The residual is one run of the
residual31 deck without mismatch (``--samples 0``). The compliance row sets
VDD to 3.0 V at every corner, so ff_highrc and ff_cold were judged there at
3.0 V. The quiescent limit holds at tt only, and its figures are given for
comparison.

============  ========  ==========  ==========  =========  =========  =========  ================  ========  ==========
Corner        anodic    pDAC        nDAC        pDAC       nDAC       ACAL       CAL at Mc 0.5     Mc's gm   Residual
              current   compliance  compliance  phase      phase      phase      and 9 uA          at 9 uA   at code 31
              (uA)      (%)         (%)         margin     margin     margin                                 (nA)
============  ========  ==========  ==========  =========  =========  =========  ================  ========  ==========
Limit         145-165   1           1           50 deg     50 deg     50 deg     0.5 to VDD-0.5 V            150
ff_hot_lowv   157.17    0.0022      0.0009      83.8 deg   78.9 deg   88.6 deg   1.273, 2.158 V    9.8 uS    5.20
ss_lowrc      155.99    0.0008      0.0008      82.1 deg   78.3 deg   85.9 deg   1.781, 2.489 V    12.7 uS   4.45
ff_highrc     157.87    0.0006      0.0003      84.4 deg   79.9 deg   85.9 deg   1.251, 1.961 V    13.8 uS   1.71
ss_hot        156.84    0.0006      0.0004      84.2 deg   80.3 deg   86.2 deg   1.501, 2.393 V    10.2 uS   3.42
ff_cold       157.67    0.0008      0.0006      82.6 deg   77.7 deg   86.8 deg   1.545, 2.106 V    16.9 uS   0.94
============  ========  ==========  ==========  =========  =========  =========  ================  ========  ==========

The benches are dac_dc (anodic current), compliance, loop (worst of codes 1
and 31), cal_loop (worst of Mc at 0.5 and 9 uA), quiescent, residual31 and
settling. The residual and settling runs were made after the eq switch was
made weaker (see R3); the other benches do not depend on it. Anodic
settling read 0.38, 0.30, 0.33, 0.36 and 0.28 us and cathodic settling
0.26, 0.25, 0.23, 0.24 and 0.23 us, against 5 us.
The supply current with outputs idle read 71.6, 72.4, 73.3, 72.2 and 74.0 uA
in the order of the table. In the residual runs the SAR chose trim 25 at
every corner, and both DACs drove ELEC within 1.9 % of 155 uA.

No block stopped working and every figure is inside its limit. The thin one
is CAL at ss_lowrc, 2.489 V with 9 uA in Mc, 11 mV below the 2.5 V edge,
where ss_cold leaves 140 mV. The cause is VXN, which is 5 uA through a
50 kOhm poly resistor and so follows the resistor corner. It reads 0.201 V at
ss_lowrc against 0.268 V at ss_cold. Mc's drain sits at that level, so Mc
runs deeper in triode and its gate needs 1.698 V for 9 uA instead of
1.575 V. Mf adds about 0.79 V in both cases (cal_loop deck rerun by hand
with XN, VXN and Mc's gate printed, ss_lowrc and ss_cold, ncore extracted).
Mismatch has not been run at this corner, and a sample with a high threshold
in Mc or Mf can cross the edge. The fix we propose is to make VXN
independent of the resistor corner, for example by lengthening R2 in bias so
that VXN stays at or above 0.25 V at res low. That takes headroom from the
nDAC at the low end of the output range, so compliance, residual and
cal_loop would be rerun at tt, ss_cold, ff_hot and ss_lowrc. It is not made
here. Power-up was not run at the crossings.
