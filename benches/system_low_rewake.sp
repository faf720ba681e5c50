system_low_rewake: whole tile, a burst in the high range, a short sleep and a wake in the low range

* TIMELINE
* wake at code 0 in the high range after the ramp, ENABLE low 110 ns after READY, RANGE low
* while asleep, wake at code 31 in the low range, then RANGE back to high. The burst is taken
* in the high range because its wake is a third as long, and RANGE_Q is reset low in sleep
* whatever the range before it. Only what follows the burst is printed.
* no input step
.param ib_next=5u step=0
.param t_ramp=200n t_en1=410n t_step=790n
.param t_off=790n t_range_low=810n t_code_wake=1030n t_en2=1070n t_toggle=2070n
* STEP LIMIT
* as system_low. The run ends two CLK edges after the toggle, once RANGE_Q has moved.
.tran 0.1n 2140n 0 2n

Vrange range_s 0 pwl(0 {vdd} {t_range_low} {vdd} {t_range_low+0.3n} 0 {t_toggle} 0 {t_toggle+0.3n} {vdd})
Vcode code_s 0 pwl(0 0 {t_code_wake} 0 {t_code_wake+0.3n} {vdd})
.include benches/system_fixture.inc

.control
.include benches/system_start.inc
.include benches/system_second_wake.inc
.endc
.end
