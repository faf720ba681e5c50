current_design sequencer

# CLOCK
create_clock -name CLK -period 20.0 [get_ports CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The chip launches ENABLE and RANGE on the falling edge of CLK through buf_2 drivers.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK ENABLE RANGE}]
set_input_delay -clock CLK -clock_fall -max 2.0 [get_ports {ENABLE RANGE}]
set_input_delay -clock CLK -clock_fall -min 0.5 [get_ports {ENABLE RANGE}]

# OUTPUTS
# READY is captured by a chip flip-flop on the rising edge of CLK.
set_output_delay -clock CLK -max 2.0 [get_ports READY]
set_output_delay -clock CLK -min 0.0 [get_ports READY]
set_load 0.015 [get_ports READY]

# BIAS_EN, HOLD and RANGE_Q switch the analog blocks, where no clock samples them.
set_load 0.2 [get_ports {BIAS_EN HOLD RANGE_Q}]
set_false_path -to [get_ports {BIAS_EN HOLD RANGE_Q}]
