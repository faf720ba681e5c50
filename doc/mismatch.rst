Mismatch
========

Matching matters in four places: the OTA's DC gain and output CM (input
pair, folding sinks, PMOS sources and the CMFB error pair), the booster loops
(each booster's own pair and its CM sense), the bias current that sets every
gm, and the whole tile's wake and ring-down, where every OTA's CM error adds
at the nodes and the sequencer must count its wake in every draw. ``make
mismatch`` runs ota_ac, booster_loop, system_high, system_low and
system_low_rewake at tt with 8 fixed seeds (``signoff sim`` on
sweeps/mismatch.toml), outside CI, with the drawn OTA's and the routed
sequencer's extractions in every bench that holds them. The kit's mismatch
models draw each device on its own, so every repeated instance gets its own
draw. The CI keeps its own 8-sample rows on the code steps of biquad_ac.

The figures below come from the run of ``make mismatch`` on the design with
the routed sequencer and its clock gated after READY, and the low range's
scenario split over system_low and system_low_rewake.

Rerun on commit 8202371
-----------------------

``make mismatch`` was started on the design with the redesigned bias and
boosters. Its booster_loop runs printed all 16 loop margins in each of the
8 samples, every loop crossing 0 dB, the least 52.75 deg (sample 1). Its
ota_ac runs read the OTA's output CM 51.3, -28.1, -47.3, -38.5, -11.9,
51.8, 27.0 and -28.0 mV from VCM (ota_cm_error_high_mv, samples 1 to 8),
worse than before. In the system benches every wake of the 8 samples kept
its clock counts (6 / 14 and 25 / 45), the wake times (271.4 and 891.4 ns at
most), the CM at READY within 1.44 mV of its settled value, ring Q 4.39 to
5.54 and sleep currents of 0.58 uA at most. The settled node CM reached
44.7 mV from VCM (39.0 mV before), which stays open with the CMFB work.
doc/mismatch_figures.rst holds every figure of that run. The sections
below are the earlier design's reading.

What held
---------

- Every wake of the three system benches counts its gated CLK edges exactly
  in every sample: HOLD falls on edge 6 and READY rises on edge 14 in the
  high range, 25 and 45 in the low range. READY comes 271.23 to 271.37 ns
  and 891.28 to 891.37 ns after ENABLE.
- The CM error at READY is 1.67 mV or less, sleep reads 0.56 uA or less,
  and Q from the ring-down lies between 4.36 and 5.27 in the high range and
  4.27 and 5.54 in the low range.
- The OTA's DC gain stays at 90.1 dB or more in every sample and range.

What misses
-----------

No sign-off row judges these samples, so the misses are recorded here and in
signoff/pending.

- Booster CM loops. In every sample one booster's CM loop has no 0 dB
  crossing, so booster_loop stops there and prints no margin. The loop bench
  stops at the first such loop, so the loops after it in a sample were not
  read.

  .. list-table::
     :header-rows: 1

     * - sample
       - first loop without a crossing
       - peak loop gain
     * - 1
       - ota booster_p CM
       - -1.0 dB
     * - 2
       - ota booster_p CM
       - -0.8 dB
     * - 3
       - ota booster_p CM
       - -0.7 dB
     * - 4
       - ota booster_n CM
       - -0.8 dB
     * - 5
       - ota booster_p CM
       - -0.8 dB
     * - 6
       - ota booster_p CM
       - -0.7 dB
     * - 7
       - ota booster_p CM
       - -2.6 dB
     * - 8
       - ota booster_p CM
       - -1.2 dB

  These figures came from the bench, not the boosters: booster_loop held
  each OTA open at DC, so an input offset railed its outputs and the
  cascode on the railed side left saturation (design failure "Booster loops
  opened by the loop bench under mismatch"). With each OTA closed at DC,
  every loop of the same 8 samples crossed 0 dB (52.8 deg at worst, before
  the booster changes). The text below is the earlier reading.

  A CM loop that peaks near 0 dB has lost most of its gain, which is what a
  sense pair driven to one side of its range gives. The sense pairs are
  short lvt devices (0.15 um in booster_p, 0.35 um in booster_n), whose
  offset is a large part of that range. No run has yet swept the offset to
  confirm this. The differential boost survives, as the DC gain shows.
- OTA output CM alone. The OTA in the ota_ac fixture settles 12.9, -14.2,
  5.3, -6.9, 16.0, -11.3, 23.5 and 0.3 mV from VCM in samples 1 to 8
  (2.1 mV without mismatch), so five samples lie outside 10 mV in magnitude.
  The sweep row bounds only the upper side, so its table marks three. In the
  tile the settled node CM lies up to 39.0 mV from VCM over the samples
  (cm_offset_mv of the system benches), against the project's 10 mV. The
  CMFB's error pair and averaging resistors set this offset.

Convergence of the whole-tile transients
----------------------------------------

``make convergence`` reruns tt sample 5 of system_low and system_low_rewake
from their run folders at reltol = 1e-4 and compares every printed figure
with the run at the decks' own tolerances: counts must be equal, wake,
supply, sleep and ring Q within 1 %, figures in mV within 0.1 mV.

The run on the design of this record took 925 and 922 s at reltol = 1e-4,
against 529 and 341 s for the samples' own runs inside ``make mismatch``.

- Both decks count the same edges (25 and 45), and wake, supply, ring f0 and
  ring Q agree within 0.04 %. Every figure in mV agrees within 0.01 mV.
- system_low_rewake holds every rule: its sleep current after the burst
  moves 0.5 %.
- system_low misses one: its sleep current after the ramp reads 0.1224 uA
  at the decks' tolerances and 0.1269 uA at reltol = 1e-4 (3.7 %). The same
  figure moves 6.1 % at tt without mismatch. With the sequencer's and the
  bias's supplies split out in a copy of that run (450 ns long), 2 nA of the
  7 nA difference was the sequencer's, none the bias's and the rest the
  biquad's. With ENABLE moved to 1010 ns in the same copy, the window 900 to
  1000 ns read 0.0255 and 0.0328 uA, so most of the 0.12 uA read 110 to
  205 ns after the ramp is nodes still settling, and the two tolerances stay
  about 7 nA apart in either window. That is an absolute spread of the
  simulation, which a 1 % bound on a current of 0.1 uA cannot hold, much as
  the review found for figures in mV. The runs do not show which nodes. The
  figure lies
  far inside its limits (2 uA, and 1 uA as the project's goal), and the miss
  stands in signoff/pending.

.. include:: mismatch_figures.rst
