system_low: whole tile in the low range, from supply ramp to sleep and back

* TIMELINE
* wake at code 0, step and ring-down, CODE 0 to 31 to 0, sleep, wake at code 31,
* then RANGE to high
.param range0=0 ib_next=2.5u step=50m
.param t_ramp=200n t_en1=410n t_step=1650n t_code_up=2890n t_code_down=3290n
.param t_off=3610n t_code_wake=3850n t_en2=3890n t_toggle=4890n
* STEP LIMIT
* The ring-down is at most 8.8 MHz, and 1 ns keeps Gear's error in Q under 0.01. A longer
* limit saves no time, because the CLK edges set most of the time points.
.tran 0.1n 5050n 0 1n

.include benches/system_fixture.inc
.include benches/system_measure.inc
.end
