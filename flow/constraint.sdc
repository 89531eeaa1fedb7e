# ============================================================================
# constraint.sdc  Timing constraints of the pulse generator
# ============================================================================

# Port delays count from the mean clock arrival at the registers once the
# tree is built (at_mean_arrival), and from the clock port before it.
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 3.125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# on_d_lead and on_c_lead capture on the falling edge. Their paths from the
# rising-edge arm flops and to on_d and on_c are half-cycle paths and stay
# timed as such.

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# gate capacitance of the clkdrv inputs and CMFB switches, with wiring
set_load 0.25 [get_ports trk]
set_load 0.06 [get_ports on_f]
set_load 0.03 [get_ports {on_d on_c cm1 cm2}]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
set outside [at_mean_arrival clk]

# code and range come from a register bank on clk, so the budget is its flop
# (0.35 ns at the slow corner) and the wire to the west edge. rst_n shares it.
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 0.70 $inputs
set_input_delay {*}$outside -min 0.10 $inputs

# rst_n is asserted asynchronously and its release is retimed by the two
# reset_pipe flops. Its paths keep a bound of one cycle and no removal check.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The analog drivers capture nothing, so the output budget only bounds the
# clock-to-output delay. It leaves about 1 ns to an edge launched on the
# falling clock edge and about 2.5 ns to one launched on the rising edge.
set_output_delay {*}$outside -max 0.50 [all_outputs]
set_output_delay {*}$outside -min 0.00 [all_outputs]
