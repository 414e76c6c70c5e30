current_design refresh_seq

# CLOCK
# 32.768 kHz. GCLK comes from the macro's clock gate 1.1 to 3.2 ns after the CLK source, which is left out,
# because every path launched by the flip-flops has microseconds of slack.
create_clock -name clk -period 30517.6 [get_ports GCLK]

# INPUTS
# REFRESH comes from a register on the same CLK, so it changes right after the edge. It only reaches HOLD.
set_input_delay -max 3000 -clock clk [get_ports REFRESH]
set_input_delay -min 0 -clock clk [get_ports REFRESH]
set_input_transition 2.0 [get_ports {GCLK REFRESH RST_N}]

# RST_N is asynchronous. Leaving CLEAR on the first edge after reset changes one flip-flop, so a
# late release only adds one period in CLEAR.
set_false_path -from [get_ports RST_N]

# OUTPUTS
# SAMPLE drives the level shifter input, CLEAR the three reset gates and their wiring, HOLD the clock gate
set_load 0.010 [get_ports SAMPLE]
set_load 0.020 [get_ports CLEAR]
set_load 0.005 [get_ports HOLD]
set_output_delay -max 3000 -clock clk [get_ports {SAMPLE CLEAR}]
set_output_delay -min 0 -clock clk [get_ports {SAMPLE CLEAR}]

# HOLD must not move while CLK is low, or the gate passes a false edge. It must settle before CLK falls
# and may only change after CLK rises.
set_output_delay -max 0 -clock clk -clock_fall [get_ports HOLD]
set_output_delay -min 0 -clock clk -add_delay [get_ports HOLD]
