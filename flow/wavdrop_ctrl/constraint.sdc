set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# jitter, of which a register's own edge sees little
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# kit spread beyond the corners' own
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# Each fine output drives one array driver's nand (1.5 um of gate) and 100 um of route, each coarse output a
# driver eight times wider, thr_hi_sel the divider's threshold switches, and code a macro pin.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 [get_ports {fine_on[*]}]
set_load 0.04 [get_ports {coarse_on[*]}]
set_load 0.01 [get_ports thr_hi_sel]
set_load 0.05 [get_ports {code[*]}]

# port budgets
# The comparators decide within a few ns of the rising edge and the registers take their results on the
# falling edge. The test pins follow a tester's rising edge too. rst_n is asynchronous, but its end passes a
# two-register synchroniser, and release_in is read at the falling edge through a flag that it sets, so the same
# bound keeps both paths short. release_in also clocks the flops that keep the droop units at a release, and their
# few gates on to coarse_on are not timed.
set_input_delay -clock clk -max 5.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

# The array's drivers and the divider settle before the comparators' next rising edge.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
