# quefrac_logic clocks and ports

# clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name div -period 3.5 [get_ports div]
create_clock -name sclk -period 50.0 [get_ports sclk]

# The word is applied on rising le while sclk is idle, at least half an sclk period from a rising sclk, so le is
# timed as a clock of the serial port in its own phase: the shift register to the applied word, and le's toggle to
# the bit count, each get half a period.
create_clock -name le -period 50.0 -waveform {25.0 50.0} [get_ports le]

# Every path between these groups goes through a two-flop synchroniser, or is held data read only after a
# synchronised flag (the applied word, the edge count).
set_clock_groups -asynchronous -group {ref_clk} -group {div} -group {sclk le}

# search and watch clock gates
# The AND samples the enable when ref_clk rises at its own input, which is before the latch behind the leaf
# buffers closes, so the enable gets at most 3 ns of the latch's open half period.
set_max_time_borrow 3.0 [get_cells sequencer.*_gate.enable_latched*]

# The edge count is held data at the enable latch as everywhere in the reference domain. Without this OpenSTA
# lets a path from div through the open latch give it all the borrow it may take, in spite of the clock groups.
set_false_path -from [get_clocks div] -through [get_pins sequencer.search_gate.enable_latched*/D]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# serial data changes on falling sclk
set_input_delay -clock sclk -clock_fall -max 5.0 [get_ports sdata]
set_input_delay -clock sclk -clock_fall -min 0.0 [get_ports sdata]

# The reset is released in step with ref_clk. The registers of the other clocks hold their reset value at the
# release, since sclk and le are idle and the edge counter's gate is low.
set_input_delay -clock ref_clk -max 2.0 [get_ports rst_n]
set_input_delay -clock ref_clk -min 0.0 [get_ports rst_n]

# wide is asynchronous and synchronised: a bound of one reference period, no hold
set_input_delay -clock ref_clk 0.0 [get_ports wide]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports wide]
set_false_path -hold -from [get_ports wide]

# the vctrl monitor's flags, synchronised as wide is
set_input_delay -clock ref_clk 0.0 [get_ports {vc_low vc_high}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {vc_low vc_high}]
set_false_path -hold -from [get_ports {vc_low vc_high}]

# ref_clk outputs to the preset driver, the ring filter's bypass, the bands and the status pins
set_output_delay -clock ref_clk -max 2.0 [get_ports {preset fast psel[*] band[*] lock cal_fail vc_edge}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {preset fast psel[*] band[*] lock cal_fail vc_edge}]

# The counter loads n + ovf near rising ref_clk in lock, and ovf must be still for 2.5 ns either side of it.
set_output_delay -clock ref_clk -max 2.5 [get_ports ovf]
set_output_delay -clock ref_clk -min -2.5 [get_ports ovf]

# applied word
set_output_delay -clock le -max 10.0 [get_ports {n[*] cp[*] del[*] word_err}]
set_output_delay -clock le -min 0.0 [get_ports {n[*] cp[*] del[*] word_err}]
