# trim_search at 200 MHz on the macro's clock
current_design trim_search

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set macro_inputs [get_ports {SRCH WRITE A[*] D[*] M[*] TRIM[*] EARLY}]
set system_outputs [get_ports {DONE CODE[*] PASSING[*] FAIL CLIPPED}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {RESET START MATCH[*]}]
set_load 0.02 [all_outputs]

# system logic on the same clock
set_input_delay -max 1.0 -clock clk [get_ports {RESET START}]
set_input_delay -min 0.1 -clock clk [get_ports {RESET START}]
set_output_delay -max 1.0 -clock clk $system_outputs
set_output_delay -min 0.0 -clock clk $system_outputs

# MATCH settles within the 3.0 ns search delay and holds until the next search, which
# takes at least 1.5 ns at ff_hot.
set_input_delay -max 3.0 -clock clk [get_ports {MATCH[*]}]
set_input_delay -min 1.0 -clock clk [get_ports {MATCH[*]}]

# The macro's input latches close at the rising edge. We give them 1 ns of setup, and
# their hold time is at most 0.2 ns, so a negative minimum delay holds every pin 0.2 ns.
set_output_delay -max 1.0 -clock clk $macro_inputs
set_output_delay -min -0.2 -clock clk $macro_inputs
