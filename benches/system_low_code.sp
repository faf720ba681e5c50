system_low_code: whole tile in the low range, CODE 0 to 31 to 0 after a wake

* TIMELINE
* as system_low, then CODE 0 to 31 to 0 and ENABLE low. Its wake and ring-down repeat
* system_low's; the CODE step's excursion is the figure this deck adds.
.param ib_next=5u step=50m
.param t_ramp=200n t_en1=410n t_step=1650n t_code_up=2890n t_code_down=3290n
.param t_off=3610n t_en2=3890n
* STEP LIMIT
* as system_low
.tran 0.1n 3620n 0 2n

Vrange range_s 0 0
Vcode code_s 0 pwl(0 0 {t_code_up} 0 {t_code_up+0.3n} {vdd} {t_code_down} {vdd} {t_code_down+0.3n} 0)
.include benches/system_fixture.inc

.control
.include benches/system_start.inc
.include benches/system_first_wake.inc
.include benches/system_code_step.inc
.endc
.end
