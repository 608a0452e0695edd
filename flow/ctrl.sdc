# ==============================================================================
# ctrl.sdc            controller constraints, REF at 100 MHz
# ==============================================================================
current_design ctrl

set clk_period 10.0
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]

# Cells and nets are derated by 5 % both ways, so the flow repairs against the
# same timing as the bench judges.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs -no_clocks]

# register bus, from a master on REF
set_input_delay 2.0 -clock ref_clk [get_ports {addr[*] wdata[*] we}]

# cnt is stable from REF fall + 2 ns to the next REF fall (the divider's capture).
set_input_delay -max 2.0 -clock ref_clk -clock_fall [get_ports {cnt[*]}]
set_input_delay -min 0.0 -clock ref_clk -clock_fall [get_ports {cnt[*]}]

# Reset and standby request are asynchronous, each into its own two-flop
# synchronizer.
set_false_path -from [get_ports {rst_n stby_req}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# codes and enables to the analog blocks, rdata to the register bus
set_output_delay 2.0 -clock ref_clk [all_outputs]
set_load 0.01 [all_outputs]
