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

* WAKE CURVE
* The first wake for the datasheet, from 20 ns before ENABLE to 100 ns after READY, on a 1 ns
* grid in a plot of its own so that wake.txt stays small. The singlescale and vecnames settings
* are cleared again, because ring.txt is written with a time column for each vector.
let curve_from = enable_1 - 20n
let curve_to = ready_1 + 100n
set tran_plot = $curplot
setplot new
set curve_plot = $curplot
let time = {$tran_plot}.curve_from + vector(floor(({$tran_plot}.curve_to - {$tran_plot}.curve_from) / 1n) + 1) * 1n
setscale time
let enable = interpolate({$tran_plot}.v(enable))
let hold = interpolate({$tran_plot}.v(xtile.hold))
let ready = interpolate({$tran_plot}.v(ready))
let cm1 = interpolate({$tran_plot}.cm1)
let cm2 = interpolate({$tran_plot}.cm2)
let vcm = interpolate({$tran_plot}.v(xtile.vcm))
set wr_singlescale
set wr_vecnames
wrdata wake.txt enable hold ready cm1 cm2 vcm
unset wr_singlescale
unset wr_vecnames
setplot $tran_plot
destroy $curve_plot

* GATED CLOCK EDGES
* ENABLE rises while CLK is low, so every CLK rise after it passes the pin gate.
let clk_high = v(clk) gt half
let points = length(clk_high)
let clk_time = time[1,points-1]
let clk_rise = clk_high[1,points-1] * (1 - clk_high[0,points-2])
