# =============================================================================
# constraint.sdc  sequencer timing, 20 MHz
# =============================================================================

current_design sequencer

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name clk -period 50 [get_ports clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

# Inputs settle within a fifth of the period, and may change right after the
# edge, so hold is checked against a zero minimum delay.
set inputs [all_inputs -no_clocks]
set_input_delay -max 10 -clock clk $inputs
set_input_delay -min 0  -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# Each output drives one level shifter, whose 10 um thick-oxide input device
# and wire come to about 30 fF.
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0  -clock clk [all_outputs]
set_load 0.03 [all_outputs]

# -----------------------------------------------------------------------------
# Derate, every corner
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
