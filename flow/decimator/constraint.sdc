# ---------------------------------------------------------------------------
# constraint.sdc    Decimator clock, ports and 5% derate
# ---------------------------------------------------------------------------

current_design decimator

set period 195.3125

create_clock -name clk_bit -period $period [get_ports clk_bit]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# The quantizer bits change at the strobe and rst_n is released on a falling
# clk edge, both three quarters of a period after the rising clk_bit edge.
# The maximum delay adds 5% of a period for the latches and the route.
set_input_delay -max [expr 0.80 * $period] -clock clk_bit [get_ports {q_high q_low rst_n}]
set_input_delay -min [expr 0.75 * $period] -clock clk_bit [get_ports {q_high q_low rst_n}]

set_output_delay [expr 0.20 * $period] -clock clk_bit [get_ports {data[*] valid}]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
