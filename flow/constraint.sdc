# fujim_seq: clk at 20 MHz, registers on its falling edge
create_clock -name clk -period 50 [get_ports clk]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set controller_inputs [get_ports {start mode rst_n n1_min* n1_max* n2_min* n2_max*}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {tclk hi lo}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $controller_inputs
set_load 0.01 [all_outputs]

# comparator decisions
# The comparators sample on clk rising and decide within 10 ns. The minimum is the fastest
# decision in the FUJIM run record, 0.62 ns (cmp_tdec at ff_hot on the first cut's schematic
# core, section "signoff run signoff/fujim.toml, 2026-12-23 23:04 UTC"); the drawn core's
# decisions are slower, so the hold check keeps that margin.
set_input_delay -clock clk -max 10.0 [get_ports {hi lo}]
set_input_delay -clock clk -min 0.62 [get_ports {hi lo}]

# controller logic, launched on clk rising
set_input_delay -clock clk -max 10.0 $controller_inputs
set_input_delay -clock clk -min 0.0 $controller_inputs

# outputs to the controller and the analog switches
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# tclk is asynchronous and enters a two-flop synchroniser
set_false_path -from [get_ports tclk]
