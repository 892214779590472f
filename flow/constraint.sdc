# pll_ctrl constraints
current_design pll_ctrl

# clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]

# fb runs at the reference rate on average. Its shortest cycle is a modulus-N cycle at the
# highest word on that N, N / (N + F) of the reference period, which is 8/9 of it at N = 8.
# During band search fb runs at trial-band rates while the code is held at 0, and only the
# Gray count must follow it.
set fb_period 8.889

# fb is the DTC's output, which rises a code's delay into the divider's 4-cycle pulse and falls
# a fall delay after it. Its narrowest high time over the five corners is 1.109 ns, at 1.2 GHz at
# ff_hot as the top code steps back to 0 (fb_high_ns_1g2 of the dtc_timing bench in the clean-clone
# sign-off run of commit 950e6ae; 1.433 to 1.797 ns at the other four). Both library corners take it.
# The sign is taken on the falling edge, so its path from the rising edge gets this time, and
# the paths from the falling edge get the rest of the period.
set fb_high 1.109
create_clock -name fb -period $fb_period -waveform [list 0 $fb_high] [get_ports fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Budget the register port and the ref-domain status from the mean clock arrival at the
# registers once the tree is built, as the fabric's own registers see ref_clk.
source /opt/signoff/sdc.tcl
set fabric [at_mean_arrival ref_clk]
set register_inputs [get_ports {addr[*] wdata[*] we}]
set ref_outputs [get_ports {rdata[*] band[*] hold hsel locked cal_fail}]
set_input_delay {*}$fabric -max 2.0 $register_inputs
set_input_delay {*}$fabric -min 0.1 $register_inputs
set_output_delay {*}$fabric -max 2.0 $ref_outputs
set_output_delay {*}$fabric -min 0.0 $ref_outputs

# The bbpd flop changes sign 0.3 ns after the rising fb edge, and sign is taken on the falling edge.
set_input_delay -clock fb -max 1.0 [get_ports sign]
set_input_delay -clock fb -min 0.2 [get_ports sign]

# The DTC's code register loads on its own output edge, which is fb, two inverters later.
set_output_delay -clock fb -max 0.5 [get_ports {code[*]}]
set_output_delay -clock fb -min -0.3 [get_ports {code[*]}]

# The modulus register takes p on the divider's next out edge, which comes a shortest cycle less
# the DTC delay of up to 3.6 ns after fb, so 4.0 ns leaves the register's setup and wire in hand.
set_output_delay -clock fb -max 4.0 [get_ports {p[*]}]
set_output_delay -clock fb -min 0.0 [get_ports {p[*]}]

# The span trim leaves an fb register with the code and drives the DTC's legs directly. It must
# settle before the next divider pulse starts the DTC's ramp, which the p budget also covers.
set_output_delay -clock fb -max 4.0 [get_ports {span_trim[*]}]
set_output_delay -clock fb -min 0.0 [get_ports {span_trim[*]}]

set_output_delay -clock fb -max 2.0 [get_ports {bbpd_trim[*]}]
set_output_delay -clock fb -min 0.0 [get_ports {bbpd_trim[*]}]

# Release of rst_n is synchronised in each domain, so its paths keep a bound and no hold check.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $fb_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Crossings. Each is a two-flop synchroniser, a Gray count, or a word that a toggle handshake holds
# still until it is taken. A bound of one fb cycle keeps the Gray bits within one count of each other
# and every word settled before its synchronised request arrives.
set ref_to_fb [get_pins {registers.request_meta*/D registers.snapshot_taken_meta*/D registers.shadow*/D}]
set fb_to_ref [get_pins {registers.acknowledge_meta*/D registers.snapshot_request_meta*/D registers.snapshot_ref*/D lock.gray_meta*/D}]

# ref to fb: the request and taken toggles, and the staged word
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to $ref_to_fb
set_false_path -hold -from [get_clocks ref_clk] -to $ref_to_fb

# fb to ref: the acknowledge and snapshot toggles, the snapshot word and the Gray count
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to $fb_to_ref
set_false_path -hold -from [get_clocks fb] -to $fb_to_ref

# The code's zero comes straight from the ref domain, so the DTC register may take one mixed code.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to [get_ports {code[*]}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_ports {code[*]}]

# Band search's zero trim comes straight from the ref domain, as the code's zero does.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref_clk] -to [get_ports {span_trim[*]}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_ports {span_trim[*]}]
