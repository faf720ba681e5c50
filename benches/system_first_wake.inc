* SLEEP AFTER THE RAMP
meas tran step_at when vin=5m rise=1
let from = enable_1 - 100n
let to = enable_1 - 5n
meas tran sleep_ramp_q0 find v(qvdd) at=$&from
meas tran sleep_ramp_q1 find v(qvdd) at=$&to
let sleep_ua = (sleep_ramp_q1 - sleep_ramp_q0) * 1e-9 / (to - from) * 1e6
echo "sleep_ua = $&sleep_ua"

* WAKE AT CODE 0 AFTER THE RAMP
* The settled window ends 5 ns before the input step.
set wake = 1
let wake_enable = enable_1
let wake_hold = hold_fall_1
let wake_ready = ready_1
let wake_end = step_at
.include benches/system_wake.inc

* RUNNING
let from = step_at - 140n
let to = step_at - 40n
meas tran running_q0 find v(qvdd) at=$&from
meas tran running_q1 find v(qvdd) at=$&to
let supply_ma = (running_q1 - running_q0) * 1e-9 / (to - from) * 1e3
echo "supply_ma = $&supply_ma"
echo "cm_v1_v = $&cm1_settled_1"

* RING-DOWN
wrdata ring.txt vout
