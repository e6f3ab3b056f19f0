# knitclock_logic constraints
# Times in ps and loads in fF, the units of the ASAP7 libraries.

# define the logic clock (the buffered reference)
set period 4000
create_clock -name clk -period $period [get_ports clk]

# Allow 20 ps of uncertainty on every path, and 200 ps more on the half-period paths, because
# the reference's high phase may be 45 to 55 % of its period. Those paths then get 1,800 ps
# less the 20 ps, as a falling edge 200 ps early or late would give them.
set uncertainty 20
set duty_range [expr {0.05 * $period}]
set_clock_uncertainty $uncertainty [get_clocks clk]
set_clock_uncertainty -rise_from [get_clocks clk] -fall_to [get_clocks clk] -setup [expr {$uncertainty + $duty_range}]
set_clock_uncertainty -fall_from [get_clocks clk] -rise_to [get_clocks clk] -setup [expr {$uncertainty + $duty_range}]
set_clock_uncertainty -rise_from [get_clocks clk] -fall_to [get_clocks clk] -hold $uncertainty
set_clock_uncertainty -fall_from [get_clocks clk] -rise_to [get_clocks clk] -hold $uncertainty

# derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive every input from a kit buffer
set inputs [all_inputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $inputs

# count register-port budgets from the mean clock arrival once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    source /opt/signoff/sdc.tcl
    set outside [at_mean_arrival clk]
} else {
    set outside [list -clock clk]
}

# The detector word settles within 300 ps of the reference edge that launches it and is taken
# on the falling edge, half a period later. Its budget counts from the reference at the
# detector, which is ahead of this block's clock tree, so it stays on the clock port.
set detector [get_ports {tdc_word[*] tdc_sign tdc_up tdc_dn}]
set_input_delay -clock clk -max 300 $detector
set_input_delay -clock clk -min 0 $detector

# up and dn change with the divider edge at any time in the cycle, so they are timed as
# asynchronous lines. Each passes a falling-edge capture and one register stage before it is
# used, and only its wire to the capture is bounded.
set asynchronous [get_ports {tdc_up tdc_dn}]
set_max_delay -ignore_clock_latency 500 -from $asynchronous
set_false_path -hold -from $asynchronous

# time the register port as a neighbour on the same reference
set register_port [get_ports {addr[*] wdata[*] write}]
set_input_delay {*}$outside -max 1600 $register_port
set_input_delay {*}$outside -min 0 $register_port

# Reset is asserted at any time and released through the two-stage synchroniser, so its
# recovery check is bounded by a delay of its own and its removal check is dropped.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 1000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# leave the DAC codes and the filter's start controls half a period before the next edge
set dac [get_ports {band[*] fine[*] filter_boost filter_bypass}]
set_output_delay {*}$outside -max 2000 $dac
set_output_delay {*}$outside -min 0 $dac
set_load 2 $dac

# time the channel, lock and read data as neighbours on the same reference
set synchronous [get_ports {m[*] lock rdata[*]}]
set_output_delay {*}$outside -max 1600 $synchronous
set_output_delay {*}$outside -min 0 $synchronous
set_load 4 $synchronous

# Restart is retimed by a kit flop on the buffered reference at the analog boundary, on the
# next rising edge, so it gets a whole period from the clock port less that flop's setup
# (50 ps covers the kit flops' setup at the slow corner).
set boundary_setup 50
set_output_delay -clock clk -max $boundary_setup [get_ports restart]
set_output_delay -clock clk -min 0 [get_ports restart]
set_load 4 [get_ports restart]
