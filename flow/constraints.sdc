# qs_logic, in ps and fF
current_design qs_logic

# clocks
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# Band search runs the divider at N = 16, and a band that band search can meet reaches 11.9 GHz
# with vctrl at the supply (band 4 at ff), so 1.1 ns times a ring up to 14.5 GHz with room for
# the seeds and a faster band plan.
create_clock -name clk_div -period 1100 [get_ports clk_div]

# derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# register port
# The minimum input delay takes the master's clock as ideal, so hold repair covers the whole
# of the logic's own clock tree on these inputs.
set register_inputs [get_ports {sel write addr[*] wdata[*]}]
set_input_delay -clock clk_ref -max 1600 $register_inputs
set_input_delay -clock clk_ref -min 50 $register_inputs
set_output_delay -clock clk_ref -max 1600 [get_ports {rdata[*]}]
set_output_delay -clock clk_ref -min 0 [get_ports {rdata[*]}]

# loop controls and status
set controls [get_ports {band[*] trim[*] en preset pd lock cal_error}]
set_output_delay -clock clk_ref -max 2000 $controls
set_output_delay -clock clk_ref -min 0 $controls

# The divider takes k on the rising edge of end1, about 150 ps before div rises. Its bench
# divides right with k changing anywhere from 30 ps after a div edge to 300 ps before the next,
# so these output delays hold k inside that window, counted from the div edge at clk_div.
set_output_delay -clock clk_div -max 300 [get_ports {k[*]}]
set_output_delay -clock clk_div -min -30 [get_ports {k[*]}]

# asynchronous inputs
# early comes from the sampler at any time and rst_n is released at any time, and each reaches
# only the first stage of a synchroniser (qs_sync, qs_reset_sync). They have no input delay;
# a bound of 500 ps keeps their wires short, and they have no hold check.
set early_first [get_pins {early_flops.meta*/D}]
set reset_flops [get_pins {ref_reset.*/RESETN div_reset.*/RESETN}]
set_max_delay 500 -from [get_ports early] -to $early_first
set_max_delay 500 -from [get_ports rst_n] -to $reset_flops
set_false_path -hold -from [get_ports {early rst_n}]

# crossings into the divider domain
# The word and probe toggles enter two-flop synchronisers. The word bus and probe_k change at
# the same reference edge as their toggle and then hold until the acknowledge or the next probe,
# so the divider domain takes them two or more of its cycles later. Each of these paths is
# bounded by one divider period without clock latency, and none has a hold check.
set divider_toggles [get_pins {divider.word_sync.meta*/D divider.probe_sync.meta*/D}]
set divider_words [get_pins {divider.run_*/D divider.mash.k*/D}]
set_max_delay 1100 -ignore_clock_latency -from [get_clocks clk_ref] -to $divider_toggles
set_max_delay 1100 -ignore_clock_latency -from [get_clocks clk_ref] -to $divider_words
set_false_path -hold -from [get_clocks clk_ref] -to $divider_toggles
set_false_path -hold -from [get_clocks clk_ref] -to $divider_words

# crossings into the reference domain
# The edge count comes back in Gray code and is caught on the falling clk_ref edge. With every
# bit inside one divider period, bits differ by at most one count step when caught. The word
# acknowledge is a toggle into a two-flop synchroniser.
set into_reference [get_pins {edges.gray_fall*/D word_sender.acknowledge_sync_flops.meta*/D}]
set_max_delay 1100 -ignore_clock_latency -from [get_clocks clk_div] -to $into_reference
set_false_path -hold -from [get_clocks clk_div] -to $into_reference
