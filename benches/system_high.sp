system_high: whole tile in the high range, from supply ramp to sleep and back

* TIMELINE
* wake at code 0, step and ring-down, CODE 0 to 31 to 0, sleep, wake at code 31,
* then RANGE to low
.param ib_next=20u step=50m
.param t_ramp=200n t_en1=410n t_step=900n t_code_up=1250n t_code_down=1410n
.param t_off=1610n t_code_wake=1850n t_en2=1890n t_toggle=2450n
* STEP LIMIT
* The fastest waveform a figure reads is the ring-down, up to 34.6 MHz at fast_hot, and 0.5 ns
* keeps Gear's error in Q under 0.02. Most time points are set by the CLK edges, not the limit.
* The run ends two CLK edges after the toggle, once RANGE_Q has moved.
.tran 0.1n 2520n 0 0.5n

Vrange range_s 0 pwl(0 {vdd} {t_toggle} {vdd} {t_toggle+0.3n} 0)
Vcode code_s 0 pwl(0 0 {t_code_up} 0 {t_code_up+0.3n} {vdd} {t_code_down} {vdd} {t_code_down+0.3n} 0
+ {t_code_wake} 0 {t_code_wake+0.3n} {vdd})
.include benches/system_fixture.inc

.control
.include benches/system_start.inc
.include benches/system_first_wake.inc
.include benches/system_code_step.inc
.include benches/system_second_wake.inc
.endc
.end
