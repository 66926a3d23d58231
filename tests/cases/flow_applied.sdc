###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 10.0000 [get_ports {ref_clk}]
set_clock_uncertainty -setup 0.2000 ref_clk
set_clock_uncertainty -hold 0.0500 ref_clk
set_propagated_clock [get_clocks {ref_clk}]
create_clock -name cnt_clk -period 5.0000 [get_ports {cnt_clk}]
set_clock_uncertainty -setup 0.2000 cnt_clk
set_clock_uncertainty -hold 0.0500 cnt_clk
set_propagated_clock [get_clocks {cnt_clk}]
create_clock -name fb_clk -period 10.0000 [get_ports {fb_clk}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {ref_clk}]\
    -to [get_clocks {fb_clk}] 5.0000
set_max_delay -ignore_clock_latency\
    -from [get_clocks {cnt_clk}]\
    -to [get_clocks {ref_clk}] 5.0000
set_max_delay -ignore_clock_latency\
    -from [get_clocks {fb_clk}]\
    -to [get_clocks {ref_clk}] 5.0000
set_false_path -hold\
    -from [get_clocks {ref_clk}]\
    -to [get_clocks {fb_clk}]
set_false_path -hold\
    -from [list [get_clocks {cnt_clk}]\
           [get_clocks {fb_clk}]]\
    -to [get_clocks {ref_clk}]
set_false_path\
    -from [get_clocks {fb_clk}]\
    -to [list [get_ports {lock}]\
           [get_ports {lost}]]
set_false_path\
    -from [list [get_ports {amp_ok}]\
           [get_ports {rst_n}]\
           [get_ports {wide_pulse}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {reg_rdata[1]}]
set_load -pin_load 0.0100 [get_ports {reg_rdata[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
