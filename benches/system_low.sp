system_low: whole tile in the low range, from supply ramp to sleep and back

* TIMELINE
* wake at code 0, step and ring-down, CODE 0 to 31 to 0, sleep, wake at code 31,
* then RANGE to high
.param range0=0 ib_next=2.5u step=50m
.param t_ramp=200n t_en1=410n t_step=1650n t_code_up=2890n t_code_down=3290n
.param t_off=3610n t_code_wake=3850n t_en2=3890n t_toggle=4890n
* STEP LIMIT
* The ring-down is at most 8.8 MHz. Against a 1 ns limit, 2 ns reads Q 0.008 higher and f0
* 0.03 % lower at tt and saves a sixth of the run; the CLK edges set most time points.
.tran 0.1n 5050n 0 2n

.include benches/system_fixture.inc
.include benches/system_measure.inc
.end
