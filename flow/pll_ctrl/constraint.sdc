current_design pll_ctrl

# clocks: fb_clk at ratio 12 near the top of the bank (1.81 GHz / 12), and cnt_clk at
# 3.615 GHz / 16 in the top bands during the search
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name cnt_clk -period 4.4 [get_ports cnt_clk]
create_clock -name fb_clk -period 6.6 [get_ports fb_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# register port, synchronous to ref_clk
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref_clk -max 4.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs
set_output_delay -clock ref_clk -max 4.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_rdata[*]}]

# controls and status, held by flops on ref_clk for the analog core and the host
set core_outputs [get_ports {band[*] amp[*] preset bypass pd lock lost cal_fail frac}]
set_output_delay -clock ref_clk -max 4.0 $core_outputs
set_output_delay -clock ref_clk -min 0.0 $core_outputs

# ratio goes to the divider's ratio latch, which opens one to three clk periods before the end of
# a cycle and closes on the clk edge that launches the next fb edge. The latch passes the bits to
# the cells while it is open, so ratio must settle before it opens. In a ratio-12 cycle at the top
# of the bank (1.81 GHz) it opens 9 clk periods (4.97 ns) after the fb edge, 4.67 ns after the
# fb_clk pin's edge behind the buf_8 (0.30 ns at ss), which leaves 6.6 - 4.67 = 1.93 ns, taken as
# 1.95 ns. It closes before the pin's edge, which launches the next ratio, so the minimum is 0.
set_output_delay -clock fb_clk -max 1.95 [get_ports {ratio[*]}]
set_output_delay -clock fb_clk -min 0.0 [get_ports {ratio[*]}]

# crossings: Gray counts and single bits into two-flop synchronisers (the watchdog's stall
# into ref_clk, and ref_toggle, armed, ack and the modulator's run into fb_clk). The bound
# keeps a Gray word's bit skew under one period of its own clock, and hold is not checked.
# The working ratio settings also cross into fb_clk, as words that the modulator copies only
# while it is held, long after they last changed.
set_max_delay -ignore_clock_latency -from [get_clocks cnt_clk] -to [get_clocks ref_clk] 4.4
set_max_delay -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk] 5.0
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk] 5.0
set_false_path -hold -from [get_clocks cnt_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# the watchdog's stall clears lock and raises lost with no ref_clk edge, because it acts
# while ref_clk has stopped
set_false_path -from [get_clocks fb_clk] -to [get_ports {lock lost}]

# amp_ok and wide_pulse come from the analog core into pll_sync, and rst_n into the reset
# synchronisers, so only their first flops see them and no clock relation exists
set_false_path -from [get_ports {amp_ok wide_pulse rst_n}]
