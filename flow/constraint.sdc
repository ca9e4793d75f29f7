current_design nutrec_lockdet

# RCLK is fastest with VCTRL at VDD. The extracted VCO then runs at 75.1 MHz at
# most, and the architecture's estimate is about 85 MHz (11.8 ns). The 10 ns
# period is 15% shorter than the shorter of the two.
set clk_period 10.0
create_clock -name RCLK -period $clk_period [get_ports clk]

# Setup keeps 8% of the period for the spread of RCLK periods, the
# specification's bound after lock. Hold is checked on one edge and keeps little.
set_clock_uncertainty -setup 0.8 [get_clocks RCLK]
set_clock_uncertainty -hold 0.05 [get_clocks RCLK]

# 5% on every delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs driven as by a kit buffer, LOCK into a buffer input and 20 fF of wire
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.023 [get_ports lock]

# The requests start at data edges, which have no fixed phase to RCLK, so they
# are not timed against the clock. A request caught by only some registers
# leaves the count no higher than a quiet symbol would, so it can never raise
# the flag early. In lock they are short pulses at the RCLK rising edge that
# must be gone by the falling edge half a period later, so the path is bounded.
set_max_delay 2.0 -from [get_ports {up dn}]
set_false_path -hold -from [get_ports {up dn}]

# en clears asynchronously. It also holds the VCO with RCLK low, so RCLK rises
# half a period after en does and falls a half period after that. Release
# is timed as if en rose with RCLK, which checks recovery against half a period.
set_input_delay 0.0 -clock RCLK [get_ports en]

# The host reads LOCK with no relation to RCLK.
set_false_path -to [get_ports lock]
