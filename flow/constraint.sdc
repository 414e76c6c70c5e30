current_design refresh_seq

# CLOCK
# 32.768 kHz
create_clock -name clk -period 30517.6 [get_ports CLK]

# INPUTS
# REFRESH comes from a register on the same CLK, so it can change right after the edge.
set_input_delay -max 3000 -clock clk [get_ports REFRESH]
set_input_delay -min 0 -clock clk [get_ports REFRESH]
set_input_transition 2.0 [get_ports {CLK REFRESH RST_N}]

# RST_N is asynchronous. Leaving CLEAR on the first edge after reset changes one flip-flop, so a
# late release only adds one period in CLEAR.
set_false_path -from [get_ports RST_N]

# OUTPUTS
# SAMPLE drives the level shifter input, CLEAR the three reset gates and their wiring
set_load 0.010 [get_ports SAMPLE]
set_load 0.020 [get_ports CLEAR]
set_output_delay -max 3000 -clock clk [get_ports {SAMPLE CLEAR}]
set_output_delay -min 0 -clock clk [get_ports {SAMPLE CLEAR}]
