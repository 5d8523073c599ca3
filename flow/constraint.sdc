# column_ctrl constraints

set period 10.0

# Strobe edges in the cycle, in ns after clk rises. The word-line strobe rises
# after the access phase opens at the slow corner.
set wl_rise 7.7
set sae_rise 7.9

# Clocks
create_clock -name clk -period $period [get_ports clk]

# Stop the clock at the phase gates. Their outputs are ordered edges, timed
# by flow/order.tcl on the paths that move them, and a clock tree built on
# them would bury the delay cells in buffers.
set_sense -type clock -stop_propagation [get_pins {u_delay1/A u_precharge/A u_access/A}]

# Derate every cell and net by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Sources with 100 ps edges, and edges no slower than 0.5 ns inside, so that
# the phase gates driving many rows keep their timing
set_input_transition 0.1 [all_inputs]
set_max_transition 0.5 [current_design]

# Command and reset from registers on the same clock
set command [get_ports {cs we addr[*] din rst_n}]
set_input_delay -clock clk -max 3.0 $command
set_input_delay -clock clk -min 0.5 $command

# DOUT moves only after SAE, late in the access phase
set_input_delay -clock clk -max 9.0 [get_ports dout]
set_input_delay -clock clk -min 5.5 [get_ports dout]

# Strobes from outside, at fixed times after clk falls
set_input_delay -clock clk -clock_fall [expr {$wl_rise - $period / 2}] [get_ports wl_in]
set_input_delay -clock clk -clock_fall [expr {$sae_rise - $period / 2}] [get_ports sae_in]

# Read select settles before the precharge releases at the falling clock
set_output_delay -clock clk -clock_fall -max 0.5 [get_ports {rsel[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {rsel[*]}]
set_output_delay -clock clk -max 4.0 [get_ports q]
set_output_delay -clock clk -min 0.0 [get_ports q]

# Loads: the inputs of the column's pin inverters, inv_4 on PRE_B and SAE,
# inv_2 on WL, RSEL_B and WSEL, inv_1 on WE and DIN, and an inv_1 on q
set_load 0.0090 [get_ports {pre sae_b}]
set_load 0.0045 [get_ports {wl_b[*] rsel[*] wsel_b[*]}]
set_load 0.0023 [get_ports {we_b din_b q}]
