Noise
=====

The noise of the tile is an estimate from ngspice's ``.noise`` analysis of the
transistor biquad at its operating point. ngspice has no periodic noise
analysis and its devices are silent in a transient, so we cannot simulate the
noise of a clocked circuit. After READY the clock and the sequencer are idle,
so we leave them out of the deck, and the switches of both capacitor arrays are
static at the chosen code.

The bench (``benches/noise.tcl``) runs on the fixture of ``biquad_ac``: bias
cell, biquad, the next stage as load and 50 ohm source resistors. For the
analysis we drive the two inputs from one source through an ideal balun, so
input-referred figures are per volt of differential drive and include the
source resistors. The output is v(OUTP, OUTN). Each range is taken at codes 0,
16 and 31, with the following figures:

- the output and input-referred noise density at f0, where f0 is the geometric
  mean of the -3 dB points of the response;
- the output noise integrated between the -3 dB points (f0 +/- f0/(2Q)), which
  is the band of a tone at f0;
- at code 16 in the high range, the dynamic range of a 50 mV peak differential
  tone (35.4 mV rms) over that integrated noise.

We integrate over the passband rather than over the tuning band of the range,
because f0 of this fixture moves by about 35 % over the corners. A fixed band
would then mostly measure where the skirts of the resonance fall. Note that the
passband holds about half of the noise power of the resonance, so the
output noise integrated over all frequencies is about 1.4 times the figure
below.

Results
-------

The run is ``signoff sim sweeps/noise.toml noise --corner tt,slow_cold,fast_hot``
on the drawn OTA's extraction with the schematics of ``ota_q``, the arrays and
the bias cell. Each run took 39 s.

.. list-table:: High range (RANGE = 1)
   :header-rows: 1

   * - corner
     - code
     - f0, MHz
     - Q
     - output, nV/rtHz
     - input, nV/rtHz
     - output in band, uV rms
   * - tt
     - 0
     - 25.79
     - 4.77
     - 187.1
     - 175.7
     - 386.1
   * - tt
     - 16
     - 13.89
     - 4.69
     - 184.9
     - 181.8
     - 281.7
   * - tt
     - 31
     - 9.71
     - 4.69
     - 189.0
     - 187.4
     - 240.7
   * - slow_cold
     - 0
     - 18.05
     - 4.86
     - 178.9
     - 166.7
     - 305.6
   * - slow_cold
     - 16
     - 9.62
     - 4.78
     - 179.1
     - 175.4
     - 225.7
   * - slow_cold
     - 31
     - 6.70
     - 4.78
     - 185.0
     - 182.9
     - 194.5
   * - fast_hot
     - 0
     - 34.65
     - 5.14
     - 212.6
     - 184.2
     - 489.0
   * - fast_hot
     - 16
     - 18.81
     - 4.84
     - 199.4
     - 188.6
     - 348.0
   * - fast_hot
     - 31
     - 13.18
     - 4.78
     - 199.9
     - 193.1
     - 294.8

.. list-table:: Low range (RANGE = 0)
   :header-rows: 1

   * - corner
     - code
     - f0, MHz
     - Q
     - output, nV/rtHz
     - input, nV/rtHz
     - output in band, uV rms
   * - tt
     - 0
     - 6.489
     - 4.73
     - 388.1
     - 413.1
     - 403.8
   * - tt
     - 16
     - 3.503
     - 4.99
     - 418.9
     - 434.9
     - 311.4
   * - tt
     - 31
     - 2.450
     - 5.08
     - 441.2
     - 453.4
     - 271.4
   * - slow_cold
     - 0
     - 4.511
     - 4.68
     - 352.9
     - 382.3
     - 306.6
   * - slow_cold
     - 16
     - 2.413
     - 4.98
     - 392.6
     - 411.5
     - 242.4
   * - slow_cold
     - 31
     - 1.682
     - 5.11
     - 421.7
     - 435.6
     - 214.7
   * - fast_hot
     - 0
     - 8.791
     - 4.91
     - 428.9
     - 438.6
     - 508.4
   * - fast_hot
     - 16
     - 4.772
     - 5.06
     - 448.1
     - 456.2
     - 386.5
   * - fast_hot
     - 31
     - 3.344
     - 5.12
     - 465.2
     - 471.3
     - 333.8

.. list-table:: Dynamic range, code 16, high range
   :header-rows: 1

   * - corner
     - dynamic range, dB
   * - tt
     - 41.97
   * - slow_cold
     - 43.90
   * - fast_hot
     - 40.14

Contributors
------------

At code 16 in the high range the two OTAs of the second integrator loop (G2
and G3) give about 82 % of the output noise power at every corner, and G1 and
GQ about 8.5 % each. The largest single sources are nfet_01v8 devices of G2
and G3, each under 7.5 %. The bias cell gives 0.2 to 0.3 %.

The kit's ``res_high_po`` makes thermal noise in ``.noise``. The bench lists
every noise generator of the bias cell and fails unless it finds the
resistors among them, each with a non-zero contribution. All 18 resistor elements there (head and body of each of the nine
``res_high_po``) are noisy, and together they give 3.3 uV rms in band at tt.

Rerun
-----

``signoff sim sweeps/noise.toml noise --corner tt,slow_cold,fast_hot -j 3``
prints every figure, with the contributors in each run folder's
``command.log``.
