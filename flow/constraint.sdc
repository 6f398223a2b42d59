# ---------------------------------------------------------------------------
# constraint.sdc    controller timing at 160 MHz
# ---------------------------------------------------------------------------

current_design controller_top

set clk_period 6.25

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Port drivers and loads
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_2   -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_dlhq_1  -pin Q [get_ports cmp]
set_driving_cell -lib_cell sg13g2_nor2_1  -pin Y [get_ports arst_n]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# The comparator is strobed at the falling clock edge, mid-slot, so cmp
# counts from that edge. 1.5 ns is the decision budget at the slowest corner
# (0.69 ns measured) and 0.26 ns the fastest decision measured.
set_input_delay -clock clk -clock_fall -max 1.50 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.26 [get_ports cmp]

# The power-down block's NOR gate asserts and releases arst_n at any time;
# the controller's own two-flop synchroniser takes it into the clock domain,
# and its output is timed to the reset pins of the other flops.
set_false_path -from [get_ports arst_n]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

# The strobe gate opens at the falling edge, so en_strobe must settle in the
# first half of the slot. The switch enables get the same budget.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
