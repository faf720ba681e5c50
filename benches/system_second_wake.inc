* EVENTS AFTER THE FIRST WAKE
meas tran enable_off when v(enable)=$&half fall=1
meas tran code_wake when v(code0)=$&half rise=1 from=$&enable_off
meas tran enable_2 when v(enable)=$&half rise=2
meas tran hold_fall_2 when v(xtile.hold)=$&half fall=1 from=$&enable_2
meas tran ready_2 when v(ready)=$&half rise=1 from=$&enable_2
meas tran toggle when v(range)=$&half cross=1 from=$&enable_2

* SLEEP AFTER A BURST
let from = enable_off + 90n
let to = code_wake - 5n
meas tran sleep_burst_q0 find v(qvdd) at=$&from
meas tran sleep_burst_q1 find v(qvdd) at=$&to
let sleep_ua = (sleep_burst_q1 - sleep_burst_q0) * 1e-9 / (to - from) * 1e6
echo "sleep_ua = $&sleep_ua"

* WAKE AT CODE 31 AFTER A SHORT SLEEP
* The settled window ends 5 ns before the RANGE toggle.
set wake = 2
let wake_enable = enable_2
let wake_hold = hold_fall_2
let wake_ready = ready_2
let wake_end = toggle
.include benches/system_wake.inc

* RANGE TOGGLE
* READY must fall and HOLD rise before RANGE_Q changes.
meas tran ready_drop when v(ready)=$&half fall=1 from=$&toggle
meas tran hold_rise when v(xtile.hold)=$&half rise=1 from=$&toggle
meas tran range_q_change when v(xtile.range_q)=$&half cross=1 from=$&toggle
let ready_first = range_q_change gt ready_drop
let hold_first = range_q_change gt hold_rise
echo "range_toggle_ready_first = $&ready_first"
echo "range_toggle_hold_first = $&hold_first"
