# zc_cal at 1 MHz from vddl

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
# Every output drives one level shifter input (about 20 fF of hv gates).
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.025 [all_outputs]

# Comparator loop
# trim and sel must settle within 50 ns of the rising edge. The level
# shifters and the comparator then have 400 ns, and zout reaches the
# falling-edge synchroniser 50 ns ahead of its edge.
set_output_delay -clock clk -max [expr {$clk_period - 50.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_input_delay -clock clk -max 450.0 [get_ports zout]
set_input_delay -clock clk -min 0.0 [get_ports zout]

# Reset
# rst_n is released from the chip's reset source, which we time like data
# launched by clk so that recovery and removal are both checked.
set_input_delay -clock clk -max 100.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
