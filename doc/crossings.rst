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
GQ's high-range tail unit in ota_q, the OTA benches biased from the ``bias``
cell, and the seeded biquad_ac.

What held
---------

- The OTA keeps 81.5 dB of DC gain or more (ff_hot_1v62, high range), now on
  the currents that the tile's bias gives it, and every booster loop keeps
  52.5 deg or more (ss_rc_low, low range).
- Both ranges hold 16 MHz and 4 MHz at every crossing (21.65 and 5.41 MHz at
  code 0 at ss_cold_1v98, 11.90 and 3.02 MHz at code 31 at ff_hot_1v62), and
  the largest code step is 5.61 % (ff_rc_high).
- Q lies within 4.43 to 5.72 at both end codes of both ranges, and the
  ring-down reads at most 5.78 (ss_rc_low).
- Every CMFB node loop keeps 62.1 deg or more. At ss_cold_1v98 the V2 loop
  has an open-loop pole in the right half plane (its return ratio starts in
  phase at -55,900), circles -1 once counter-clockwise as a stable loop with
  one such pole must, and keeps 70.7 deg at its 0 dB crossing.
- The high-range wake reaches READY in 270.8 ns with 1.02 mV of CM error or
  less, VCM creeps 0.13 mV or less, and sleep stays at 0.59 uA or less.
- Bias start-up is 113 ns or less, and every array bit lies within 0.4 % of
  its share of the span.

Cases that miss
---------------

These stay in signoff/pending under the project's goal rows.

- ff_hot_1v62, settled node CM against VCM
  (``basetile:spec:node_cm_offset_high``, a project goal): 53.4 mV; ota_ac
  reads 53.3 mV of CM error for the OTA alone at the same corner. This is the
  CMFB offset of the sign-off corners (18.2 mV) grown at low supply and high
  temperature.
- ss_rc_low, OTA supply currents settled after EN in the high range
  (``basetile:spec:bias_startup_goal``, a project goal held at slow_cold):
  63.0 ns against 50 ns.

Earlier runs found ota_q's booster_p CM loop at 48.66 deg at ss_rc_low
(mended, design failure "booster_p CM margin of ota_q at the crossings"), and
the ring-down Q at 6.543 at ss_rc_low (mended, design failure "Q apart
between the ranges"). The V2 CMFB loop at ss_cold_1v98 printed no margin
until the loop script counted its Nyquist encirclements.

.. include:: crossing_figures.rst
