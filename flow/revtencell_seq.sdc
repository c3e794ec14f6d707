current_design revtencell_seq

# CLOCK
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORT GROUPS
set from_user  [get_ports {req we addr[*] wdata[*]}]
set to_user    [get_ports {ready rvalid}]
set to_macro   [get_ports {A[*] D[*] PCH_N WLE CSLE AE SAE RET}]

# DRIVE AND LOAD
# Macro pins carry the switching charge of the leaves they drive with their wire loads, as the
# gate-level bench measures it at tt 0.9 V (rounded up); the user's logic sees a 10 fF input.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [get_ports {A[*]}]
set_load 0.012 [get_ports {D[*]}]
set_load 0.045 [get_ports {PCH_N}]
set_load 0.035 [get_ports {WLE CSLE}]
set_load 0.080 [get_ports {AE}]
set_load 0.060 [get_ports {SAE}]
set_load 0.215 [get_ports {RET}]
set_load 0.01 $to_user

# USER SIDE
# The inputs go straight into registers, so at 1.08 V and above the user's logic may take 70% of
# the slot. The datasheet's budget at 0.9 V is smaller and is held by the gate-level bench. ready
# and rvalid leave 40% of the slot to the user's logic.
set_input_delay -max 3.5 -clock clk $from_user
set_input_delay -min 0.1 -clock clk $from_user
set_output_delay -max 2.0 -clock clk $to_user
set_output_delay -min 0.0 -clock clk $to_user

# MACRO SIDE
# The macro is untimed, so its slots are only as exact as the edges: every control, address and data
# edge must reach the macro's pin within 1.5 ns of the clock edge at the slow corner.
set_output_delay -max 3.5 -clock clk $to_macro
set_output_delay -min 0.0 -clock clk $to_macro

# PCH_N must be fully up at the precharge gates before WL starts to rise at the same edge, so it gets
# a third of the macro pins' budget; the flow then sizes its driver for the edge, not just the delay.
set_output_delay -max 4.0 -clock clk [get_ports PCH_N]

# RESET
# rst_n asserts asynchronously and is released through the two-register synchroniser, whose first
# stage may go metastable by design.
set_false_path -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
