* Figures of the whole-tile runs. Every window is placed from events found in
* the waveforms, so both ranges share these lines.
*
* A window's mean is its integral over its length, because AVG drops the part-intervals at
* the window's ends. Currents come from the charge on qvdd: the mean of the samples of a
* spiky current read 8 to 12 % off at step limits of 0.02 to 0.2 ns.

* SAVED
.save v(vdd) v(qvdd) v(outp) v(outn) v(xtile.xbiquad.v2p) v(xtile.xbiquad.v2n) v(xtile.vcm)
+ v(inp) v(inn) v(enable) v(ready) v(code0) v(xtile.hold) v(range) v(xtile.range_q) v(clk)

.control
set num_threads=1
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
let cm1 = (v(outp) + v(outn)) / 2
let cm2 = (v(xtile.xbiquad.v2p) + v(xtile.xbiquad.v2n)) / 2
let vcm = v(xtile.vcm)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)

* EVENTS
meas tran enable_1 when v(enable)=$&half rise=1
meas tran ready_1 when v(ready)=$&half rise=1
meas tran step_at when vin=5m rise=1
meas tran code_up when v(code0)=$&half rise=1
meas tran enable_off when v(enable)=$&half fall=1
meas tran code_wake when v(code0)=$&half rise=2
meas tran enable_2 when v(enable)=$&half rise=2
meas tran ready_2 when v(ready)=$&half rise=2
meas tran hold_fall_1 when v(xtile.hold)=$&half fall=1
meas tran hold_fall_2 when v(xtile.hold)=$&half fall=2
meas tran toggle when v(range)=$&half cross=1 from=$&enable_2

* GATED CLOCK EDGES
* ENABLE rises while CLK is low, so every CLK rise after it passes the pin gate. The rises are
* counted from ENABLE to the fall of HOLD and to READY in each wake, so a slipped count fails
* as a figure even where the wake time would still pass.
let clk_high = v(clk) gt half
let points = length(clk_high)
let clk_time = time[1,points-1]
let clk_rise = clk_high[1,points-1] * (1 - clk_high[0,points-2])
let hold_edges_1 = floor(mean(clk_rise * (clk_time gt enable_1) * (clk_time lt hold_fall_1)) * (points - 1) + 0.5)
let ready_edges_1 = floor(mean(clk_rise * (clk_time gt enable_1) * (clk_time lt ready_1)) * (points - 1) + 0.5)
let hold_edges_2 = floor(mean(clk_rise * (clk_time gt enable_2) * (clk_time lt hold_fall_2)) * (points - 1) + 0.5)
let ready_edges_2 = floor(mean(clk_rise * (clk_time gt enable_2) * (clk_time lt ready_2)) * (points - 1) + 0.5)

* SLEEP AFTER THE RAMP AND AFTER A BURST
let from = enable_1 - 100n
let to = enable_1 - 5n
meas tran sleep_ramp_q0 find v(qvdd) at=$&from
meas tran sleep_ramp_q1 find v(qvdd) at=$&to
let sleep_ramp = (sleep_ramp_q1 - sleep_ramp_q0) * 1e-9 / (to - from)
let from = enable_off + 90n
let to = code_wake - 5n
meas tran sleep_burst_q0 find v(qvdd) at=$&from
meas tran sleep_burst_q1 find v(qvdd) at=$&to
let sleep_burst = (sleep_burst_q1 - sleep_burst_q0) * 1e-9 / (to - from)

* WAKE AT CODE 0 AFTER THE RAMP, AT CODE 31 AFTER A SHORT SLEEP
* The settled window ends 5 ns before the input step (wake 1) or the RANGE toggle
* (wake 2). Its slope is taken between the means of its first and last 10 ns.
let from = step_at - 40n
let to = step_at - 5n
let early = from + 10n
let late = to - 10n
meas tran cm1_settled_1_int integ cm1 from=$&from to=$&to
let cm1_settled_1 = cm1_settled_1_int / (to - from)
meas tran cm2_settled_1_int integ cm2 from=$&from to=$&to
let cm2_settled_1 = cm2_settled_1_int / (to - from)
meas tran vcm_settled_1_int integ vcm from=$&from to=$&to
let vcm_settled_1 = vcm_settled_1_int / (to - from)
meas tran cm1_early_1_int integ cm1 from=$&from to=$&early
let cm1_early_1 = cm1_early_1_int / (early - from)
meas tran cm2_early_1_int integ cm2 from=$&from to=$&early
let cm2_early_1 = cm2_early_1_int / (early - from)
meas tran cm1_late_1_int integ cm1 from=$&late to=$&to
let cm1_late_1 = cm1_late_1_int / (to - late)
meas tran cm2_late_1_int integ cm2 from=$&late to=$&to
let cm2_late_1 = cm2_late_1_int / (to - late)
let from = toggle - 40n
let to = toggle - 5n
let early = from + 10n
let late = to - 10n
meas tran cm1_settled_2_int integ cm1 from=$&from to=$&to
let cm1_settled_2 = cm1_settled_2_int / (to - from)
meas tran cm2_settled_2_int integ cm2 from=$&from to=$&to
let cm2_settled_2 = cm2_settled_2_int / (to - from)
meas tran vcm_settled_2_int integ vcm from=$&from to=$&to
let vcm_settled_2 = vcm_settled_2_int / (to - from)
meas tran cm1_early_2_int integ cm1 from=$&from to=$&early
let cm1_early_2 = cm1_early_2_int / (early - from)
meas tran cm2_early_2_int integ cm2 from=$&from to=$&early
let cm2_early_2 = cm2_early_2_int / (early - from)
meas tran cm1_late_2_int integ cm1 from=$&late to=$&to
let cm1_late_2 = cm1_late_2_int / (to - late)
meas tran cm2_late_2_int integ cm2 from=$&late to=$&to
let cm2_late_2 = cm2_late_2_int / (to - late)
meas tran cm1_ready_1 find cm1 at=$&ready_1
meas tran cm2_ready_1 find cm2 at=$&ready_1
meas tran cm1_ready_2 find cm1 at=$&ready_2
meas tran cm2_ready_2 find cm2 at=$&ready_2

* VCM WHILE HELD AND AT READY
let from = hold_fall_1 - 10n
let to = hold_fall_1 - 1n
meas tran vcm_held_1_int integ vcm from=$&from to=$&to
let vcm_held_1 = vcm_held_1_int / (to - from)
let from = hold_fall_2 - 10n
let to = hold_fall_2 - 1n
meas tran vcm_held_2_int integ vcm from=$&from to=$&to
let vcm_held_2 = vcm_held_2_int / (to - from)
meas tran vcm_ready_1 find vcm at=$&ready_1
meas tran vcm_ready_2 find vcm at=$&ready_2

* RUNNING
let from = step_at - 140n
let to = step_at - 40n
meas tran running_q0 find v(qvdd) at=$&from
meas tran running_q1 find v(qvdd) at=$&to
let running = (running_q1 - running_q0) * 1e-9 / (to - from)

* CODE STEP 0 TO 31 TO 0
let to = enable_off - 5n
meas tran cm1_code_max max cm1 from=$&code_up to=$&to
meas tran cm1_code_min min cm1 from=$&code_up to=$&to
meas tran cm2_code_max max cm2 from=$&code_up to=$&to
meas tran cm2_code_min min cm2 from=$&code_up to=$&to

* RANGE TOGGLE
meas tran ready_drop when v(ready)=$&half fall=1 from=$&toggle
meas tran hold_rise when v(xtile.hold)=$&half rise=1 from=$&toggle
meas tran range_q_change when v(xtile.range_q)=$&half cross=1 from=$&toggle

* FIGURES
let sleep_ramp_ua = sleep_ramp * 1e6
let sleep_burst_ua = sleep_burst * 1e6
let wake_1 = (ready_1 - enable_1) * 1e9
let wake_2 = (ready_2 - enable_2) * 1e9
let error_11 = abs(cm1_ready_1 - cm1_settled_1) * 1e3
let error_21 = abs(cm2_ready_1 - cm2_settled_1) * 1e3
let error_12 = abs(cm1_ready_2 - cm1_settled_2) * 1e3
let error_22 = abs(cm2_ready_2 - cm2_settled_2) * 1e3
let running_ma = running * 1e3
let slope_11 = abs(cm1_late_1 - cm1_early_1) / 25n * 1e-3
let slope_21 = abs(cm2_late_1 - cm2_early_1) / 25n * 1e-3
let slope_12 = abs(cm1_late_2 - cm1_early_2) / 25n * 1e-3
let slope_22 = abs(cm2_late_2 - cm2_early_2) / 25n * 1e-3
let offset_11 = abs(cm1_settled_1 - vcm_settled_1) * 1e3
let offset_21 = abs(cm2_settled_1 - vcm_settled_1) * 1e3
let offset_12 = abs(cm1_settled_2 - vcm_settled_2) * 1e3
let offset_22 = abs(cm2_settled_2 - vcm_settled_2) * 1e3
let held_1 = abs(vcm_held_1 - vcm_settled_1) * 1e3
let held_2 = abs(vcm_held_2 - vcm_settled_2) * 1e3
let creep_ready_1 = abs(vcm_ready_1 - vcm_settled_1) * 1e3
let creep_ready_2 = abs(vcm_ready_2 - vcm_settled_2) * 1e3
let up = cm1_code_max - cm1_settled_1
let down = cm1_settled_1 - cm1_code_min
let excursion_1 = (up + down + abs(up - down)) / 2 * 1e3
let up = cm2_code_max - cm2_settled_1
let down = cm2_settled_1 - cm2_code_min
let excursion_2 = (up + down + abs(up - down)) / 2 * 1e3
let ready_first = range_q_change gt ready_drop
let hold_first = range_q_change gt hold_rise
echo "sleep_ua = $&sleep_ramp_ua"
echo "sleep_ua = $&sleep_burst_ua"
echo "wake_ns = $&wake_1"
echo "wake_ns = $&wake_2"
echo "hold_edges = $&hold_edges_1"
echo "hold_edges = $&hold_edges_2"
echo "ready_edges = $&ready_edges_1"
echo "ready_edges = $&ready_edges_2"
echo "cm_error_mv = $&error_11"
echo "cm_error_mv = $&error_21"
echo "cm_error_mv = $&error_12"
echo "cm_error_mv = $&error_22"
echo "cm_slope_mv_per_us = $&slope_11"
echo "cm_slope_mv_per_us = $&slope_21"
echo "cm_slope_mv_per_us = $&slope_12"
echo "cm_slope_mv_per_us = $&slope_22"
echo "cm_offset_mv = $&offset_11"
echo "cm_offset_mv = $&offset_21"
echo "cm_offset_mv = $&offset_12"
echo "cm_offset_mv = $&offset_22"
echo "vcm_held_mv = $&held_1"
echo "vcm_held_mv = $&held_2"
echo "vcm_creep_mv = $&creep_ready_1"
echo "vcm_creep_mv = $&creep_ready_2"
echo "supply_ma = $&running_ma"
echo "cm_v1_v = $&cm1_settled_1"
echo "code_step_cm_mv = $&excursion_1"
echo "code_step_cm_mv = $&excursion_2"
echo "range_toggle_ready_first = $&ready_first"
echo "range_toggle_hold_first = $&hold_first"
wrdata ring.txt vout
.endc
