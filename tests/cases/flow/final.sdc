###############################################################################
# Created by write_sdc
###############################################################################
current_design knitclock_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 4000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
