# ------------------------------------------------------------------------------
# trimreg.sdc
# Input-to-output budget of the trim decoder
# ------------------------------------------------------------------------------

current_design trimreg

# The decoder has no clock. A virtual clock of 4 ns with 1 ns of input and
# output delay leaves 2 ns from a pin to a trim switch, well inside the
# 40 ns that the bias line takes after EN.
set period 4.0
create_clock -name virtual -period $period

set_input_delay  1.0 -clock virtual [all_inputs]
set_output_delay 1.0 -clock virtual [all_outputs]

# switch gates of the trim units and the drive of the system's registers
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

set_timing_derate -late  1.05
set_timing_derate -early 0.95
