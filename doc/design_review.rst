Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it by hand (headroom, range, stability and start-up at the worst
corner, the sequencer's orderings, the CPU time of the longest run). Each
finding below is a case that failed on the plan, the change it caused, and the
run that shows it closed. A second reading of the plan added S1 and S2.

Status names the run that covers the finding and what the whole sign-off run
showed at tt, slow_cold and fast_hot, with the drawn OTA's extraction in every
bench that holds an ``ota``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - F1
     - Three CMFB loops share V1. Broken one at a time, the G1 and GQ loops
       never reach 0 dB, so they show no margin, and G3 alone reads far more
       margin than the node loop that really closes.
     - serious
     - ``cmfb_loop`` opens each CMFB output with the other controls held at
       their operating point, and forms the V1 node loop as the sum of the
       three return ratios. The V2 loop has G2 alone.
     - ``cmfb_loop``: rows on the V1 and V2 node loops, each OTA's loop
       printed alone (``*_alone_peak_db``). Met at tt, slow_cold and
       fast_hot: the node loops keep 60.2 deg or more, G1 and GQ alone keep
       about 87 deg.
   * - F2
     - Overdrives follow 1/(mu R) under the constant-gm bias, so an NMOS stack
       of 0.4 V at tt needs 0.6 V at fast_hot and leaves the cascode in
       triode at ff, 1.62 V, 85 C with VCM at 0.54 V.
     - serious
     - NMOS sink plus cascode at most 0.3 V at tt.
     - ``ota_ac`` at every corner (``ota_dc_gain`` rows) and ``make
       crossings`` (doc/crossings.rst). Met: DC gain 83.3 dB or more at
       every corner on the drawn OTA.
   * - F3
     - A model that reads only the array capacitors predicts f0 25 % high at
       code 0.
     - serious
     - The model takes port capacitances from ``ota_ac`` and array
       capacitances from ``cap_array_ac``, never the biquad's own f0.
     - ``model``, not built yet (``signoff/pending``).
   * - F4
     - A fully differential booster with no CM control rails its output on
       a 2 % current mismatch.
     - serious
     - Each booster holds its inputs (the cascode sources) at a replica
       reference through its own CM loop.
     - ``booster_loop`` prints every differential and CM booster loop.
       Every loop crosses 0 dB with at least 54.0 deg at the three corners
       on the drawn OTA; booster CM sense centred in its range (design
       failure "Booster CM sense saturated").
   * - F5
     - Flip-flops that see CLK in sleep draw about 3.3 uA at 50 MHz.
     - serious
     - CLK is gated at the pin by one and2 with ENABLE, every flip-flop
       sits behind it in reset, no synchroniser. The routed sequencer adds
       the kit's dlclkp behind the and2, which stops the flip-flops' clock
       while READY holds and sees only the and2's static low in sleep.
     - ``system_high``, ``system_low``, ``system_low_rewake`` sleep rows
       with CLK running, on the routed sequencer. Met: 0.65 uA worst at
       fast_hot.
   * - F6
     - ENABLE high while VDD ramps leaves the sequencer unreset.
     - serious
     - Interface rule in the datasheet: ENABLE is low while VDD ramps.
     - The system benches ramp VDD with ENABLE low, ``sequencer_tb`` has a
       reset test. Met: both benches ramp VDD with ENABLE low, the reset test counts 0 unknown outputs.
   * - F7
     - An off plate at 0 V pulls V1 down by 0.25 V on a CODE step, and RANGE
       on the pin steps the bias under a raised READY.
     - moderate
     - Off plates are parked at VCM, analog blocks take RANGE_Q, which
       changes only with READY low and HOLD high.
     - ``system_high`` prints ``code_step_cm_mv`` and both toggling decks
       ``range_toggle_ready_first`` and ``range_toggle_hold_first``; the
       low range's CODE step runs in ``make code-step``
       (doc/code_step.rst). Printed: the CODE step moves the node CM by up
       to 38.3 mV in the high range and 45.5 mV in the low range
       (fast_hot). READY falls and HOLD rises before RANGE_Q changes.
   * - F8
     - A bias that passes its 150 ns row can still push READY past 300 ns.
     - moderate
     - The bias is held to 50 ns at slow_cold in the high range as the
       project's own goal, and the counts come from slow-corner runs.
     - ``bias_startup`` prints every start-up case, read from the four
       OTAs' supply currents. Met: 139.4 ns worst at slow_cold (ENABLE high
       during the ramp, low range). The 50 ns goal is missed (83.7 ns,
       signoff/pending).
   * - F9
     - A fixed lead time constant gives a quarter of the lead in the low
       range, so Q rises to 6.7 at fast_hot.
     - moderate
     - No lead network is used in this cut; the low range is budgeted with
       no lead.
     - ``biquad_ac`` Q rows at fast_hot. Met: Q within 4.9 to 5.5 at both end codes of both ranges at every corner.
   * - F10
     - With Cu/C0 = 0.055 the largest step reaches 5.85 % before mismatch.
     - moderate
     - Cu/C0 = 0.052 at tt.
     - ``biquad_ac`` step rows with mismatch. Met: largest step 5.53 % at
       slow_cold on the drawn OTA.
   * - S1
     - Wake-up run only at code 0, where the CMFB settles fastest; at code 31
       the node time constant is 2.6 times longer.
     - serious
     - The system benches wake at code 0 after the supply ramp and at code
       31 after a short sleep, both printed under the wake and CM rows.
     - ``system_high``, ``system_low`` and ``system_low_rewake``. Met at
       every corner: CM at READY 1.62 mV worst (slow_cold).
   * - S2
     - Sleep after a burst is never simulated, and the OTAs had no
       power-down input, so isolated mirror gates keep their charge.
     - serious
     - Every OTA takes EN (BIAS_EN) and pulls its bias gates to the off rail.
       The system benches sleep again after the burst and wake after a short
       sleep.
     - ``system_high`` second sleep and wake, and ``system_low_rewake``,
       whose burst is taken in the high range and whose wake is the low
       range's. Met: sleep after the burst reads at most 0.65 uA at
       fast_hot, and the short-sleep wakes reach READY on their count.

Review of the first transistor cut
----------------------------------

The first transistor cut was read again, netlist by netlist, with its
benches rerun under the sign-off set-up. Each finding below has its fix at the
cause and the run that shows it. Figures are from the drawn OTA's extraction
with the other blocks on the schematic, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R1
     - The booster and CMFB loop benches simulated copies cut from
       spice/ota.spice, so they would read the schematic after the OTA was
       drawn.
     - serious
     - ``booster_loop`` and ``cmfb_loop`` are command benches that cut the
       loop in the netlist that sign-off supplies (scripts/cut_loop.tcl),
       moving the gates that the loop amplifier drives onto a probe net,
       found by their connections. Tested on a hierarchical and a flat case.
     - ``booster_loop``, ``cmfb_loop`` read the extracted ota (ota_q stays a
       schematic, so the table reads "on the schematic" for the mixed
       netlist). Met: booster loops 54.0 deg or more, CMFB node loops
       60.2 deg or more at every corner.
   * - R2
     - Wake CM at slow_cold: VCM pushed by the held OTAs, nodes settling
       20 to 45 mV above VCM (CMFB with half its gain and an unbalanced
       error pair), the settled window taken while the CM still moved.
     - serious
     - Matched diodes on both drains of the error pair, CTRL takes twice the
       error current less a fixed sink, CMFB bias devices light enough to be
       up before HOLD falls. The system benches print the settled window's
       slope, the node CM against VCM and VCM at READY.
     - ``system_high``, ``system_low``; project rows wake_*_cm_tight,
       cm_settled_flat_*, node_cm_offset_*, vcm_creep_*. Met: CM at READY
       1.89 mV worst (slow_cold), slope under 10 mV/us. Missed: the settled
       node CM lies up to 18.2 mV from VCM (slow_cold high range, fast_hot
       low range), listed in signoff/pending.
   * - R3
     - Sleep had 3 % margin (1.94 uA at fast_hot), from minimum-length
       array gate drivers.
     - moderate
     - Every device that stands off with VDD across it in sleep is 0.5 um
       long (array drivers, OTA control inverters).
     - ``system_*`` sleep rows and the project's 1 uA goal. Met: 0.66 uA
       worst at fast_hot.
   * - R4
     - ``bias_startup`` loaded the bias with four diodes, far lighter than
       the OTAs' IB inputs.
     - moderate
     - The bench loads the bias with the four OTAs wired as in the biquad.
       Their start-up was then found slow (a chain of single-unit reference
       nodes), fixed in the OTA and boosters.
     - ``bias_startup``: 139.4 ns worst (slow_cold, ENABLE high during the
       ramp, low range) against 150 ns. The project's 50 ns goal reads
       83.7 ns at slow_cold and stays in signoff/pending.
   * - R5
     - CI time near its aim before the drawn OTA was added.
     - moderate
     - The cap_array fault moved to a ``cap_array_ac`` row of bit weights
       that runs in seconds. A coarse and narrow f0 sweep was tried and gave
       no gain, since each code's operating point costs more than its sweep;
       ``biquad_ac`` skips the direct Newton solve instead, which halves
       every operating point.
     - ``.ci/run`` on a clean clone with the drawn OTA in every bench: 1676 s
       on 8 cores. Slowest runs: system_low 729 s, system_high 590 s,
       biquad_ac 498 s (a mismatch sample), bias_startup 395 s, all at or
       near slow_cold.
   * - R6
     - The gate netlist is written by hand from the synthesised netlist.
     - minor
     - The sequencer goes through the stock OpenROAD flow, and the system
       decks simulate signoff's extraction of its routed GDS (R16).
     - ``sequencer_flow`` rows and the system benches. The hand-written
       writer and its test are gone.
   * - R7
     - At code 0 VCM carried every parked plate (12 to 14 pF behind 95 kohm).
     - serious
     - The plates park on a net of their own, tied to VCM during HOLD, and
       the VCM divider is 25 kohm.
     - ``system_*`` vcm_creep rows, both wakes (code 0 and code 31). Met:
       0.22 mV worst.
   * - R8
     - A settle time read from device currents cannot be probed in a flat
       extraction.
     - moderate
     - Each OTA has its own supply source in ``bias_startup`` and the 5 %
       band is held on that current.
     - ``bias_startup`` on the extracted ota.

Review of the drawn OTA's landing
---------------------------------

The landing that drew ``ota`` was read again with a whole ``.ci/run`` on a
clean clone on another host. Each finding has its fix at the cause and the run
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R9
     - CI did not fit every host. On a host two to three times slower, the
       system benches and biquad_ac at slow_cold hit their 20-minute time-out
       and basetile read SIGNOFF FAIL; one CI cost about 175 CPU-minutes on
       the landing's host. biquad_ac solved 64 operating points a run by gmin
       stepping because the direct Newton solve never converged.
     - serious
     - Newton was found to diverge from a cold start on the boosted OTAs
       themselves, not on a floating node or a start-up: one ``ota_q`` wired
       as GQ, with an ideal IB, fails with the CMFB loop or the booster_p loop
       closed and converges in 76 iterations with all three loops opened, and
       its iterates swing by tens of volts (tail 18 V, ncas_gp 40 V). Each
       ``.ac`` in ngspice starts its operating point from scratch, so
       ``biquad_ac`` became a command bench that solves code 0 once in each
       range by gmin stepping and seeds every code of that range with those
       node voltages; no code then falls back to gmin stepping, and the
       figures agree with the cold solves within 0.02 %. Its sweeps and
       ``cmfb_loop``'s run on KLU, which halves them with the same responses,
       and every code but the end codes sweeps only 0.6 to 1.4 times the
       previous code's centre. Device evaluation was then about 80 % of every
       run, and Magic writes each finger of the drawn OTA as its own
       transistor (292, with dummies, where the schematic has 115 instances
       with fingers), so the benches simulate Magic's netlist with parallel
       fingers of equal junctions merged (142 transistors), which gives the
       same figures at tt (every printed figure of system_high and the loop
       benches, bias_startup and ota_ac within 0.05 %). The system transients
       were profiled: the CLK edges through the pin buffers and the sequencer
       set most of the time points (design failure "System transients over
       their run time"). ``cmfb_loop`` and ``booster_loop`` seed their sweeps
       in the same way, ``system_low`` steps at 2 ns, and the booster_n
       compensation fault is drawn as well as entered, because signoff checks
       the merged netlist against the schematic.
     - The CI of that landing took 17 min 45 s on 8 cores and 88.0
       CPU-minutes, against 139 before. With the routed sequencer and the
       low range split (P1), a whole CI on a clean clone took 17 min 7 s
       and 80.1 CPU-minutes. With the model's benches added, the CI of
       1a3581c took 17 min 9 s and 85.9 CPU-minutes, and its slowest runs
       (446, 445 and 444 s, the system benches at slow_cold) passed 7
       minutes. The CI of a4179c3 on the same host took 14 min 20 s and
       70.8 CPU-minutes, and its slowest run was 366 s (system_low at
       slow_cold, doc/cost.rst), so the 7-minute goal is met there; the
       cause of the difference between the two runs was not established.
       On a host three times slower that run would take about 18 minutes.
       ``make`` on a clean clone of f331aaf took 7 min 31 s, past the
       7-minute goal (signoff/pending, main_job_time_goal).
   * - R10
     - Q sat apart between the ranges and left its limit at a crossing:
       ring-down Q 6.543 at ss, -40 C, 1.62 V with R and C low, 5.70 in the
       high range at fast_hot, 4.61 in the low range at tt.
     - moderate
     - The cause was the drawn ota's phase at f0 (a lag in the high range, a
       lead in the low range), not GQ's range scaling, which measured the
       same in both ranges. ``ota_q`` now gives GQ a ninth tail unit in the
       high range (design failure "Q apart between the ranges").
       Project goal: Q within 4.5 to 5.5 at both end codes of both ranges at
       the sign-off corners, at most 6.5 at every crossing.
     - CI: Q 4.68 to 5.15 at the end codes of both ranges at the sign-off
       corners, ring-down 4.69 to 5.18. ``make crossings``, run before the
       finger merge (which leaves the figures unchanged at tt): 4.43 to
       5.72, ring-down at most 5.78 at ss_rc_low. Met.
   * - R11
     - The OTA's output CM under mismatch lies -53.0 to +31.8 mV from VCM
       over 8 samples at tt, and the settled node CM in the tile up to
       40.8 mV (18.2 mV systematic at the sign-off corners, 53.4 mV at ff,
       85 C, 1.62 V). The CMFB corrects with about 0.09 mA/V a side against a
       zero-error current that moves with corner, range and mismatch, and its
       sense devices are small.
     - moderate
     - Recorded with these figures and left for the drawing work that
       follows the specification: a correcting transconductance several
       times larger, sense devices sized for matching, redrawn with it.
     - ``make mismatch``, project rows node_cm_offset_*; open in
       signoff/pending.
   * - R12
     - The drawn OTA is a 408 x 72 um strip (29,408 um2) whose outputs carry
       106 and 102 fF of wiring. PMOS sources and cascodes and the folding
       sinks are not interdigitated, and the CMFB resistors have no dummies.
     - moderate
     - Recorded with these figures and left for the drawing work that
       follows the specification: a compact block of about 2:1 with the
       architecture's matching table in full.
     - ``make layout``, ota.area_um2, ota.wiring_fF; open.
   * - R13
     - At ss, -40 C, 1.98 V the V2 CMFB loop, cut at G2's CM control, has an
       open-loop pole in the right half plane near DC (return ratio -55,900
       at 1 Hz), and the loop script refused it.
     - minor
     - A return ratio that starts in phase and above unity is taken as an
       open loop with one right-half-plane pole. The script counts the
       Nyquist encirclements of -1, requires exactly one counter-clockwise,
       prints it as ``*_nyquist_ccw`` and gives the margin at the 0 dB
       crossing; any other count fails as an unstable closed loop. Tested on
       tests/cases/loop_rhp_pole.txt and on its mirror image.
     - ``cmfb_loop`` at ss, -40 C, 1.98 V: the V2 node loop reads 70.7 deg
       with one counter-clockwise encirclement (high range), every loop
       65.4 deg or more.
   * - R14
     - ``ota_ac``, ``booster_loop`` and ``ota_gain`` fed IB from ideal 10 uA
       and 2.5 uA sources and VCM from an ideal vdd/3, so the locked gain
       and booster rows were judged at currents the tile never gives
       (0.58 times typical at slow_cold, 1.54 times at fast_hot).
     - serious
     - The three benches take IB and VCM from the ``bias`` cell at the
       corner and range, and ``signoff/ota.toml`` lists ``bias`` as a
       schematic cell.
     - CI on the tile's currents: OTA DC gain 85.6 dB or more in the high
       range and 87.3 dB in the low range (fast_hot), the drawn OTA alone
       85.6 dB, booster margins 56.1 deg (high, slow_cold) and 53.95 deg
       (low, tt). ``make crossings``: 81.5 dB and 52.5 deg. Met.

Review of the third cut's plan
------------------------------

The plan for the model, the sequencer's flow, the datasheet and the CI budget
was read against the project as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - M1
     - A model characterised on ideal IB sources lands tens of percent off
       in f0 at the corners.
     - serious
     - The model's characterisation takes IB and VCM from the ``bias`` cell
       at the corner and range, as the OTA benches now do (R14).
     - ``model`` at every corner: f0 within 0.68 % of the transistors at
       every code of both ranges (model_f0_agreement, at most 3 %). Met
       (doc/model.rst).
   * - M2
     - Most of each node's capacitance (the fixed MIMs and wire loads of
       ``biquad``) lies in no characterised block and moves with the MIM
       corner.
     - serious
     - Every part of each node's capacitance is measured at the corner.
     - ``model_nodes.sp`` measures each node outside the OTAs at every code
       on ``biquad`` without its OTAs, and the OTA ports come from the
       characterisation. ``model`` at slow_cold and fast_hot: f0 within
       0.68 % and 0.66 %. Met.
   * - M3
     - The CI budget leaned on reusing one operating point across codes,
       which ngspice cannot do, left out the model's sweeps, and could be met
       by raising time-outs.
     - serious
     - Cost at its cause (seeded operating points, KLU, step limits), an
       allotment per bench in signoff/basetile.toml that leaves room for the
       model and the flow, time-outs unchanged.
     - Allotments stand beside each bench in signoff/basetile.toml and add
       up to 115.5 CPU-minutes with signoff/ota.toml and the model's
       benches; doc/cost.rst gives what the last whole CI used.
       Time-outs unchanged. Three runs still exceed 7 minutes (R9).
   * - M4
     - A circuit slip moves both sides of the locked model comparison, so
       model_f0_agreement cannot catch it.
     - serious
     - A model-only bench, ``model_alone``, with project rows on the tune and
       shape windows, and the model fault aimed there.
     - ``model_alone`` (rows model_alone_*) and the fault
       ``ota_q_segment_crossed`` aimed at model_alone_q. Met: the fault's
       run alone read Q 9.3 to 11.3 in the high range at every corner.
   * - M5
     - signoff's tables call a bench "schematic" whenever any of its cells
       is, and the system decks wrote no wake vectors.
     - serious
     - The datasheet's source column comes from a committed map of each
       bench's netlist, and the system decks write ENABLE, HOLD, READY,
       node CM and VCM.
     - doc/datasheet.rst with doc/datasheet_sources.txt, which
       scripts/datasheet_table.tcl holds against each bench's cells and the
       layout keys (tests/datasheet_table.test); the system decks write
       wake.txt; the transistor IM3 points name ``make model-linearity``.
       Met.

Review of the cost landing
--------------------------

The landing that cut the sign-off's cost was read again with a whole
``.ci/run`` on a clean clone, ``make`` as a new user runs it, and the
whole-tile benches on 8 fixed-seed samples at tt with the sequencer's nodes
written out.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - R15
     - The drawn OTA's locked row was judged on the schematic, because its
       bench took IB and VCM from the undrawn ``bias`` (R14's fix), and
       ``ota`` read SIGNOFF OPEN.
     - serious
     - ``ota_gain`` holds the drawn OTA alone, fed from bench sources at
       the bias cell's measured output at each corner and range and at
       10 % either side, every value printed (design failure "Drawn OTA's
       gain row judged on the schematic").
     - ``signoff run signoff/ota.toml``: SIGNOFF PASS, the row met on the
       extraction with 85.40 dB or more (fast_hot, high range, 110 %).
   * - R16
     - In one mismatch sample of ``system_low`` a flop of the gate netlist
       flipped with no clock edge, because the kit's cell netlists carry no
       junction areas and the gate netlist no wires.
     - serious
     - The sequencer goes through the stock OpenROAD flow, and its routed
       GDS is the ``sequencer`` cell's layout, so signoff extracts it C-only
       and matches it to the flow's ``write_cdl`` netlist. The system decks
       simulate that extraction, count the gated CLK edges to HOLD's fall
       and to READY in each wake, and project rows judge the counts
       exactly. scripts/gates_to_spice.tcl is retired.
     - CI: every wake at every corner counts 6 and 14 edges (high range)
       and 25 and 45 (low range). ``make mismatch``: every wake of every
       sample on its count. ``make convergence`` on tt sample 5: counts
       equal and every figure within its rule but system_low's sleep
       current after the ramp, 3.7 % apart (doc/mismatch.rst,
       signoff/pending). Met, with that miss listed.
   * - R17
     - The ring-down fit stopped on clean ringing when two equal samples
       split one extreme.
     - moderate
     - Extremes within a quarter period of each other are one extreme
       (design failure "Ring-down fit split by equal samples").
     - tests/ringdown.test on the failing waveform, cut into tests/cases,
       and on equal, raised and noisy troughs of both signs. ``make
       mismatch`` fitted every ring-down of its 16 samples (Q 4.27 to
       5.54). Met.
   * - R18
     - Under mismatch a booster can rail its output (GQ's booster_n at
       37 mV in one draw, Q up to 12.2), a second stable state, and every
       sample has a booster CM loop with no 0 dB crossing.
     - serious
     - Traced to two causes outside the boosters. The railed output was
       GQ's cascodes starved by the three CMFBs that share V1: ota_q's fixed
       sinks carried exactly the pair's half current, so its CM sinks cut
       to nothing left no cascode current. ota_q now has one fixed sink unit
       more than the pair, with its CM sinks halved. The missing crossings
       came from booster_loop holding each OTA open at DC, so an offset
       railed its outputs; it now closes them at DC like ota_ac. Both
       boosters' CM sense pairs were still resized for their offset
       (standard-Vt units, booster_n one sense pair per side on its own
       tail) and every pair drawn common-centroid with dummies (design
       failures "Booster of GQ railed in one mismatch draw", "Booster loops
       opened by the loop bench under mismatch", "Booster CM sense
       offsets"). Single starts of one ota_q and of four OTAs in feedback
       from a supply ramp, from either range's solution and with the
       booster outputs forced to the rails reached one operating point in
       the booster work's scratch runs. The cold-start Newton divergence
       stays with the boosters replaced by fixed gate sources, so it is not
       in the booster loops.
     - CI of 8202371: the rows q_mismatch_* hold Q within 3.5 to 6.5 in
       every one of biquad_ac's 8 samples; booster_loop at every corner on
       the redrawn OTA; ``ota`` SIGNOFF PASS. Met. A limit cycle after a
       supply ramp with HOLD low, found on the way, is open in
       signoff/pending (limit_cycle_start).
   * - R19
     - signoff/pending had dropped unmet figures that no row judges.
     - moderate
     - Every unmet figure stands in signoff/pending with where it was
       measured, project goals and mismatch misses under keys with no
       colon.
     - signoff/pending, printed by CI.
   * - R20
     - f0 spreads over 8 samples with a standard deviation of 5.0 % (high)
       and 7.2 % (low) of its mean, following the bias current.
     - serious
     - The spread came in similar parts from the beta multiplier's lvt
       offset on a 0.13 V resistor drop, the 1 x 1 um IB output units and
       the OTA's 4 um2 IB diode. The core's PMOS units grew to 3 x 3 um
       (6 x 3 um since R21), every NMOS unit is degenerated by 50 kohm, and IB
       doubles into an OTA diode of twice the area. Longer OTA IB copies
       took the spread to 0.66 / 0.85 % but broke the locked start-up row
       (design failure "Centre frequency spread by the bias chain").
     - CI of 8202371: rows f0_spread_* read 2.2 % (high) and 2.7 % (low)
       against 2 %, open in signoff/pending with four recorded attempts;
       every sample inside the tt ranges is a project goal, missed at code
       0. Partly met.
   * - R21
     - Q at code 0, high range, reads 6.57 at ff, 1.62 V, 85 C.
     - serious
     - The bias core's M2 sat in triode at low supply. Its units are twice
       as wide.
     - Project rows shape_*_ff_1v62 (6.27), ``make crossings``. Met.

Review of the fourth cut's plan
-------------------------------

The plan for this cut was read against the project as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by, status
   * - P1
     - system_low already ran 663 s at slow_cold, and the routed sequencer
       or tighter tolerances would push it past the time-out on a slower
       host.
     - serious
     - Measured first: with the routed sequencer and its clock gated after
       READY, system_low took 750 s at slow_cold (four runs side by side).
       The low range's scenario is split over two decks that run side by
       side, each figure printed once, and its CODE step runs outside CI
       (design failure "Whole-tile transients with the routed sequencer").
     - CI of a4179c3: slowest runs 366 s (system_low), 356 s
       (system_high) and 341 s (system_low_rewake), all at slow_cold, and
       70.8 CPU-minutes in all with the model (doc/cost.rst). Met against 10 minutes and 120 CPU-minutes; the
       7-minute goal is missed (signoff/pending).
   * - P2
     - A fixed span of IB at every corner would judge the drawn OTA where
       the tile never runs.
     - serious
     - IB at the bias cell's own current at each corner and range, and
       10 % either side (R15).
     - ``ota_gain``: ota SIGNOFF PASS.
   * - P3
     - A count check within one clock period passes a count that is off by
       one.
     - serious
     - The gated CLK edges from ENABLE to HOLD's fall and to READY are
       counted in each wake (6 and 14 in the high range, 25 and 45 in the
       low range) and judged exactly.
     - Project rows wake_*_edges and rewake_low_*_edges at every corner,
       and ``make mismatch`` in every sample. Met.
   * - P4
     - A convergence run held to 1 % on every figure cannot pass on figures
       below the simulator's tolerances.
     - serious
     - Counts equal, wake, supply, sleep and ring Q within 1 %, figures in
       mV within 0.1 mV.
     - ``make convergence`` on tt sample 5 of both low-range decks. Met
       but for system_low's sleep current after the ramp (3.7 %,
       doc/mismatch.rst, signoff/pending).
   * - P5
     - The model fault's first example moves nothing that the model reads.
     - serious
     - The slip goes inside a block that the characterisation reads.
     - The example itself (segment 1's switch on RANGE) moved the model's Q
       only to 3.82 to 5.37 and was not caught, because GQ's pairs run in
       weak inversion and their gm follows the tail current, not the width.
       The fault is segment 1's gates crossed in ``ota_q``, confirmed once
       by a run of that fault alone (Q 9.3 to 11.3). Met.
