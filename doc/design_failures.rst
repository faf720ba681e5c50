Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Input-pair segments with a tail each
    With a tail current source per segment, the low range scaled the pair's
    current by 1/16 instead of 1/4, because IB already falls by four. The four
    segments now share one tail and the three switched segments are cut off at
    their sources.

Boosters without compensation
    With no capacitance on the booster outputs, the differential booster
    loops read -5 to 31 degrees of margin at tt. MIM capacitors on the booster
    outputs raise every margin above 50 degrees, at the cost of more excess
    phase in the main OTA.

Node capacitance below plan
    The first biquad read f0 = 30.7 MHz at code 0 and a code span of 2.96,
    because the OTA ports and switches carry less parasitic capacitance than
    the 0.4 pF planned, so C0 was 1.63 pF. The fixed MIM on both nodes was
    raised by about 0.33 pF to bring C0 to 2.0 pF.

Excess phase raises Q
    The OTAs lag 1.2 to 1.9 degrees at 25 MHz, so the first biquad read
    Q = 6.52 at code 0 in the high range (limit 6.5).

CMFB loop probed with both nodes held
    The first ``cmfb_loop`` held every other CMFB control, including the other
    node's. With V1 and V2 both left without CM control, stray CM gains
    through G2 and G3 formed a false loop and the probe read positive
    feedback. Only the controls on the node under test are held now.

OTA bias slower than the bias slot
    The OTA's IB node is pulled to VDD in sleep and must fall about 0.8 V
    onto the gates of every PMOS mirror with 10 uA, which takes about 100 ns.
    HOLD fell after 80 ns, before the CMFB and boosters were biased, and the
    output CM ran to 1.3 V before it recovered, 227 mV off at READY. The high
    range's bias slot was lengthened, and the bias now sinks an extra 10 uA
    from every IB pin while HOLD is high, so the mirror gates leave VDD about
    twice as fast.

Wake slots at slow_cold
    At code 31 after a short sleep the node CM at READY was still 15 mV from
    its settled value at slow_cold with 7 bias and 6 settle cycles. Splits of
    the 14 cycles that fit in 300 ns were tried: 7 and 7 gave 13.3 mV, 5 and 9
    gave 10.05 mV, 4 and 10 left the OTAs unbiased at HOLD (125 mV). The
    design keeps 5 and 9 cycles, and the row stays open at slow_cold; the
    remaining error is the CMFB offset of about 20 mV, which the node must
    travel after HOLD at the slowest CM loop (code 31).

Precharge switches and VCM
    When HOLD fell at code 31, where no off plate loads VCM, the precharge
    divider's bottom switch stayed on after the top one and pulled VCM to
    0.16 V. The divider now reaches VCM through one transmission gate, its
    supply switches turn off some 30 ns later through gate resistors, and a
    1 pF MIM decouples VCM.

Ring-down fit misled by the step
    The first ring-down fit took a 0.07 mV glitch at the input step as its
    first peak and read Q = 10.7 from a ringing of Q = 6.2. The fit now works
    on half-cycle swings from the largest one onwards, which also cancels the
    settled offset.

Bias sleep leakage
    Minimum-length standard PMOS devices leak about 25 nA/um at fast_hot, so
    the first bias drew 1.05 uA in sleep. Every device with VDD across it in
    sleep is now 0.5 um long and a standard PMOS blocks the resistor branch.

VCM step at the end of HOLD
    The precharge divider's switches overlapped when HOLD fell and moved VCM
    by 35 to 40 mV. A separate NOR now drives the bottom switch, which leaves
    4 mV.

Open-loop OTA fixtures under mismatch
    The first mismatch run of ``ota_ac`` read DC gains of 15 to 59 dB and
    CM errors up to 412 mV, because each loaded OTA ran open loop and its
    input offset, times 90 dB, railed the outputs. The load copies in
    ``ota_ac`` and ``ota_gain`` are now driven through series capacitors and
    closed at DC alone by inductors from each output to the opposite input,
    which leaves the gain at 10 Hz unchanged at tt (90.7 dB).

OTA start-up on its real bias load
    Loaded with the four OTAs instead of four diodes, ``bias_startup`` read
    the OTAs' supply currents settling in 143 ns at tt and 253 to 357 ns at
    slow_cold, against 69 ns for the bias alone. The bias was not the slow
    part. A chain of reference nodes slewed one after another, each fed by
    one 2.5 uA unit: the IB node with about 200 um2 of L = 1 gate, then
    nbias, then each booster's bias diode (about 60 um2), then booster_p's
    source bias. The booster references now take four units, booster_n's
    sinks mirror the core's nbias directly, the nbias branch runs at twice
    IB, and every IB mirror is 0.5 um long at half its width, which leaves
    a quarter of the gate on the IB node. slow_cold now reads 65 to 71 ns in
    the high range and up to 138 ns (ENABLE high during the ramp, low range).
    Booster mirrors at L = 0.5 were tried as well and rejected: under
    mismatch they gave 824 mV of CM error and 67.8 dB of gain.

Booster CM sense saturated
    booster_n's CM control sat at its end at every corner: foldp was 140 mV
    above nref at tt and the sense pair carried 5 to 14 % of its tail,
    because the 4.5-unit folding sinks left no range one way. Under mismatch
    ncas_g railed and the OTA gain fell to 18 dB in the low range, and at
    slow_cold in the low range the extraction read 75.9 dB. booster_p was
    saturated the other way. The sinks are now six units (booster_n) and the
    sources 5.5 units (booster_p), the sense pairs are twice as wide, and
    booster_n's sense tail is five units, so each sense pair sits between
    0.45 and 0.75 of its range. Eight mismatch samples keep 84 dB or more.

HOLD lifting the reference strings
    The bias adds 10 uA to IB while HOLD is high, which in the low range put
    nref and pref near 1 V and railed both boosters. HOLD now shorts the long
    part of each reference string, as RANGE does.

nref starving the fast_hot sinks
    Once booster_n held foldp at nref, 0.2 V left the folding sinks near
    triode at fast_hot. nref is now 0.26 V.

booster_n margin after the sense fix
    With its sense pair active, booster_n's differential loop in ota_q fell
    to 45 deg at tt. The compensation MIM is now 4.2 um instead of 3 um.

Drawn CMFB out of step with its schematic
    The CMFB region of the drawing still held the first-cut CMFB after the
    offset fix, so LVS failed and every bench that read the extraction lost
    its net names. The region now follows the schematic device for device.

Q raised by the drawn OTA
    On the extraction, Q at code 0 in the high range read 6.26 at tt and 6.64
    at fast_hot (schematic 5.4 and 5.6), and f0 at code 0 fell to 23.65 MHz
    at tt. The drawing adds about 0.9 deg of lag per integrator at 25 MHz
    and about 0.13 pF to each node. The neutralisation MIM is now 54 fF
    (lead Cn/C at f0 in either range) and the fixed MIM on each node is
    smaller by about 0.19 pF, which gives Q 5.18 to 5.67 and f0 25.77 MHz at
    tt on the extraction.

CMFB margin on the extraction
    The V1 node loop read 53.5 deg at fast_hot on the extraction (63.6 on the
    schematic), because the CM sinks sit far from the CMFB and the long
    cm_ctrl wire adds to 28 um2 of L = 1 sink and diode gate. The CM sinks
    and the CTRL diodes are now 0.5 um long at half their width, which
    leaves a quarter of the gate, and the loop keeps 60 deg or more at every
    corner. Before that, the averaging bypass MIMs were raised from 4 to
    6 um, which gave 2 deg in the high range, while 8 um cost 2 deg in the
    low range and was dropped.

Coarse and narrow f0 sweeps
    ``biquad_ac`` was tried with a coarse sweep and a narrow one per code.
    The figures agreed to 0.001 % but the run took as long, because each
    code's operating point (771 Newton iterations, about 2.4 s) costs more
    than its 170-point sweep (0.2 s). The direct Newton solve never
    converges on the biquad, so ``biquad_ac`` now skips it (``noopiter``)
    and goes straight to gmin stepping, which halves every operating point.

CMFB error pair with half its gain
    The error pair had a diode on one drain and VDD on the other, and CTRL
    took one side's current through a 1:3 mirror, so the CM loop corrected
    with about 0.09 mA/V a side against the 1 to 2 uA that the OTA's own
    mirrors leave unbalanced. Nodes settled 24 to 45 mV above VCM. Both
    drains now see matched diodes, CTRL takes twice the error current less a
    fixed sink (XMNS), which gives the full gm of the pair, and the sense
    mirrors are 0.35 um long to keep their pole above the loop crossing.
    Attempts that failed: a pair of w = 8 with l = 1 mirrors (30.5 deg at
    fast_hot), extra gain through an RC low-pass (52 to 62 deg, and a lag
    on the IB step at the fall of HOLD), a self-cascode CTRL diode (20 %
    less spread), a degenerated XMNS (8 mV instead of 10 mV of spread).

CMFB biased last at wake
    The CMFB followers were biased through L = 1 devices from BIASP, which
    came up only near the fall of HOLD at slow_cold, so the held OTAs
    pushed their CM current into VCM through the HOLD switches. The follower
    sources and their diode are now w = 2, l = 0.5. An l = 2 tail diode
    tried for matching made BIASN take about 100 ns and was dropped.

VCM loaded by the parked plates
    The off plates of both arrays were parked on VCM, so at code 0 the
    95 kohm divider carried 12 to 14 pF (1.3 us). The plates now park on a
    net of their own, held to VCM through a switch while HOLD is high and
    fed by its own divider, and the VCM divider is 25 kohm, which brings
    back the switch charge at the fall of HOLD in about 50 ns.

Array gate drivers leaking in sleep
    The minimum-length gate drivers of both arrays drew about 1.5 uA in
    sleep at fast_hot. Every driver is 0.5 um long now, as in the bias, and
    sleep reads 0.59 uA at fast_hot.

HOLD bias current removed or shortened
    Removing the extra IB current during HOLD left the OTAs unbiased when
    HOLD fell and the node CM ran to 0.98 V at slow_cold. A 45 ns kick from
    EN instead gave a larger excursion (0.85 V against 0.78 V). The extra
    current is kept for the whole HOLD slot.

Precharge clamps tried for the start-up goal
    The gate resistors that delay the turn-off of the precharge divider's
    supply switches (46 and 93 kohm) delay their turn-on as well, so at
    slow_cold VCM and the nodes reach 0.5 V only 90 ns after EN. Clamping each
    slow gate on while the precharge runs brought the nodes to 0.5 V in 40 ns
    and the OTA supply currents settled in 70.4 ns instead of 83.7 ns (high
    range, slow_cold). The clamps were dropped again. With the divider fully
    on, VCM sat 33 to 38 mV above its settled value during HOLD, and the
    code-31 wake in the high range read 6.67 mV of CM error at READY against
    1.90 mV or less before, outside the project's 5 mV goal. The partly-on
    divider of a short HOLD slot had been holding the nodes closer to where
    they settle. A precharge level taken from the settled node CM would let
    the clamps back in.

Sequencer counts corrupted by the integration method
    In the first mismatch run of ``system_low``, four of eight samples reached
    READY 4 to 26 clock cycles late, and one of them never reached READY after
    its second wake. The counter bits, read at each gated clock edge, showed
    count_1 taking its new value about 1.4 ns after the edge, although its D
    input had been stable for the whole cycle. The latch nodes rang by about
    0.1 V at the 0.5 ns steps of the low-range deck under the trapezoidal
    rule, and the mismatch draws moved the step sequence. Rerun with the same
    seed, that sample counted 23 down to 0 and 19 down to 10 without a slip
    both with Gear integration and with the trapezoidal rule at a 0.05 ns
    step. The same run had read a ring-down Q of 7.35 in one high-range sample
    and found no ringing in one low-range sample. Both system decks now
    integrate with Gear, at about the same run time, and the second mismatch
    run reads every wake on its count (270.4 and 890.4 ns) and Q from 4.14 to
    5.51.

booster_p CM margin of ota_q at the crossings
    At ss, 1.62 V, -40 C with R and C low, ota_q's booster_p CM loop kept
    48.66 deg in the high range, with its compensation MIM at the low
    corner (the drawn ota keeps 56.9 deg there). A 3 x 3 um MIM on each
    booster output in ota_q alone gives 55.0 deg there and 61.5 deg or more
    at tt, slow_cold and fast_hot. The drawn ota is unchanged.

Q apart between the ranges
    Q read 5.20 at code 0 in the high range and 4.61 in the low range at tt,
    5.68 at fast_hot, and 6.455 (ring-down 6.543) at ss, -40 C, 1.62 V with R
    and C low. G/GQ measured alone was the same in both ranges (5.18 and 5.15
    at tt), so the range scaling of ota_q was not the cause. The drawn ota
    lags 0.56 deg at 25 MHz in the high range and leads 0.29 deg at 6.25 MHz
    in the low range, because its neutralisation leads by Cn/C in both ranges
    while its lags fall with the low range's currents. ota_q now adds a ninth
    tail unit in the high range, with half a sink unit on each folding node so
    that the CM sinks keep their current, and its pair runs at the ota's
    current density (1.6 um for segment 0, 1.87 um for segments 1 to 3). G/GQ
    is 4.73 in the high range and 5.29 in the low range at tt. Q reads 4.68 to
    5.15 at the end codes of both ranges at the sign-off corners and at most
    5.72 at the crossings (ring-down 5.77 at ss_rc_low). G/GQ still moves by
    about 2 % over the corners, from the tail mirrors and the narrow pair.

System transients over their run time
    Both system decks ran past their 20-minute time-out on a host two to
    three times slower than this one, where a run may take 7 minutes. A
    profile of the time points showed that the CLK edges, through the pin
    buffers and the sequencer's gates, set most of them, while the ring-down
    needs a step of only 0.5 ns in the high range and 1 to 2 ns in the low
    range. Three attempts were made.

    - Step limits from the ring-down, KLU, and window means and currents
      taken as integrals made both decks 2 to 2.5 times faster (system_high
      367 to 419 s, system_low 583 to 725 s, each run alone), and were kept.
      The figures stayed, except the sleep currents, which moved by up to
      13 % because the sampled mean had been biased; the integral agrees
      within 1.5 % with a run at a 0.02 ns step.
    - A sine CLK without breakpoints broke the wake, which came one cycle
      short with an extra gated pulse, and was dropped.
    - Source edges of 2 ns, with the controls launched 2.5 ns after the
      falling CLK edge, saved nothing (288 against 299 s and 493 against
      487 s) and were dropped.

    ``system_low`` still runs past 7 minutes, and so does ``make``. Splitting
    each deck into shorter ones would cost about 1.6 times the CPU time,
    because each part repeats the supply ramp and the wake.

    Two later changes were kept. Magic writes each finger of the drawn OTA
    as its own transistor, and merging parallel fingers of equal junctions
    (scripts/merge_fingers.tcl) gives the same figures with half the OTA's
    transistors. A 2 ns step limit in the low-range deck reads Q 0.008
    higher and f0 0.03 % lower than 1 ns at tt, and saves about a sixth of
    the run. The sequencer holds 640 of the low-range deck's 1,700
    transistors, and its clock gate passes every CLK edge to all 11 flops
    while READY is high. With that gate held off after READY, a 3.6 us run
    of ``system_low`` took 16 % less time (8,150 against 8,995 time points,
    29,621 against 35,646 iterations). A sequencer that stops its own clock
    while it waits would also keep the clock out of the filter's band. It
    needs a clock-gate latch, which the sequencer was built without for the
    sleep current, and is left for the sequencer's flow.

Booster of GQ railed in one mismatch draw
    Once the drawn OTA's fingers were merged, the mismatch draws moved, and
    tt sample 3 of ``biquad_ac`` read Q from 9.4 to 12.2 in the low range
    with 6.3 dB of gain at f0, where the other seven samples read 4.43 to
    5.60. In that draw the output of GQ's booster_n (ncas_gn) sits at 37 mV
    instead of 0.91 to 1.04 V, so GQ's NMOS cascodes are off and its
    transconductance falls by half. The booster was not the cause. Three
    CMFBs (G1, GQ and G3) sense the same V1 node, and under mismatch the
    one whose offset loses cuts its CM sinks to a fraction of their
    current. In ota_q the fixed sinks carried exactly the pair's half
    current, so with its CM sinks cut GQ's cascodes had no current left and
    the folding nodes rose until the pair itself was crushed (0.61 and
    0.80 V in tt sample 5 after the bias change, Q 9.9 to 75). The booster
    only followed. ota_q now has five fixed sink units against the pair's
    four, so each cascode keeps half its current with the CM sinks off,
    and the CM sinks are halved to keep the CMFB's zero-error point. In the
    CI of 8202371 all 8 tt samples read Q 4.44 to 5.82.

Booster loops opened by the loop bench under mismatch
    ``make mismatch`` found a booster CM loop with no 0 dB crossing in every
    sample. booster_loop held each OTA open at DC with both inputs on VCM,
    so at about 90 dB of gain any input offset railed its outputs, and the
    cascode on the railed side sat in triode with that half of the booster
    dead. The CM loop then reads T/(2+T), close to 0 dB. The bench now
    closes each OTA at DC through inductors from each output to the
    opposite input, as ota_ac does, and every loop of the 8 samples
    crosses 0 dB on the design of that time (52.8 deg at worst).

Booster CM sense offsets
    The booster_p sense pair of 4 x 0.15 um lvt devices balanced 14 to
    42 mV above REF before any mismatch, because its REF half has its
    drains on VDD and its folding half 0.36 V lower, and its offset sigma
    was 7 mV. Eight standard-Vt units of 1 x 0.75 um on a five-unit tail
    balance within 4 mV of REF with 3.8 mV of offset sigma. The booster_n
    sense shared one tail between both folding nodes, so a side whose
    cascode had no current left pulled the other side's sense to the end of
    its range. Each side now compares its own folding node with REF on a
    tail of its own, with standard-Vt 1 x 1 um units (5.9 mV sigma against
    a range of +-130 mV).

Centre frequency spread by the bias chain
    f0 spread over 8 tt samples with a standard deviation of 5.0 % (high
    range) and 7.2 % (low range) of its mean. A scratch deck reading the
    core current, each IB output and each OTA tail per sample split it
    into three parts of similar size. The lvt offset of the beta
    multiplier's 5 x 1 um PMOS added to a resistor drop of only 0.13 V,
    the IB outputs were 1 x 1 um NMOS units (one unit in the low range),
    and the OTA's IB diode was 4 um2 of short PMOS. The core now runs its
    PMOS as 3 x 3 um units at 30 uA for a 0.33 V drop, every NMOS unit has
    its own 50 kohm degeneration, and IB doubles into an OTA diode of twice
    the area. The OTA's IB copies were first made 1.5 um long, which took
    the 8 samples to 0.66 % (high) and 0.85 % (low) on the drawn OTA, but
    the IB node's gate grew threefold and the start-up at slow_cold read
    198 ns against the locked 150 ns, with the CM at READY 30.6 mV from
    its settled value in system_high. Copies 1 um long read 165 ns and
    1.3 / 1.8 %, twice the HOLD current 158 ns, and a stronger start-up
    kick 195 ns. The copies stay 0.5 um long, the start-up reads 140.9 ns,
    and the spread is 2.2 % (high) and 2.7 % (low), against the 2 % goal.

Drawn OTA's gain row judged on the schematic
    The bench of the drawn OTA's own row took IB and VCM from the ``bias``
    cell so that it would run at the tile's currents. The bias is not drawn,
    so signoff judged the row on the schematic and the analog configuration
    read SIGNOFF OPEN. ``ota_gain`` now holds the drawn OTA alone and feeds
    it from bench sources at the bias cell's own output at each corner and
    range, measured with the bias in the same fixture (6.16, 10.17 and
    15.23 uA in the high range and 1.56, 2.57 and 3.84 uA in the low range
    at slow_cold, tt and fast_hot), and at 10 % either side. Each source has
    the bias output's own resistance in parallel. At the measured current
    every gain agrees with the bias-fed run within 0.001 dB.

Ring-down fit split by equal samples
    In ``system_low`` at tt, mismatch sample 1, the output rang cleanly
    (swings of 8.1, 5.7, 4.1 and 2.9 mV on an 8 mV offset), but two samples
    at the first trough differed by 2 nV in the wrong direction. The
    three-sample rule found three extremes within 0.1 ns, a swing of zero
    followed the largest, and the fit stopped with "the ringing dies within
    0 half periods". An extreme is now a sample that no other sample within
    a quarter period exceeds, with the half period taken from the data in
    two passes, each extreme is refined by a least-squares parabola, and
    the swings are weighted by their square in both straight-line fits. The
    failing waveform is kept in tests/cases and reads 6.241 MHz and Q 4.67.

Whole-tile transients with the routed sequencer
    With the routed sequencer's C-only extraction in place of the gate
    netlist (969 transistors with junction areas and 3,414 capacitors,
    against 640 transistors with gate capacitance alone), the sequencer
    held 969 of the low-range deck's 2,100 transistors. Even with the clock
    gated off after READY, ``system_low`` took 641 s at tt and 750 s at
    slow_cold with four runs side by side, past the 10 minutes that one run
    may take. At tt it took 12,339 time points and 62,331 Newton
    iterations, and 75 % of the run went to device evaluation. A wake costs
    about 70 time points a clock period, and an idle period about 20, which
    ngspice spends after each breakpoint of the CLK source's edges.

    - A CLK source without breakpoints (a sine sharpened by tanh to 0.3 ns
      edges) halved the time points, but the steps jumped across CLK edges.
      HOLD fell after 5 gated edges instead of 25 and READY came after
      151 ns, so it was dropped.
    - The low range's scenario is now two decks that run side by side:
      ``system_low`` (ramp, wake at code 0, step and ring-down) and
      ``system_low_rewake`` (a burst in the high range, whose wake is a
      third as long, a short sleep with RANGE set low, the low range's wake
      at code 31 and the RANGE toggle). The low range's CODE step, which no
      row judges, runs outside CI (``make code-step``), and both toggling
      decks end two CLK edges after the toggle. With the nine runs of the
      three decks side by side the slowest took 436 s (both low-range decks
      at slow_cold), and all nine took 3,450 s, against 3,036 s for the two
      decks with the gate netlist in the last recorded CI. In the whole CI
      the slowest runs were 484, 463 and 448 s (system_low, system_high and
      system_low_rewake at slow_cold), inside 10 minutes but past the
      project's 7.

Sleep current after the ramp apart at reltol = 1e-4
    The convergence run of ``system_low`` read the sleep current after the
    supply ramp 6.1 % higher at reltol = 1e-4 than at the deck's tolerances
    at tt (0.1200 against 0.1273 uA), and 3.7 % higher in tt sample 5, while
    every other figure agreed within 0.04 %. The charge integrator qvdd was
    suspected first, because it holds the ramp's charge and the sleep
    window's is a thousandth of it. Integrators that start from zero just
    before each window gave the same two figures (0.120013 and 0.127334 uA
    in a 450 ns copy of the run), so the measurement was not the cause and
    they were not kept. With supplies split out in that copy, 2 nA of the
    difference was the sequencer's and the rest the biquad's. A later window
    (ENABLE at 1010 ns) read 0.0255 and 0.0328 uA, so most of the figure is
    nodes still settling after the ramp, and the two tolerances stay about
    7 nA apart however late the window is. No fix was made: the figure
    stays about eight times inside the project's 1 uA goal, and the miss is
    listed in signoff/pending.

Model Q off at slow_cold
    The first model fitted each transconductor over the range's nominal
    band (10 to 25 MHz) and gave each input a plain capacitance. Its f0
    agreed with the transistors within 1.6 % at every code, but its Q read
    17 % high at slow_cold, code 0, high range (5.70 against 4.86). The
    input of ``ota`` has a loss that grows as w^2 (about 2 uS at 18 MHz at
    slow_cold), which loads V1 and V2, and at slow_cold the tuning range
    sits at 6.7 to 18 MHz, below the band of the fit. The cell now has a
    resistance in series with its input capacitance, fitted to Re(Y11), and
    the model is fitted a second time over the band from its own f0 at code
    31 to its f0 at code 0. The largest Q error is now 5.8 % (fast_hot).

Model's cubic term turned gm over
    With a pure cubic, the model's two-tone at 100 mV tones read +21 dBc at
    slow_cold, because ``gm vd + g3 vd^3`` turns over at vd = 0.1 V there.
    A compressive cubic term is now carried by a tanh with the same gm and
    cubic term. A zero series resistance written as a voltage branch also
    stopped the transient (time step too small); the cell now takes 1 ohm or
    more and writes the branch as a conductance.

Model fault not caught
    The first model fault drove ``ota_q``'s segment 1 switch from RANGE
    instead of RANGEB. The model's Q moved to 3.82 to 5.37 at the three
    corners, inside the 3.5 to 6.5 window, because GQ's pairs run in weak
    inversion and their gm follows the tail current rather than the width
    that the segment adds. The fault is now segment 1's gates crossed, which
    halves GQ in the high range (Q 9.3 to 11.3).

Model characterisation slow in its DC sweep
    The first characterisation took 40 s a range, of which 35 s was the DC
    sweep of the differential input: 61 points over +/-0.15 V with five OTAs
    and their boosters, about 0.45 s a point, and the far points of the high
    range fell back to gmin stepping. The sweep now takes 13 points at 25 mV,
    enough for the odd fit's three terms, and a range's characterisation
    takes about 8 s.


Limit cycle after a supply ramp with HOLD low
    A scratch transient of the biquad with the bias, its next stage and the
    drawn OTA, at tt and code 0, ramps the supply in 1 us with ENABLE high
    and HOLD low and the inputs on VCM. The tile does not settle. It rings
    on at 1.0 V peak to peak differential in the high range and 0.74 V in
    the low range, still unchanged at the end of the run (4 and 8 us), with
    the boosters' outputs swinging rail to rail. The same start on the
    design before the bias and booster changes oscillated too in the low
    range, so this is not new. Every wake of the system benches starts with
    HOLD high, which clamps the outputs to VCM, and every one of them rings
    down. An input above the datasheet's largest reaches the same state in
    normal operation after READY: six cycles at band centre of 0.2 V peak
    differential (tt, code 16, high range) or 0.3 V (low range), or of 0.1 V
    at ff, 1.62 V, 85 C (high range, codes 0 and 16), leave it oscillating
    at 0.5 to 0.9 V peak to peak with READY high, while 50 mV tones come
    back to rest. ENABLE low then high clears it. These bursts were run on
    the design before the bias core was widened and were not repeated on
    it. The cause is not traced: the damping OTA GQ and
    the integrators saturate together, and what holds the cycle is
    expected to be the excess phase of the boosters once they slew. The
    item is open in signoff/pending.

Booster_n compensation fault below the smallest MIM
    When booster_n's compensation went from 4.2 to 3.8 um, its planted
    fault was first redrawn at 1.8 um. Magic draws no MIM smaller than
    2 um, so the layout and schematic disagreed, and the fault's build
    failed at LVS instead of reaching the booster loops. The fault now
    enters 2 um in both views, under a third of the capacitance, and the
    booster_pm_high row catches it.

Q above 6.5 at ff, 1.62 V, 85 C
    biquad_ac at the fast corner with the supply at 1.62 V read Q = 6.57 at
    code 0 in the high range, where the sign-off corners gave at most 5.54.
    Q climbed as the supply fell (5.54, 5.82, 6.12 and 6.57 at 1.98, 1.8,
    1.7 and 1.62 V) and f0 fell from 33.1 to 27.2 MHz. About a third of the
    rise came from the bias core. Its 3 x 3 um lvt PMOS units ran M1 at
    about 0.7 V of overdrive, and M2, which needs about as much between the
    resistor and ngate, had 0.28 V across it against a saturation voltage of
    0.46 V, so the core current fell 21 % from 1.98 to 1.62 V (13 % at tt).
    The lower IB took the cascode references and the folding nodes down with
    it. At a given L the lvt offset against the resistor drop does not
    depend on W, so the units are now 6 x 3 um with the resistor re-centred
    for the same tt current. The current falls 15 % at that corner, and
    biquad_ac reads Q = 6.27 (6.33 in a scratch run of the same circuit with
    400 points a decade). Units of 12 x 3 um (10 %, Q 6.22 in that scratch
    run) took the start-up at slow_cold to 152 ns against the locked 150 ns,
    a four times stronger start-up kick with them gave 149 ns but 104 ns
    against the project's 50 ns goal (88 ns before), and 9 x 3 um units gave
    151 ns. The rest is the OTAs' own. With the bias cell alone on 1.98 V
    and VCM held, the scratch run read 6.15 (6.19 with the 3 x 3 um core),
    against 5.54 with everything at 1.98 V. booster_n's output swings 3.1
    times its folding node at f0 against 3.4 times at 1.98 V, so the folding
    nodes move more and G2's integrator lags 0.49 degrees more. Under
    mismatch at that corner the same booster loses its common-mode hold in
    some draws and Q reaches 9.6 (signoff/pending, q_mismatch_ff_1v62).
