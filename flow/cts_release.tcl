# Prepare the delay cells and phase nets for clock tree synthesis

# The tree builder rewires every load of the clock net and stops on a kept
# cell. It neither resizes nor removes cells, and cts_keep.tcl keeps them
# again before any repair.
unset_dont_touch [get_cells u_delay*]

# Build no tree on the phase nets. The builder follows the clock through the
# phase gates whatever the constraints say, and its buffers there would add
# to the delay chain's taps.
set_cts_config -skip_nets {clk_delay1 clk_delay2 precharge_n access window}
puts "cts_release: delay cells free, phase nets skipped"
