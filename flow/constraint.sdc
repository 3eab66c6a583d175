# tck is timed at 20 ns (50 MHz), five times the 10 MHz that this design
# allows the tester's tck (the power-up bench clocks it at 1 and 2 MHz): a
# margin that covers the tester's skew between tck and its data pins.
set clk_period 20
create_clock -name tck -period $clk_period [get_ports tck]

# The tester changes tdi and tld on the falling edge of tck (as the benches
# do), and reads tdo before the next rising edge. The test pins go to the
# channels, which nothing clocked reads, so they get the same output budget
# as tdo.
set_input_delay  [expr {0.5 * $clk_period}] -clock tck [get_ports {tdi tld}]
set_output_delay [expr {0.2 * $clk_period}] -clock tck [get_ports {tdo test_en test_en_i test_en_q test_short test_sel}]

# trst_n and bias_ok reset the register asynchronously; their release
# reaches the register only through the reset synchroniser, so no path from
# them is timed against tck.
set_false_path -from [get_ports {trst_n bias_ok}]

# 5 % derate on every delay: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
