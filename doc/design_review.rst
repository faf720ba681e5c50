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
     - CLK is gated at the pin by one and2 with the raw ENABLE, every
       flip-flop sits behind it in reset, no synchroniser.
     - ``system_high``, ``system_low`` sleep rows with CLK running.
       Met: 0.66 uA worst at fast_hot with CLK running.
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
     - The system benches print ``code_step_cm_mv`` and
       ``range_toggle_ready_first``. Printed: the CODE step moves the node CM by up to 46 mV at tt and 53 mV at fast_hot, because the nodes settle about 50 mV above VCM (CMFB offset) while the off plates sit at VCM. READY falls before RANGE_Q changes.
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
     - ``system_high``, ``system_low``. Met at every corner: CM at READY
       1.89 mV worst (slow_cold).
   * - S2
     - Sleep after a burst is never simulated, and the OTAs had no
       power-down input, so isolated mirror gates keep their charge.
     - serious
     - Every OTA takes EN (BIAS_EN) and pulls its bias gates to the off rail.
       The system benches sleep again after the burst and wake after a short
       sleep.
     - ``system_high``, ``system_low`` second sleep and wake values.
       Met: sleep after the burst reads 0.63 to 0.66 uA at fast_hot, and the
       short-sleep wake reaches READY in 271 ns.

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
     - Comes with the OpenROAD flow, which is not built yet.
     - signoff/pending (sequencer_flow).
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
