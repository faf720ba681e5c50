CODE step
=========

A change of CODE needs no sequencing, because the off plates of both arrays
park on a net of their own at VCM. When the code steps, the switched units
still move each node's common mode for a moment. ``system_high`` steps CODE
from 0 to 31 and back to 0 in CI. The low range's step runs outside CI in
``system_low_code`` (``make code-step``), because with the routed sequencer
its whole-tile deck would pass the 10 minutes that one run may take. The deck
wakes the tile at code 0 after the supply ramp, takes the step response, then
holds code 31 for 400 ns and code 0 for 320 ns.

The figure is each node's largest excursion of the common mode from its
settled value before the step, from the CODE step until ENABLE falls. No row
judges it. The run below is ``make code-step`` on the design of this record,
with the drawn OTA's and the routed sequencer's extractions.

.. list-table::
   :header-rows: 1

   * - corner
     - V1 excursion, mV
     - V2 excursion, mV
   * - tt
     - 32.8
     - 31.6
   * - slow_cold
     - 20.9
     - 19.1
   * - fast_hot
     - 45.5
     - 44.5

We expect part of it to be charge sharing, since the plates are parked at VCM
while the nodes settle up to 18 mV away from it at the corners
(signoff/pending, node_cm_offset_*). This run does not separate the parts.
