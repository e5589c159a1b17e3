# ------------------------------------------------------------------------------
# constraint.sdc
# Timing constraints of lms_update
# ------------------------------------------------------------------------------

current_design lms_update

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# lclk runs at 16 kHz in the faster mode and 2 kHz in the slower one, so the
# 62.5 us period of 16 kHz bounds both. ORFS hands ABC the period from a line
# of exactly this form, and a period it cannot read becomes a 0 ps target.
set clk_period 62500.0

create_clock -name lclk -period $clk_period [get_ports clk]

# Sign-off derates every cell and net by 5 %, so the flow repairs against the same.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The comparator latches and the lclk driver in clock_phases are about a unit
# inverter.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# err_pos and ddt_pos change on the strobe at the clk rise and settle about
# 10 ns later. lclk rises with phi1, 23 ns to 30 ns after the strobe, and takes
# them in the same cycle. They are budgeted to settle 10 ns before that edge
# and to hold until 30 ns before the next one.
set decisions [get_ports {err_pos ddt_pos}]
set_input_delay -clock lclk -max [expr {$clk_period - 10.0}] $decisions
set_input_delay -clock lclk -min [expr {$clk_period - 30.0}] $decisions

# rst_n comes from the RST_N pad with no synchroniser in this block. The
# datasheet asks for it to rise while CLK is high, at least 1 us after the
# CLK edge, and lclk follows that edge by about 25 ns. 900 ns keeps a margin.
set_input_delay -clock lclk -max [expr {$clk_period / 2}] [get_ports rst_n]
set_input_delay -clock lclk -min 900.0 [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The DAC switches use the code in phi2, which rises about half a period after
# lclk. About 2 fF of switch buffer a pin, with wiring.
set_output_delay -clock lclk -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay -clock lclk -min 0.0 [all_outputs]
set_load 0.005 [all_outputs]
