basetile datasheet
==================

basetile is the configurable analog block of a field-programmable analog array
for a software-defined radio chip. It is a fully differential gm-C band-pass
biquad with Q = 5 in SKY130, built from 1.8 V devices only. A 5-bit capacitor
code tunes its centre frequency over 10 to 25 MHz in the high range and 2.5 to
6.25 MHz in the low range. The four OTAs are gain-boosted folded cascodes, each
with its own resistor-averaging CMFB. The tile sleeps between bursts, and a
sequencer clocked from the chip starts the bias, releases the outputs and then
asserts READY.

Every figure is untrimmed. The OTA is the extraction of its drawn layout and
the sequencer the extraction of its routed layout wherever a bench holds them,
while ``ota_q``, the capacitor arrays and the bias are schematics with junction
areas and estimated wire loads. The source column of the table below says which
netlist each figure comes from.

Pins
----

The pins are those of the ``basetile`` subcircuit, in its port order.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - input
     - differential input, biased at VCM (about VDD/3) by the source, at most
       50 mV peak differential
   * - OUTP, OUTN
     - output
     - band-pass output (node V1)
   * - CODE4 to CODE0
     - input
     - tuning code, binary; code 0 gives the highest f0
   * - RANGE
     - input
     - 1 selects the high range, 0 the low range
   * - ENABLE
     - input
     - 0 is sleep
   * - CLK
     - input
     - 50 MHz clock from the chip
   * - READY
     - output
     - high when the filter has settled after a wake or a change of RANGE

Interface rules
---------------

- ENABLE, RANGE and CODE are launched on the falling edge of CLK, so they
  change only while CLK is low. The first gated clock edge after ENABLE is
  then a whole pulse and no synchroniser is needed.
- ENABLE must be held low while VDD ramps, because the sequencer is reset
  only by ENABLE. On the chip the power-on reset holds the controller.
- CLK runs at 50 MHz. The wake is counted in CLK edges, so a slower clock
  lengthens it.
- READY rises on the 14th gated CLK edge after ENABLE in the high range and
  on the 45th in the low range. It means that both integrator nodes hold
  their common mode within 10 mV of its settled value. ENABLE falling clears
  READY at once.
- A change of RANGE while enabled lowers READY and holds the outputs at VCM
  before the bias currents change, then the tile wakes again in the new
  range. A change of CODE needs no sequencing, because the unused capacitor
  plates sit at VCM.
- The differential input is at most 50 mV peak, in one tone or in each of
  two tones at band centre. A larger input can leave the filter oscillating
  with no input until ENABLE is taken low and high again.
- The output drives the next stage, which is one ``ota_q`` input and 30 fF of
  routing on each of OUTP and OUTN. The biquad and whole-tile benches load
  the output this way.

Operating conditions
--------------------

The tile works from 1.62 to 1.98 V and from -40 to 85 C. Its figures are
signed off at three corners:

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - VDD
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low

The code steps are also judged on 8 fixed-seed mismatch samples at tt. The
supply current is specified at tt only, and the tuning range at tt, while
every corner must hold 16 MHz in the high range and 4 MHz in the low range.

Figures
-------

The table lists every row of the sign-off with its limit, the least and the
greatest value over the corners and samples, and the value at tt. A row that
prints several values (one per OTA, loop, code or wake) gives the span of
those at tt. The limits are the specification's and the project's own goals,
and a stretch row gates nothing. The run that made the figures is named above
the table.

.. include:: datasheet_figures.rst

Curves
------

The curves and the table are made by ``make datasheet`` from the same
sign-off run, with gnuplot, and are not edited by hand.

.. image:: f0_code.png

Centre frequency against CODE in both ranges at the three corners, from
biquad_ac, with the 16 MHz and 4 MHz that every corner's span must hold.

.. image:: bandpass.png

Differential gain from INP/INN to OUTP/OUTN at codes 0 and 31 in both ranges
at tt, from biquad_ac.

.. image:: wake.png

The first wake after the supply ramp at tt in each range (system_high and
system_low), with the common mode of V1 and V2 and VCM on the right axis.

.. image:: im3.png

Two-tone IM3 of the model against the level of each tone at tt, code 16 in
the high range, with the transistor points of the recorded two-tone run that
the linearity record names.

.. image:: layout.png

The drawn OTA, from its GDS (``make layout-png``).

Noise
-----

Noise is an estimate from ngspice's ``.noise`` analysis of the transistor
biquad at its operating point (``make noise``, doc/noise.rst). ngspice has no
periodic noise analysis and its devices are silent in a transient, so the
clocked parts are left out: after READY the sequencer is idle and the array
switches are static. The input-referred density includes the 50 ohm source
resistors. The figures are from ``signoff sim sweeps/noise.toml noise --corner
tt,slow_cold,fast_hot`` at commit 1a3581c (extracted ``ota``, schematic
``ota_q``, arrays and bias). They were not rerun after the bias and
booster changes of commit 8202371, so they describe the earlier bias.

.. list-table::
   :header-rows: 1

   * - figure, code 16
     - high range
     - low range
   * - output density at f0, tt
     - 184.9 nV/rtHz
     - 418.9 nV/rtHz
   * - input-referred density at f0, tt
     - 181.8 nV/rtHz
     - 434.9 nV/rtHz
   * - output noise between the -3 dB points, tt (min to max over the corners)
     - 281.7 uV rms (225.7 to 348.0)
     - 311.4 uV rms (242.4 to 386.5)
   * - dynamic range of a 50 mV peak output tone over that noise, tt (min over the corners)
     - 42.0 dB (40.1)
     -

The passband holds about half of the resonance's noise power, so the output
noise over all frequencies is about 1.4 times the in-band figure.
