# Decoder timing constraints

# Update clock, 50 MHz at most
create_clock -name CLK -period 20.0 [get_ports CLK]

set inputs [get_ports {CODE[*] LOAD RST_N}]
set outputs [get_ports {THERM[*] BIN[*]}]

# The power manager launches CODE, LOAD and the release of RST_N from flops on the same
# CLK and may take half the period to do so. Its flops can switch right at the edge, so
# the minimum is zero and every hold check counts the full clock tree of this block.
set_input_delay -clock CLK -max 10.0 $inputs
set_input_delay -clock CLK -min 0.0 $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $inputs [get_ports CLK]]

# THERM and BIN feed the level shifters of the switch legs, not a register. Half the
# period bounds the clock-to-output time, far inside the settling budget.
set_output_delay -clock CLK -max 10.0 $outputs
set_output_delay -clock CLK -min 0.0 $outputs

# One level-shifter input (about 10 fF of gates) and its wire to the switch array
set_load 0.02 $outputs

# Derate every cell and net by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
