Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it and reported
the faults they could show. A second reading of the plan and the specification
added R11 and R12. After the first channel was built, the revised plan (the
drawn core and its split, registered outputs, the model's benches, the flow)
and the built netlists were read again, and trains of pulses were run on the
channel, which added R13 to R19. The plan for the four-channel array and the
drawn drivers was read by hand calculation, and the built channel was run
outside its benches (a supply step after the hold, mismatch at the fast
corner), which added R20 to R26. A round on the supply-proof channel, with
its runs, added R27 and R28, and a reading of the planned modes (low-power
idle and cathodic-first pulses) against the sequencer and the netlists
added R29 to R32. A trim held across the temperature range on the built
channel added S1. The table keeps each failing case, what was done about it
and what covers it now. A part that is not built yet says so, and its case
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_cold, code 17: with Mf's body at VSS, CAL must settle at 2.6 to
       2.9 V for Mc's working point, above the pDAC's compliance.
     - high
     - Mf (40/0.5) has its body on its source, near weak inversion. Mc is
       0.5/1 in triode, so its gm stays at or below 20 uS.
     - ``cal_loop`` prints CAL and Mc's gm at Mc 0.5 and 9 uA at every corner
       (run outside CI, figures in ``doc/design_notes.rst``). The residual row
       at ss_cold.
   * - R2
     - CODE bits change across a clock edge and the SAR runs on a code that
       was never written.
     - high
     - A new CODE is taken only on two agreeing synchronised samples, held in
       one register that drives the pDAC and the SAR. Changes during a SAR,
       an ACAL, a pulse or a check are queued.
     - ``tests/seq_tb.sv``: skewed 15 to 16 and 4 to 17 steps, writes during
       SAR, ACAL, ANODIC and CHECK, and a check on every clock that the pDAC
       only sees written codes.
   * - R3
     - VDD up with VDDL at 0: the level shifters settle on mismatch and may
       route 155 uA into the electrode.
     - high
     - ``vddl_sense`` holds every shifter in its safe state below about
       1.2 V of VDDL. The sequencer's outputs leave through kit buffers on
       VDDL, so they fall with it.
     - ``benches/power_up.sp`` at tt, ss_cold and ff_hot in both supply
       orders: VDDL at 0 for 500 us with every shifter started unsafe by
       ``.ic``, and VDD at 0 for 500 us with VDDL present. A third case
       ramps VDD from 0 with VDDL late. In every case the load's 5 kOhm
       branch stays below 150 nA after the first microsecond, the third
       after the eq switch was made weaker. The 10 pF is not read.
       Run outside CI, figures in ``doc/design_notes.rst``.
   * - R4
     - A stuck or long STIM, CHECK during a pulse, or a reset ends a pulse
       without its cathodic phase.
     - high
     - ANODIC ends at 255 clocks, STIM and CHECK are taken only from IDLE on
       a rising edge, ANODIC, GAP and CATHODIC run as one sequence that only
       reset ends.
     - ``tests/seq_tb.sv``: STIM for 259 clocks and stuck high, CHECK during
       ANODIC and CATHODIC, reset during ANODIC.
   * - R5
     - S5 opens on the same edge as the steering, eq and Mf's bias, and a
       few ns of shifter skew put about 8 mV on Cs.
     - high
     - S5 opens alone. Steering, eq and Mf's bias change one clock later,
       and since R20 half a clock later, S5 being taken on the falling edge.
     - ``tests/seq_tb.sv`` checks that nothing else moves on S5's opening
       edge. ``benches/hold.sp`` measures the step on Mc's gate with S5's
       shifter input on time and 5 ns late. The residual bench runs the
       real shifters.
   * - R6
     - CHECK long after READY runs on a drooped hold.
     - medium
     - CHECK enters through an ACAL.
     - ``tests/seq_tb.sv`` (ACAL before ELEC is driven) and the logic bench
       (CHECK 5 ms after READY). The model bench raises CHECK 5 ms after
       READY at code 31 and prints ``check_late_na`` at every corner, 4.25 nA
       at ff_hot, the same as straight after READY.
   * - R7
     - ngspice's default gmin droops Cs by about 1 mV in 200 us.
     - medium
     - ``gmin=1e-15`` for every deck, set once in ``[spice]``.
     - ``benches/hold.sp`` prints the droop at both gmin values at tt and
       ff_hot (``doc/design_notes.rst``).
   * - R8
     - A model blind to CAL's window passes codes that fail on transistors.
     - medium
     - The model reads CAL against Mc's gate. A code whose ACAL point leaves
       the window counts as failed, and Mc is held off for it, so it shows
       its whole SAR residual of at least 1.5 uA.
     - ``tests/model.test``: a window narrowed to 1.62 to 1.77 V flags
       exactly the codes it excludes. model_residual at every corner.
   * - R9
     - No mode reads the residual before calibration.
     - low
     - The residual bench reports it as the load current plus Mc's drain
       current at the same instant.
     - ``tests/readings.test`` (known currents of both signs) and the
       residual bench.
   * - R10
     - The stretch residual had no budget.
     - low
     - A stretch column in the budget.
     - ``residual_stretch`` prints. The model's hold deck measures S5's
       step and the droop at Mc 0.5 and 9 uA at each corner, at most
       0.23 mV and 0.12 mV over 200 us.
   * - R11
     - CODE changed and STIM raised in the same clock: STIM's edge is taken
       from IDLE before CODE's second sample, so the pulse runs at the old
       amplitude.
     - high
     - STIM and CHECK pass two more flip-flops than CODE, and a pending code
       wins in IDLE. READY falls within 4 clocks of a new CODE, and a STIM
       raised before READY has fallen and risen again may be dropped, never
       run at an older code.
     - ``tests/seq_tb.sv``, also run as the own row ``seq_sequences``: CODE
       with STIM in one clock, CODE landing one sample after STIM, and STIM
       two and five clocks ahead of CODE. Without the two extra flip-flops
       the case of CODE landing one sample after STIM fails.
   * - R12
     - The residual rows pass with 0 nA when the DACs are not on ELEC
       (CHECK ignored, cascodes clamped, or CHECK taken on the old code).
     - high
     - At each reading the bench also takes the source and sink currents in
       each DAC's ELEC cascode, and the own row ``residual_drive`` fails
       when either is more than 10% from 5 uA times the intended code.
     - ``residual_drive`` in ``signoff/lilstimtrim.toml``, and
       ``tests/readings.test`` (a DAC off, a sink at the wrong code).
   * - R13
     - tt, ACAL, Mc near 9 uA: with Mf's enable and bias sink in Mf's p-well,
       whose tap is Mf's source at about 1.6 V, their sources are forward
       biased and clamp Mf's source near 0.7 V.
     - high
     - Mf alone sits in the deep-n-well pocket. Its enable and bias sink stay
       in the grounded substrate with their bodies on VSS.
     - LVS of the drawn ncore, and the hold and residual rows on the
       extracted core.
   * - R14
     - Benches read Mc's current and gm through device probes inside ncore,
       which do not exist in the extracted netlist.
     - high
     - Mc's source is the port MCS of ncore and of the channel, read through
       each bench's own zero-volt source. cal_loop takes Mc's gm from a small
       signal on Mf's gate, as the ratio of the current at MCS to the held
       node's voltage. MCG and MFS are labelled in the layout's top cell.
     - Every bench that holds ncore runs on the extracted core in CI.
   * - R15
     - After the split, "ncore with ota_n and bias" leaves the nDAC with no
       cascode, so the model's nDAC and Mc tables cannot be measured.
     - medium
     - The nDAC table is measured through nsteer's cascodes, and Mc with CAL
       from ncore alone with Mf's gate swept, S5 closed and XN at the
       corner's VXN.
     - model_residual at every corner, and the planted fault
       ``nsteer_park_polarity``, which the model's nDAC table must see.
   * - R16
     - The SAR takes 11 clocks, and READY rises 22 clocks after RST_N and
       20 after a new CODE, not at about 85 us as first written.
     - low
     - The README states the RTL's timing. Benches raise CHECK and STIM well
       after READY.
     - ``tests/seq_tb.sv`` counts the clocks from RST_N and from a new CODE
       to READY.
   * - R17
     - The stock flow buffers every port, so a count of outputs not driven by
       a flip-flop reads all of them on correct RTL.
     - low
     - The flow bench traces each output of the routed netlist back through
       buffers, which it finds from Liberty, to its driver. The flow's port
       and hold buffers are delay cells, so names alone would miss them.
     - The own row ``unregistered_outputs``. It read 20 of 26 on the decoded
       outputs and reads 0 now.
   * - R18
     - GAP to CATHODIC: a decoded S5 can glitch closed while the state and
       step registers change on one edge, just as Cs takes over.
     - medium
     - Every output that reaches a shifter or a pin comes straight from a
       flip-flop, decoded from the next state and step. S5 still opens alone
       on its edge, now from a falling-edge flip-flop, with the steering, eq
       and Mf's bias half a clock later.
     - ``tests/seq_tb.sv`` and the logic bench keep every timing. The own
       row ``unregistered_outputs`` counts the outputs of the routed block
       whose driver is not a flip-flop.
   * - R19
     - Code 31, 20-clock phases: the anodic current starts 0.6 us late from
       an idle pDAC with ota_p at a rail, so each pulse leaves about -88 pC
       and a train carries about 350 nA of DC.
     - high
     - A rising STIM first runs one priming clock in which both DACs drive CAL
       with eq closed, so ota_p is at its working point. ANODIC then only
       steers the pDAC from CAL to ELEC, as CATHODIC enters from GAP.
     - The own row ``pulse_charge`` at every corner.
   * - R20
     - Two channels at code 31: a per-channel filter on the unit gate lines
       stretches one channel's switching kick into the other's ACAL, which
       freezes about 190 nA on its Cs.
     - high
     - No filter on VBP or VBN. S5 opens on the falling clock edge from a
       negative-edge flip-flop, half a clock from every rising-edge switch,
       and the steering, eq and Mf's bias still change on the next rising
       edge. The array's first run at ff_hot showed the shared lines too
       slow for that half clock; the bias's 2 pF capacitors on VBP and VBN
       are gone, so that the lines carry only the units' gates (Design
       notes, Crosstalk at ff_hot).
     - ``tests/seq_tb.sv`` checks S5 at every falling edge and that nothing
       else moves with it. The array's row ``array_crosstalk`` (bench
       ``array``, every corner): channels 1 to 3 hold 0, 1, 2 and 3 clocks
       after channel 0's PRIME, GAP and CATHODIC edges, twelve holds in all,
       each read in its own load branch, with each victim's mean load
       current over channel 0's new code, SAR and two pulses. The charge
       shift a pulse is printed against the 2 pC budget
       (``array_charge_shift``, a stretch row).
   * - R21
     - Without a mux, a comparator reset closed whenever no channel is
       selected would load CAL by about 4 uA in ACAL.
     - medium
     - CAL's eq switch and its mux switch to the comparator's input node sit
       in nsteer. comp resets only its own input node, closed whenever no
       channel's mux is closed. The single channel reaches comp through its
       mux too.
     - The residual rows on the repartitioned channel at every corner,
       ss_cold included, where CAL sits highest.
   * - R22
     - The noise on Mc's gate when S5 opens is frozen on Cs. The shared
       replica alone was estimated at about 29 nA rms at code 31, and no
       noiseless transient sees it.
     - medium
     - A budget of 20 nA rms a hold, estimated from ``.noise`` in ACAL as
       the rms at Mf's source times Mc's gm, with S5's kT/C added by hand.
       The budget is not met yet (``signoff/pending``).
     - ``benches/noise.sp`` (``signoff sim`` at tt, ss_cold and ff_hot),
       codes 4 and 31: 50.5, 53.2 and 48.9 nA rms at code 31 and 7.5 to
       7.9 nA at code 4 (ncore extracted). An attempt on an earlier bias
       that reached 16.9 to 18.6 nA broke the residual at code 17 and was
       backed out (design notes, R22). Not a CI row.
   * - R23
     - A channel trimmed two LSB high leaves 2 to 4 uA of DC, but two clocks
       after its cathodic phase ELEC has settled at VMID, so a monitor
       strobed there raises no flag.
     - medium
     - The monitor is strobed at the last clock of every CHECK and one clock
       after each cathodic phase.
     - The row ``emon_flags`` (bench ``array_monitor``, every corner): a
       20 uA leak on ELEC2 is flagged after its pulses, 12 uA into CAL1
       through its SAR and ACALs is flagged in CHECK, and pulses at the
       47-clock period raise no other flag. ``tests/seq4_tb.sv`` and
       ``tests/logic4_tb.sv`` check the strobe's clocks and the flags'
       hold and clear. The flag in CHECK needs the fault to last through
       CHECK's own ACAL (``doc/design_notes.rst``).
   * - R24
     - The array's decks on top of today's CI would pass 30 minutes on
       8 cores and 200 CPU-minutes.
     - medium
     - cal_loop finds the ends of Mc's range by a secant search of operating
       points (about 25 CPU-seconds a corner, 17 to 18 CPU-minutes before)
       with the same figures to ten digits. ``.ci/run`` runs the
       configurations side by side and prints its wall and CPU time. The
       array's rows will share one deck a corner.
     - A timed clean-clone CI run: 47 min 22 s and 272 CPU-minutes on
       this machine while a 4-job design run shared it, against 18 to 19
       minutes and 120 CPU-minutes for the previous design on a faster
       machine of the same kind. Met after R27 (27 min 17 s and 187
       CPU-minutes). Not met with the array: its rows take two decks a
       corner of about 23 to 70 CPU-minutes each, far over the planned 16,
       because ngspice spends about 2 CPU-minutes expanding the array's
       netlist and 40 to 60 ms a timepoint on its 2300 MOS. CI runs the
       array's six transients first, at full priority. Both figures stand in
       ``signoff/pending`` (``array_cpu``, ``ci_time``), with CI's time in
       the README.
   * - R25
     - Code 31, CHECK: VDD falls 0.3 V 60 us after S5 opens. The pDAC's
       current fell 0.52 uA and the nDAC's 1.23 uA, and the residual read
       711 nA at tt and 631 nA at ff_hot.
     - high
     - Every mirror of the bias is a wide-swing cascode, its reference
       branch included, so no mirror drain follows VDD. Each DAC now moves
       by 40 to 49 nA (0.03%) for the same step, in step with the other.
     - The own row ``residual_supply``: the residual31 reading with VDD
       stepped 0.3 V 60 us after S5 opens, up from 3.0 V at ss_cold and
       down at tt and ff_hot: 4.0, 1.6 and 7.2 nA at tt, ss_cold and ff_hot
       (ncore extracted).
   * - R26
     - Ten mismatch samples at ff_hot put the code-31 anodic current at
       147.6 to 165.6 uA, one above its window, because one replica unit
       set all 31.
     - medium
     - The mirrors are larger and the nominal full scale is centred near
       155 uA. Each replica is one unit (S1).
     - ``make fullscale``: 30 samples at tt, ss_cold and ff_hot, recorded in
       ``doc/design_notes.rst``. With single-unit replicas every sample
       stays inside 148.1 to 162.7 uA at the three corners.

   * - R27
     - A clean-clone CI of the supply-proof channel took 46.7 minutes and
       300 CPU-minutes on an unshared 8-core machine, about 150 minutes on
       2 cores. Every channel deck cosimulates seq, and ngspice lowers
       trtol from 7 to 1 for the whole circuit once XSPICE devices are
       present.
     - high
     - Every transient deck behind a CI row that cosimulates seq sets
       ``.options klu xtrtol=7``. power_up keeps trtol 1, because the
       options lowered its peak reading by 10 nA. Tolerances are unchanged. Side by side at tt the
       transient benches' figures agree within run-to-run differences and
       take 33 to 55% less time, settling 14 to 27% because it keeps its
       own 20 ns step limit (``doc/design_notes.rst``). compliance reads
       held stairs instead of a DC sweep that gmin-stepped at every point,
       and the model runs its block decks side by side.
     - Timed clean-clone CI runs on an unshared 8-core machine: 30 min
       12 s and 191 CPU-minutes with the deck options alone, then 27 min
       17 s and 187 CPU-minutes once compliance read held stairs and the
       model ran its block decks side by side, on a host about 40% slower
       a run than during the side-by-side runs. Both ended SIGNOFF PASS on
       both configurations with the same row figures, compliance apart. The
       last, with only documents on top, took 26 min 26 s and 182
       CPU-minutes.
   * - R28
     - The frozen noise is about 50 nA rms at code 31. The largest parts
       are the bias's reference branches and replicas (the n replica, MN2,
       MN6, the p replica, MP0 and MP2), whose noise every unit copies in
       step. The backed-out attempt left 0.61 uA at code 17. A cause read
       from the sequencer, not yet simulated: ACAL starts from CAL at VMID,
       and on 12 pF CAL rises too slowly to Mc's working point.
     - medium
     - Open. Three attempts are recorded, and the next one starts from the
       code-17 failure: a larger least current in Mc, or a lower ACAL
       bandwidth through Mc's gm rather than CAL's capacitance. The bias's
       current cannot grow much, because the low-power idle keeps it on.
     - The noise bench (outside CI). The budget stands in
       ``signoff/pending`` with its figure on the present design, 53.2 nA
       rms at ss_cold.
   * - R29
     - Cathodic-first pulses at code 31: a GAP with the pDAC alone on CAL
       pins CAL near VDD through the eq switch, so ANODIC starts with the
       pDAC's spike and leaves tens of pC a pulse.
     - high
     - CATHODIC ends by steering the nDAC back to CAL, and GAP keeps both
       DACs on CAL with eq closed, as the priming clock does.
     - Comes with the modes (``pulse_charge_modes`` at codes 4 and 31 in
       both orders, every corner).
   * - R30
     - The first phase loses the preamble (the priming clocks, or the
       ACAL of a cathodic-first pulse) from its width: a 20-clock STIM
       gives 13-clock phases with both mode pins high.
     - medium
     - The width is counted from STIM's synchronised rise to its fall,
       capped at 255, and both phases last that count from their own
       starts.
     - Comes with the modes (the logic bench, each width against STIM in
       all four pin combinations).
   * - R31
     - A booster that wakes by swinging its tail mirror's gate draws about
       30 fC from IREF, which every unit copies: three neighbours waking
       inside a code-31 phase take 2.3 to 2.8 pC from it.
     - medium
     - The mirror gates stay on IREF asleep and awake. A booster sleeps by
       a switch in each mirror's drain and by cutting its own diode branch,
       and the comparator and window reference sleep the same way.
     - Comes with the array and the modes (``array_crosstalk`` with the
       low-power idle).
   * - R32
     - The priming clocks follow the low-power pin's present value, so a
       pin that falls on STIM's edge starts ANODIC 5 us after a wake that
       needs 10 us.
     - low
     - Each channel counts the clocks since its boosters woke, and the
       priming waits for that count.
     - Comes with the modes (the logic bench and ``pulse_charge_modes``).
   * - S1
     - A trim from the SAR at 85 C leaves 714 nA at -20 C (code 28, tt):
       stacked replicas drift against the DAC units.
     - high
     - One unit per replica; each SAR trial set with eq closed, strobed mid
       free clock.
     - ``temp_swing``, every corner.
