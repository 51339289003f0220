current_design merilo_ctrl

# CLOCKS
create_clock -name refclk -period 10.0 [get_ports refclk]

# Band search counts divclk at the top band's highest frequency over N = 8, about
# 1.83 GHz / 8 = 229 MHz (4.37 ns) at ff_cold. The 4 ns period leaves 9% for a
# faster ring than the ring bench has seen.
create_clock -name divclk -period 4.0 [get_ports divclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CROSSINGS
# The divclk count crosses to refclk in Gray code through two flops, the refclk
# tick to divclk likewise, and lor clears the refclk sequence asynchronously.
# Each crossing is held to one divclk period so that the Gray bits cannot skew
# by more than a count. Hold does not apply across the two unrelated clocks.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks divclk] -to [get_clocks refclk]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks divclk]
set_false_path -hold -from [get_clocks divclk] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks divclk]

# INPUTS
# The detector's retiming flop releases late on the falling reference edge.
set_input_delay -clock refclk -clock_fall -max 1.0 [get_ports late]
set_input_delay -clock refclk -clock_fall -min 0.2 [get_ports late]

# The register inputs and rst_n are asynchronous. The registers pass through
# two-flop synchronisers and, before the first load, straight to the code
# outputs. rst_n asserts at once and is released through the reset
# synchronisers. Each is held to one reference period, with no hold check.
set asynchronous [get_ports {rst_n n[*] warm band_preset[*] dac_preset[*] dac_fraction[*] band_override_en band_override[*]}]
set_input_delay -clock refclk 0.0 $asynchronous
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# The codes and inj_en reach the analog blocks through the kit's buffers after
# the bridges, which take 2 ns of the reference cycle and load each pin by 10 fF.
set_output_delay -clock refclk -max 2.0 [all_outputs]
set_output_delay -clock refclk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
