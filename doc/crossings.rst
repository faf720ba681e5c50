Crossings
=========

The sign-off corners pair slow devices with low supply, cold and high R and C
(slow_cold), and fast devices with high supply, hot and low R and C
(fast_hot). Those are the worst cases for speed and for leakage, but a block
can also fail where the supply or the passives go the other way. We run each
block's shortest bench once at four crossed corners, outside CI, with the
drawn OTA's extraction in every bench that holds an ``ota``.

.. list-table::
   :header-rows: 1

   * - case
     - process
     - supply
     - temperature
     - R and C
     - what it stresses
   * - ss_cold_1v98
     - ss
     - 1.98 V
     - -40 C
     - high
     - slow devices with the widest swing on the switches, CMFB and boosters
       at their highest overdrive
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 85 C
     - low
     - headroom of the folded cascode and the sinks at the lowest supply with
       the largest overdrives
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
     - slow transconductors against small capacitors and resistors (f0 span,
       Q, loop margins)
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
     - fast transconductors against large capacitors and resistors

The benches are ota_ac, booster_loop, cmfb_loop, cap_array_ac,
bias_startup, biquad_ac and system_high. ``make crossings`` runs them with
``signoff sim`` on sweeps/crossings.toml, with no mismatch samples, and
writes the tables at the end of this note. ``signoff sim`` judges every row
at every corner it runs, so the rows that bind only at tt (f0 at the range
ends) or only at slow_cold (the project's start-up goal) appear as missed
there. They are not crossing failures: over corners the specification holds
the tuning to containing 16 MHz and 4 MHz, and those rows are met.

The figures below come from the run of ``make crossings`` on the design with
Gear integration in the system decks and the extra booster_p compensation in
ota_q.

What held
---------

- The OTA keeps 77.2 dB of DC gain or more (ff_hot_1v62, high range), and
  every booster loop keeps 52.3 deg or more (ss_rc_low).
- Both ranges hold 16 MHz and 4 MHz at every crossing (21.64 and 5.41 MHz at
  code 0 at ss_cold_1v98, 11.90 and 3.02 MHz at code 31 at ff_hot_1v62), and
  the largest code step is 5.61 % (ff_rc_high).
- The high-range wake reaches READY in 270.7 ns with 1.02 mV of CM error or
  less, sleep stays at 0.56 uA or less, and supply current at 1.07 mA or
  less.
- Bias start-up is 113 ns or less, and every array bit lies within 0.4 % of
  its share of the span.
- At the three crossings where it could be read, every CMFB node loop keeps
  62.1 deg or more (from the run's cmfb_loop command logs, since the row as
  a whole is reported as not measured).

Cases that miss
---------------

These stay in signoff/pending under keys of their own.

- ss_cold_1v98, CMFB loop of V2 (``crossing_cmfb_v2_cold_high_supply``). With
  G2's CMFB control cut, the return ratio of the V2 node is -55,900 at 1 Hz,
  and by 100 Hz its phase has moved from 180 deg to 205 deg, the way a
  right-half-plane pole turns it (a left-half-plane pole would give 155 deg).
  Without its CMFB, the CM of V2 runs away. The loop gain script refuses a
  loop that returns in phase at its lowest frequency, so no margin is printed.
  G2 and G3 sit at the same operating point within 2 mV, and G3's loop on V1
  (where G1 and GQ also load the node) reads +471 at 1 Hz. The closed loop is
  stable in time: system_high at the same corner wakes with 0.34 mV of CM
  error at READY and rings with Q = 4.87. A margin for a loop with an unstable
  open loop needs a Nyquist count, which the project's loop bench does not
  make.
- ss_rc_low, Q from the ring-down in the high range
  (``crossing_ring_q_slow_small_rc``): 6.543 against at most 6.5; biquad_ac
  reads 6.455 at code 0 at the same corner. The small MIM and resistor
  corner raises f0 while the slow devices add excess phase. Lowering Q
  everywhere by about 3 % (a stronger GQ) would cover it and leave the low
  range at about 4.5.
- ff_hot_1v62, settled node CM against VCM
  (``basetile:spec:node_cm_offset_high``, a project goal): 53.4 mV; ota_ac
  reads 58.5 mV of CM error for the OTA alone at the same corner. This is the
  CMFB offset of the sign-off corners (18.2 mV) grown at low supply and high
  temperature.

A first run on the design before the last changes also found ota_q's
booster_p CM loop at 48.66 deg at ss_rc_low. It was mended (design failure
"booster_p CM margin of ota_q at the crossings") and now reads 55.0 deg.

.. include:: crossing_figures.rst
