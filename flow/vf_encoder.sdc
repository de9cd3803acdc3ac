# ------------------------------------------------------------------------------
# vf_encoder.sdc
# Timing constraints of the encoder at 300 MHz
# ------------------------------------------------------------------------------

current_design vf_encoder

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 3.333

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_input_transition  0.05 [get_ports clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The comparators share the clock pin, so their outputs are timed from it: they
# land within 1.4 ns of the rising edge (the delay limit) and may move right
# after it at a fast corner.
set comparators [get_ports {t[*]}]
set_input_delay -clock clk -max 1.4 $comparators
set_input_delay -clock clk -min 0.0 $comparators
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $comparators

# The reset is released by a synchroniser on the same clock.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0                    [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports rst_n]

set outputs [get_ports {code[*] thermometer[*]}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs
set_load 0.01 $outputs
