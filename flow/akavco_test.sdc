# ============================================================================
# akavco_test.sdc   Akavco test logic constraints
# ============================================================================

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name ref_clk -period 200.0 [get_ports ref_clk]

# The tank reaches about 450 MHz at the fast corner, 56 MHz after the divide
# by 8, so div_clk is timed at 14 ns to keep about 25% in hand.
create_clock -name div_clk -period 14.0 [get_ports div_clk]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The crossings are the window synchroniser, the counter's asynchronous clear,
# which is released while window is low, and the count bus, which is still for
# 3 reference cycles before it is captured.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# An output pad's core input (sg13g2_IOPadOut4mA, c2p) is about 39 fF.
set_load 0.04 [all_outputs]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# order_in comes from the macro's order sampler and is asynchronous to the
# reference. Its synchroniser absorbs that, so it gets the tester's budget.
set ref_inputs [get_ports {rst_n start order_in}]

set_input_delay  -clock ref_clk -max 40.0 $ref_inputs
set_input_delay  -clock ref_clk -min 1.0  $ref_inputs
set_output_delay -clock ref_clk -max 40.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0  [all_outputs]
