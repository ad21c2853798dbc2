# ------------------------------------------------------------------------------------------
# marten_seq.sdc  timing constraints of the sequencer, 50 MHz host
# ------------------------------------------------------------------------------------------

current_design marten_seq

# --- host clock ----------------------------------------------------------------------------
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# --- host ports ----------------------------------------------------------------------------
set host_inputs  [get_ports {req mode trim[*]}]
set core_inputs  [get_ports {eoc cnt[*] rst_n}]
set host_outputs [get_ports {busy valid err ovf reading[*]}]
set core_outputs [get_ports {go clr mode_o}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $host_inputs $core_inputs]
set_load 0.010 [concat $host_outputs $core_outputs]

set_input_delay  -clock clk -max 4.0 $host_inputs
set_input_delay  -clock clk -min 0.0 $host_inputs
set_output_delay -clock clk -max 4.0 [concat $host_outputs $core_outputs]
set_output_delay -clock clk -min 0.0 [concat $host_outputs $core_outputs]

# --- asynchronous inputs -------------------------------------------------------------------
# eoc and rst_n enter through two-flop synchronisers, and cnt is read only after SETTLE has
# let it come to rest, so none has a hold requirement. One host period bounds each path.
set_max_delay $clk_period -ignore_clock_latency -from $core_inputs
set_false_path -hold -from $core_inputs
