current_design drisa_ctrl

# ps and fF, as the kit's Liberty
set period 4000
set io_delay [expr {0.2 * $period}]

create_clock -name clks -period $period [get_ports clks]
# the sharpened reference's jitter moves one edge against the next, never an edge
# against itself, so hold takes none
set_clock_uncertainty -setup 20 [get_clocks clks]

# register bus, synchronous to clks; cnt holds while the gate is low and is read
# a cycle after it falls
set bus [get_ports {addr[*] wdata[*] cnt[*] we re}]
set_input_delay $io_delay -clock clks $bus
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $bus
set_output_delay $io_delay -clock clks [all_outputs]
# a kit buffer and its wire in the analog blocks
set_load 2 [all_outputs]

# both enter through two-flop synchronisers
set_false_path -from [get_ports {rst_n slip}]

# the specification's 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
