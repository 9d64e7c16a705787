current_design tdc_encoder

# CLOCK
# clk is the stop edge from the edge conditioner, taken ahead of the sampler clock driver.
create_clock -name stop -period 20.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {therm[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_load 0.005 [all_outputs]

# SAMPLER OUTPUTS
# Delay from the stop edge at clk to the sampler outputs, from schematic simulations with the
# extracted line and the spine ladder (signoff sim signoff/kerf_tdc.toml line sampler).
#   min, ff_hot: driver input to sampler 1, the nearest, 206.1 ps (line.spine_delay_ps) + clock to
#     output on a rail input 121.5 ps (sampler.clk_to_q_ps)
#   max, ss_cold: stop to sampler 32, the farthest, 319.8 ps (sampler.clock_delay_ps) + resolve
#     time on 10 mV 388.7 ps (sampler.resolve_ps)
# They count from the clock at the port, not from the register clock pins, because the
# samplers fire from the same stop edge and the encoder's own tree delays only its register.
set_input_delay -clock stop -min 0.327 [get_ports {therm[*]}]
set_input_delay -clock stop -max 0.709 [get_ports {therm[*]}]

# RESET
# rst_n is asynchronous to stop. Its release must reach every register within half the
# period, and it has no removal check.
set_input_delay -clock stop 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# The outputs are budgeted as if a register on the same clock takes them: 4 ns (20% of the
# period) is left to its wiring and setup, and min 0 assumes that it has no hold time.
set_output_delay -clock stop -max 4.0 [all_outputs]
set_output_delay -clock stop -min 0.0 [all_outputs]
