Model
=====

The model of basetile is the biquad built from four Verilog-A transconductors
(``model/gm_cell.va``), wired as ``spice/biquad.spice`` wires the OTAs
(``model/biquad_model.spice``). OpenVAF compiles it in the build
(``make model``, into ``build/model/gm_cell.osdi``), and ngspice loads it with
``pre_osdi``.

The transconductor
------------------

Each cell has a differential input ``vd`` and a differential output current
``id`` into OUTP and out of OUTN:

- ``id = gm vd + g3 vd^3``. A compressive cubic term (``g3 < 0``, every cell
  at every corner so far) is carried by ``id = gm vlin tanh(vd / vlin)`` with
  ``vlin^2 = -gm / (3 g3)``, which has the same gm and cubic term and
  saturates instead of turning gm over at a large input.
- ``vd`` is seen through one excess-phase pole at ``1 / (2 pi tau)``, or a
  zero where ``tau`` is negative (the ``ota`` leads in the low range).
- Each output side is loaded by ``go`` against the output common mode, and
  the common mode is held at VCM through ``gcm``.
- Each input has ``cin`` with ``rin`` in series, and each output ``cout``.

Characterisation
----------------

The model is characterised inside the bench, at the bench's corner, from the
tile's own blocks. Nothing is fitted from the biquad's f0 or Q.

- ``benches/model_char.sp`` biases G1, GQ, G2 and G3 from the ``bias`` cell
  at the corner and range, each on its own output, and the next stage from
  the same current as the biquad benches. The ports are driven around the
  bias cell's VCM: ``.ac`` with a differential input (Y21, Y11), a
  differential output (Y22) and a common output, and a DC sweep of the input
  over +/-0.15 V with the outputs held at VCM.
- ``gm`` and ``tau`` are fitted to Y21 over the band, ``go``, ``cout`` and
  ``cin`` are the band's means, and ``rin`` is fitted to the real part of Y11,
  which grows as w^2 (about 2 uS per input of ``ota`` at 18 MHz at
  slow_cold). ``g3`` is the cubic term of the DC sweep's odd part, scaled to
  the band's gm.
- The band is fitted twice: first the range's nominal band (10 to 25 MHz,
  2.5 to 6.25 MHz), then the band from the model's own f0 at code 31 to its
  f0 at code 0, which moves with the corner (6.7 to 18 MHz at slow_cold).
- ``benches/model_nodes.sp`` measures what ``biquad`` puts on V1 and V2
  outside the OTAs (arrays, fixed MIMs, parking, wire loads) at every code,
  on a copy of ``biquad`` that the scripts write without its four OTAs, with
  both nodes driven around VCM. Each node becomes one capacitor with the
  switches' resistance in series, from the admittance at 16 MHz (high range)
  or 4 MHz (low range).

Benches
-------

``model_alone`` runs the characterisation and the model at codes 0 and 31,
in 30 to 40 s a corner. Its project rows hold the model to the
specification's tune and shape windows (16 MHz and 4 MHz inside each span,
Q within 3.5 to 6.5). ``model`` adds every code and the transistor biquad of
``biquad_ac``'s fixture, and prints ``f0_error_pct`` for each code and
range, ``q_error_pct`` at the end codes (project row: at most 10 %) and the
two-tone IM3.

The figures below come from the whole sign-off in the CI of commit 1a3581c
(the extracted ``ota`` with the schematic ``ota_q``, arrays and bias). The
model's benches took 85 s at the most a run there, and 7.1 CPU-minutes with
the fault's reruns (doc/cost.rst).
The sign-off of commit 0959735, with the bias core's 6 x 3 um units, reran
every model row, and the table below was not regenerated from it. There the
model's f0 read at most 1.07 % from the transistors' (slow_cold), its Q
4.448 to 5.106 and at most 6.89 % from the transistors' (fast_hot), and IM3
at 50 mV -13.98 dBc at worst (slow_cold, the -40 dBc stretch row missed).
``make model-linearity`` and the noise estimate were not rerun after the
bias and booster changes of commit 8202371.

.. list-table::
   :header-rows: 1

   * - corner
     - largest f0 error
     - Q error at the end codes
     - model Q at the end codes
   * - tt
     - 0.58 %
     - 1.4 to 3.3 %
     - 4.57 to 4.98
   * - slow_cold
     - 0.68 %
     - 0.9 to 3.0 %
     - 4.73 to 5.11
   * - fast_hot
     - 0.66 %
     - 1.7 to 5.8 %
     - 4.63 to 4.96

The first cut fitted over the nominal band and had no ``rin``. Its Q read
17 % above the transistors' at slow_cold, code 0, high range (5.70 against
4.86), while f0 agreed within 1.6 %. The input loss of ``ota`` on V1 and V2
and the band's shift at slow_cold made up the difference.

The model's fault
-----------------

The planted slip ``ota_q_segment_crossed`` crosses the gates of ``ota_q``'s
second input segment. In the high range that segment subtracts from the
others, so GQ falls to about half and the model's Q at the end codes reads
9.3 to 11.3 at the three corners (a run of the patched copy alone:
``model_alone`` at tt, slow_cold and fast_hot). The locked comparison cannot
see such a slip, because the model and the transistors read the same
``ota_q``.

A first slip, segment 1's switch driven by RANGE instead of RANGEB, moved
the model's Q only to 3.82 to 5.37 and was not caught. GQ's pairs run in
weak inversion, so their gm follows the tail current rather than the width
that the switch adds or takes away (GQ 17.8 against 15.1 uS in the low range
at tt).

Linearity
---------

``make model-linearity`` compares the model's two-tone IM3 with a transistor
two-tone (``benches/twotone_tran.sp``) at tt, code 16 of the high range, with
tones 0.5 MHz either side of the transistors' f0 (13.89 MHz). Tone levels are
peak differential amplitudes of each tone at the input. IM3 is each
third-order product against the mean of the two tones at the output, lower
product first (``scripts/twotone.tcl``: Hann window over 2 us, one period of
the 0.5 MHz grid, after 1 to 1.5 us of settling). The run writes
``doc/model_linearity.csv``.

.. list-table::
   :header-rows: 1

   * - tone
     - model (dBc)
     - transistors (dBc)
   * - 10 mV
     - -45.1 / -43.0
     - -47.1 / -46.7
   * - 50 mV
     - -18.0 / -20.4
     - -17.4 / -20.2

The model is within 0.6 dB at 50 mV and 2 to 4 dB pessimistic at 10 mV. Both
miss the specification's stretch row (-40 dBc at 50 mV), which the model
meets only at fast_hot (-58.1 / -42.7 dBc). The transistor run took 4 min
20 s. Its 50 mV tones come out unequal (50.1 and 40.7 mV), which reads as f0
moving down at large signal.
