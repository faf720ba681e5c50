* CODE STEP 0 TO 31 TO 0
* Each node's largest excursion from its settled value in the first wake, up to ENABLE's fall.
meas tran code_up when v(code0)=$&half rise=1
meas tran enable_off when v(enable)=$&half fall=1
let to = enable_off - 5n
meas tran cm1_code_max max cm1 from=$&code_up to=$&to
meas tran cm1_code_min min cm1 from=$&code_up to=$&to
meas tran cm2_code_max max cm2 from=$&code_up to=$&to
meas tran cm2_code_min min cm2 from=$&code_up to=$&to
let up = cm1_code_max - cm1_settled_1
let down = cm1_settled_1 - cm1_code_min
let excursion_1 = (up + down + abs(up - down)) / 2 * 1e3
let up = cm2_code_max - cm2_settled_1
let down = cm2_settled_1 - cm2_code_min
let excursion_2 = (up + down + abs(up - down)) / 2 * 1e3
echo "code_step_cm_mv = $&excursion_1"
echo "code_step_cm_mv = $&excursion_2"
