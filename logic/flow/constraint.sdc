current_design quesar_ctrl

# CLOCK
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation, on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# COMPARATOR DECISIONS
# A decision is valid 12 ns after the falling edge. The comparator's latch holds it until the
# next decision, but the minimum is kept at 0.25 ns after the rising edge so that capture
# does not rely on that latch.
set decisions [get_ports {outp outn}]
set_input_delay -clock clk -max [expr {$clk_period / 2 + 12.0}] $decisions
set_input_delay -clock clk -min 0.25 $decisions

# ASYNCHRONOUS INPUTS
# Each enters a two-flop synchroniser (rst_n, comp_off) or a capture flop with a cycle to
# settle (pcd), so only a bound on the wire is kept.
set asynchronous [get_ports {rst_n comp_off pcd}]
set_input_delay -clock clk 0 $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ANALOG CONTROLS
# The DAC, aux and tracking controls must settle within 3 ns of their clock edge, clock tree included.
set controls [get_ports {trk trkb arm deten shr clkc dis dx[*] dy[*] mx[*] my[*] ax[*] ay[*]}]
set_max_delay 3.0 -to $controls

# DIGITAL OUTPUTS
set digital [get_ports {dout[*] drdy}]
set_output_delay -clock clk -max 10.0 $digital
set_output_delay -clock clk -min 0.0 $digital
