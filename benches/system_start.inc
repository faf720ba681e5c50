* Figures of the whole-tile runs. Every window is placed from events found in the waveforms, so
* the decks of both ranges share these parts.
*
* A window's mean is its integral over its length, because AVG drops the part-intervals at
* the window's ends. Currents come from the charge on qvdd: the mean of the samples of a
* spiky current read 8 to 12 % off at step limits of 0.02 to 0.2 ns.

* SAVED
save v(vdd) v(qvdd) v(outp) v(outn) v(xtile.xbiquad.v2p) v(xtile.xbiquad.v2n) v(xtile.vcm)
+ v(inp) v(inn) v(enable) v(ready) v(code0) v(xtile.hold) v(range) v(xtile.range_q) v(clk)

set num_threads=1
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
let cm1 = (v(outp) + v(outn)) / 2
let cm2 = (v(xtile.xbiquad.v2p) + v(xtile.xbiquad.v2n)) / 2
let vcm = v(xtile.vcm)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)

* FIRST WAKE
meas tran enable_1 when v(enable)=$&half rise=1
meas tran ready_1 when v(ready)=$&half rise=1
meas tran hold_fall_1 when v(xtile.hold)=$&half fall=1

* GATED CLOCK EDGES
* ENABLE rises while CLK is low, so every CLK rise after it passes the pin gate.
let clk_high = v(clk) gt half
let points = length(clk_high)
let clk_time = time[1,points-1]
let clk_rise = clk_high[1,points-1] * (1 - clk_high[0,points-2])
