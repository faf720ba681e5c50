Mismatch
========

Matching matters in four places: the OTA's DC gain and output CM (input
pair, folding sinks, PMOS sources and the CMFB error pair), the booster loops
(each booster's own pair and its CM sense), and the whole tile's wake and
ring-down, where every OTA's CM error adds at the nodes. ``make mismatch``
runs ota_ac, booster_loop, system_high and system_low at tt with 8 fixed
seeds (``signoff sim`` on sweeps/mismatch.toml), outside CI, with the drawn
OTA's extraction in every bench that holds an ``ota``. The kit's mismatch
models draw each device on its own, so every repeated instance gets its own
draw. The CI keeps its own 8-sample rows on the code steps of biquad_ac.

The figures below come from the run of ``make mismatch`` on the design with
Gear integration in the system decks and the extra booster_p compensation in
ota_q. A first run, with the trapezoidal rule in the system decks, read late
or missing READY edges and two false ring-down figures; they came from the
integration and not from the circuit (design failure "Sequencer counts
corrupted by the integration method").

What held
---------

- Both system benches wake on their count in every sample (270.37 to
  270.41 ns and 890.38 to 890.41 ns) with 1.59 mV of CM error at READY or
  less, sleep reads 0.53 uA or less, and Q from the ring-down lies between
  4.70 and 5.51 in the high range and 4.14 and 5.06 in the low range.
- The OTA's DC gain stays at 90.2 dB or more in every sample and range.
- The CI's own 8-sample rows on the code steps read 5.42 % and 5.41 % at
  worst (tt sample 4, in the CI run).

What misses
-----------

No sign-off row judges these samples, so the misses are recorded here.

- Booster CM loops. In every sample one
  booster's CM loop has no 0 dB crossing, so booster_loop stops there and
  prints no margin. The loop bench stops at the first such loop, so the
  loops after it in a sample were not read.

  .. list-table::
     :header-rows: 1

     * - sample
       - first loop without a crossing
       - peak loop gain
     * - 1
       - ota booster_p CM
       - -1.0 dB
     * - 2
       - ota booster_n CM
       - -0.4 dB
     * - 3
       - ota booster_p CM
       - -0.8 dB
     * - 4
       - ota booster_p CM
       - -0.9 dB
     * - 5
       - ota booster_p CM
       - -0.7 dB
     * - 6
       - ota_q booster_p CM
       - -0.8 dB
     * - 7
       - ota_q booster_n CM
       - -53.6 dB
     * - 8
       - ota booster_p CM
       - -0.7 dB

  A CM loop that peaks near 0 dB has lost most of its gain, which is what a
  sense pair driven to one side of its range gives. The sense pairs are
  short lvt devices (0.15 um in booster_p, 0.35 um in booster_n), whose
  offset is a large part of that range. No run has yet swept the offset to
  confirm this. The differential boost survives, as the DC gain shows, but
  the booster's CM node is no longer held at its reference. Longer and
  wider sense pairs, or a sense tail with more range, are the next step, and
  the drawn ota must be redrawn with them.
- OTA output CM alone. The OTA in the ota_ac
  fixture settles -20.7, 26.2, -33.1, -23.5, -53.0, 14.8, -19.1 and
  31.8 mV from VCM in samples 1 to 8 (2.2 mV without mismatch). The sweep
  row bounds only the upper side (at most 10 mV), so the table marks three
  samples outside, while all eight are outside 10 mV in magnitude. In the tile
  the settled node CM lies 0.2 to 40.8 mV from VCM over the samples (from
  the cm_offset_mv lines of the system benches), against the project's
  10 mV. The error pair and the averaging resistors of the CMFB set this
  offset.


.. include:: mismatch_figures.rst
