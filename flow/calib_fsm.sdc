# ------------------------------------------------------------------------
# calib_fsm.sdc   Timing constraints of the calibration logic
# ------------------------------------------------------------------------

current_design calib_fsm

# ------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The clock arrives through a kit sg13g2_buf_4, the comparator decisions
# through sg13g2_buf_1. The tuner is given the same weak driver.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp_i cmp_q start rst_n}]

# ------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------
# The comparators are strobed on the falling edge. A small input can keep
# the latch regenerating for most of the half period, so only 10 ns is
# left to the logic before the rising edge. The SR latch can change right
# at the strobe, hence no minimum delay.

set_input_delay -clock clk -clock_fall -max 40.0 [get_ports {cmp_i cmp_q}]
set_input_delay -clock clk -clock_fall -min  0.0 [get_ports {cmp_i cmp_q}]

# ------------------------------------------------------------------------
# Tuner interface
# ------------------------------------------------------------------------
# start and rst_n come from tuner registers on the same clock, whose logic
# and wiring may take 30% of the period. Their clock-to-output delay is
# not known, so hold is checked from the edge itself. done goes back to
# the tuner with the same 30% share.

set_input_delay  -clock clk -max 30.0 [get_ports {start rst_n}]
set_input_delay  -clock clk -min  0.0 [get_ports {start rst_n}]
set_output_delay -clock clk -max 30.0 [get_ports done]
set_output_delay -clock clk -min  0.0 [get_ports done]

# ------------------------------------------------------------------------
# Trim codes and search
# ------------------------------------------------------------------------
# A new code must reach the DAC buffers within 10 ns of the rising edge,
# so the output node has 40 ns to settle to 1/32 step before the strobe
# on the falling edge. Codes change half a period after the previous
# strobe, so the minimum is zero.

set_output_delay -clock clk -clock_fall -max 40.0 [get_ports {code_i[*] code_q[*] search}]
set_output_delay -clock clk -clock_fall -min  0.0 [get_ports {code_i[*] code_q[*] search}]

# Each code bit drives one sg13g2_buf_1 (2.1 to 2.4 fF) and about 50 um
# of wire. search drives three of them, the LNA mute through the longest
# wire.
set_load 0.010 [get_ports {code_i[*] code_q[*] done}]
set_load 0.030 [get_ports search]
