div16 at 1.6 GHz and 2.0 GHz with its real loads

.param tclk = 625p
.param tfast = 500p
.param trelease = 3.84n

* supplies
vdut vddd 0 {vdd}
vfast vddf 0 {vdd}
vfix vfix 0 {vdd}

* release of pd from the logic
vpd pdsrc 0 pwl(0 {vdd} {trelease} {vdd} '{trelease}+100p' 0)
xpdbuf pdsrc 0 0 vfix vfix pd sky130_fd_sc_hd__buf_2

* 1.6 GHz clock, 100 ps source edges sharpened by a kit inverter pair
vclk clksrc 0 pulse(0 {vdd} 0 100p 100p '{tclk}/2-100p' {tclk})
xclk1 clksrc 0 0 vfix vfix clkmid sky130_fd_sc_hd__inv_2
xclk2 clkmid 0 0 vfix vfix clkdrv sky130_fd_sc_hd__inv_2
* clk pin current, for its input capacitance
vclkin clkdrv clk 0

xdut vddd 0 clk pd fb cnt div16

* detector and logic loads
xfbflop fb 0 vfix 0 0 vfix vfix fbq sky130_fd_sc_hd__dfrtp_1
xfbbuf fb 0 0 vfix vfix fblogic sky130_fd_sc_hd__buf_2
xcntbuf cnt 0 0 vfix vfix cntlogic sky130_fd_sc_hd__buf_2
cw_fb fb 0 5f
cw_cnt cnt 0 5f

* same divider at 2.0 GHz
vclkf clkfsrc 0 pulse(0 {vdd} 0 100p 100p '{tfast}/2-100p' {tfast})
xclkf1 clkfsrc 0 0 vfix vfix clkfmid sky130_fd_sc_hd__inv_2
xclkf2 clkfmid 0 0 vfix vfix clkf sky130_fd_sc_hd__inv_2
xfast vddf 0 clkf pd fbf cntf div16
xfbfflop fbf 0 vfix 0 0 vfix vfix fbfq sky130_fd_sc_hd__dfrtp_1
xfbfbuf fbf 0 0 vfix vfix fbflogic sky130_fd_sc_hd__buf_2
xcntfbuf cntf 0 0 vfix vfix cntflogic sky130_fd_sc_hd__buf_2
cw_fbf fbf 0 5f
cw_cntf cntf 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save clk pd fb cnt clkf fbf cntf i(vdut) i(vclkin)
tran 6.25p 37n 0 6.25p
wrdata div.txt clk pd fb cnt clkf fbf cntf i(vdut) i(vclkin)
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
