current_design ripple4

# The longest path, ci to sum_ss16t[3] through the SS16T carry chain, takes
# 6.99 ns port to port after routing at tt, in the max path of
# reports/sky130hd/ripple4/base/6_finish.rpt that `make block` wrote at commit
# 91b5341. The period keeps at least 2 ns of setup slack beyond that and the
# two port delays.
set clock_period 16.0
set input_delay 1.0
set output_delay 1.0

# The block is combinational, so a virtual clock times port to port.
create_clock -name virtual_clock -period $clock_period

# Environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.0034 [all_outputs]

set_input_delay  $input_delay  -clock virtual_clock [all_inputs]
set_output_delay $output_delay -clock virtual_clock [all_outputs]
