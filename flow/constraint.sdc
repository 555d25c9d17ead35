# Clocks of the control logic, in ps as the ASAP7 platform's libraries are.
current_design control

# reference clock at the top of its range, 281.25 MHz
set ref_period [expr {1.0e6 / 281.25}]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# div4 at the fast corner's highest oscillator frequency over four, plus 10% (design review R11):
# 10.83 GHz at ff and 125 C (osc bench)
set div4_period [expr {4.0e3 / (10.83 * 1.1)}]
create_clock -name div4 -period $div4_period [get_ports div4]

# the two clocks meet only through the logic's synchronisers
set_clock_groups -asynchronous -group ref_clk -group div4

# the bus and the detector's phase_ok come and go with the reference clock; the reset is
# synchronised in each domain
set inputs [list phase_ok bus_addr* bus_write bus_wdata*]
set_input_delay [expr {0.2 * $ref_period}] -clock ref_clk [get_ports $inputs]
set_output_delay [expr {0.2 * $ref_period}] -clock ref_clk [all_outputs]
set_false_path -from [get_ports rst_n]

# 5% derate on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
