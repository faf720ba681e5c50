* Figures of one wake. The including part sets the variable wake (1 or 2), which names this
* wake's measures so that none can keep a value from the other, and the vectors wake_enable,
* wake_hold, wake_ready and wake_end (5 ns after the settled window).

* GATED CLOCK EDGES
* Counted from ENABLE to the fall of HOLD and to READY, so a slipped count fails as a figure
* even where the wake time would still pass.
let hold_edges = floor(mean(clk_rise * (clk_time gt wake_enable) * (clk_time lt wake_hold)) * (points - 1) + 0.5)
let ready_edges = floor(mean(clk_rise * (clk_time gt wake_enable) * (clk_time lt wake_ready)) * (points - 1) + 0.5)

* SETTLED WINDOW
* Its slope is taken between the means of its first and last 10 ns.
let from = wake_end - 40n
let to = wake_end - 5n
let early = from + 10n
let late = to - 10n
meas tran cm1_settled_{$wake}_int integ cm1 from=$&from to=$&to
meas tran cm2_settled_{$wake}_int integ cm2 from=$&from to=$&to
meas tran vcm_settled_{$wake}_int integ vcm from=$&from to=$&to
meas tran cm1_early_{$wake}_int integ cm1 from=$&from to=$&early
meas tran cm2_early_{$wake}_int integ cm2 from=$&from to=$&early
meas tran cm1_late_{$wake}_int integ cm1 from=$&late to=$&to
meas tran cm2_late_{$wake}_int integ cm2 from=$&late to=$&to
let cm1_settled_{$wake} = cm1_settled_{$wake}_int / (to - from)
let cm2_settled_{$wake} = cm2_settled_{$wake}_int / (to - from)
let vcm_settled = vcm_settled_{$wake}_int / (to - from)
let slope_1 = abs(cm1_late_{$wake}_int / (to - late) - cm1_early_{$wake}_int / (early - from)) / 25n * 1e-3
let slope_2 = abs(cm2_late_{$wake}_int / (to - late) - cm2_early_{$wake}_int / (early - from)) / 25n * 1e-3

* AT READY
meas tran cm1_ready_{$wake} find cm1 at=$&wake_ready
meas tran cm2_ready_{$wake} find cm2 at=$&wake_ready
meas tran vcm_ready_{$wake} find vcm at=$&wake_ready

* VCM WHILE HELD
let from = wake_hold - 10n
let to = wake_hold - 1n
meas tran vcm_held_{$wake}_int integ vcm from=$&from to=$&to

* FIGURES
let wake_ns = (wake_ready - wake_enable) * 1e9
let error_1 = abs(cm1_ready_{$wake} - cm1_settled_{$wake}) * 1e3
let error_2 = abs(cm2_ready_{$wake} - cm2_settled_{$wake}) * 1e3
let offset_1 = abs(cm1_settled_{$wake} - vcm_settled) * 1e3
let offset_2 = abs(cm2_settled_{$wake} - vcm_settled) * 1e3
let held = abs(vcm_held_{$wake}_int / (to - from) - vcm_settled) * 1e3
let creep = abs(vcm_ready_{$wake} - vcm_settled) * 1e3
echo "wake_ns = $&wake_ns"
echo "hold_edges = $&hold_edges"
echo "ready_edges = $&ready_edges"
echo "cm_error_mv = $&error_1"
echo "cm_error_mv = $&error_2"
echo "cm_slope_mv_per_us = $&slope_1"
echo "cm_slope_mv_per_us = $&slope_2"
echo "cm_offset_mv = $&offset_1"
echo "cm_offset_mv = $&offset_2"
echo "vcm_held_mv = $&held"
echo "vcm_creep_mv = $&creep"
