system_low: whole tile in the low range, from supply ramp to the ring-down

* TIMELINE
* wake at code 0 after the ramp, then a step and its ring-down. The sleep after a burst and
* the wake at code 31 are system_low_rewake, which runs beside this deck, and the CODE step
* is system_low_code, outside CI.
.param ib_next=5u step=50m
* ENABLE stays high to the end: t_off lies past it.
.param t_ramp=200n t_en1=410n t_step=1650n t_off=2870n t_en2=2890n
* STEP LIMIT
* The ring-down is at most 8.8 MHz. Against a 1 ns limit, 2 ns reads Q 0.008 higher and f0
* 0.03 % lower at tt and saves a sixth of the run; the CLK edges set most time points.
.tran 0.1n 2860n 0 2n

Vrange range_s 0 0
Vcode code_s 0 0
.include benches/system_fixture.inc

.control
.include benches/system_start.inc
.include benches/system_first_wake.inc
.endc
.end
