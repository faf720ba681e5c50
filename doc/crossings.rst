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
``signoff sim`` on sweeps/crossings.toml, with no mismatch samples. It also
runs biquad_ac alone at the eight remaining crossings of supply (1.62 and
1.98 V) and temperature (-40 and 85 C) for tt, ss and ff devices, with R and
C at the process's own side, for Q at the end codes. It writes the tables at
the end of this note. ``signoff sim`` judges every row at every corner it
runs, so the rows that bind only at tt (f0 at the range ends) or only at
slow_cold (the project's start-up goal) appear as missed there. They are not
crossing failures: over corners the specification holds the tuning to
containing 16 MHz and 4 MHz, and those rows are met. The project rows on Q
at ff, 1.62 V, 85 C also rerun biquad_ac at each crossing with the supply
at 1.62 V, which adds ff with R and C high at 1.62 V to the cases.

The figures below come from the run of ``make crossings`` on commit 0959735,
whose bias core has 6 x 3 um units.

What held
---------

- The OTA keeps 82.7 dB of DC gain or more (ff_hot_1v62, high range), on
  the currents that the tile's bias gives it, and every booster loop keeps
  51.3 deg or more (ss_rc_low, high range).
- Both ranges hold 16 MHz and 4 MHz at every crossing (18.90 and 4.73 MHz at
  code 0 at ss_hot_1v62, 13.90 and 3.47 MHz at code 31 at ff_cold_1v98), and
  the largest code step is 5.66 % (ff_rc_high).
- Q lies within 4.33 to 6.27 at both end codes of both ranges at every case.
  The highest is code 0 of the high range at ff_hot_1v62, the lowest the
  same code at ss_cold_1v98. The ring-down reads at most 6.36
  (ff_hot_1v62).
- Every CMFB node loop keeps 62.4 deg or more. At ss_cold_1v98 the V2 loop
  has an open-loop pole in the right half plane, circles -1 once
  counter-clockwise as a stable loop with one such pole must, and keeps
  70.1 deg at its 0 dB crossing.
- The high-range wake reaches READY in 272.4 ns with 0.82 mV of CM error or
  less, VCM creeps 0.21 mV or less, and sleep stays at 0.70 uA or less.
- Bias start-up is 129.1 ns or less, and every array bit lies within 0.4 %
  of its share of the span.

Q sits closest to its limit at ff_hot_1v62, where the NMOS stacks, the
boosters and the bias have the least headroom. Code 0 of the high range
reads 6.27 there against 5.48 at fast_hot. With the bias cell alone on a
1.98 V supply and VCM kept at the 1.62 V divider's value, a scratch run of
the same circuit read 6.15, so most of what is left comes from the OTAs
themselves. In it, booster_n's output swings 3.1 times its folding node at
f0 against 3.4 times at 1.98 V, and G2's integrator lags 0.49 deg more.

Cases that miss
---------------

These stay in signoff/pending under the project's goal rows.

- ff_hot_1v62, settled node CM against VCM
  (``basetile:spec:node_cm_offset_high``, a project goal): 49.1 mV; ota_ac
  reads 49.1 mV of CM error for the OTA alone at the same corner. This is the
  CMFB offset of the sign-off corners (16.2 mV) grown at low supply and high
  temperature, where the CMFB error pair's tail runs in triode.
- ss_cold_1v98, OTA supply currents settled after EN in the high range
  (``basetile:spec:bias_startup_goal``, a project goal held at slow_cold):
  76.3 ns against 50 ns.

.. include:: crossing_figures.rst

.. include:: crossing_q_figures.rst
