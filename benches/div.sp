mmd at 1.6 GHz and 2.0 GHz with its real loads, every ratio from 12 to 20

.param tclk = 625p
.param tfast = 500p
.param trelease = 3.84n

* supplies
vdut vddd 0 {vdd}
vfast vddf 0 {vdd}
vfix vfix 0 {vdd}

* release of pd and fixed levels from the logic
vpd pdsrc 0 pwl(0 {vdd} {trelease} {vdd} '{trelease}+100p' 0)
xpdbuf pdsrc 0 0 vfix vfix pd sky130_fd_sc_hd__buf_2
xlow 0 0 0 vfix vfix low sky130_fd_sc_hd__buf_2
xhigh vfix 0 0 vfix vfix high sky130_fd_sc_hd__buf_2

* 1.6 GHz clock from one source into two equal drivers, each a kit inverter and an inv_6 about as
* strong as the output stage of cml2cmos, with the route of clk1g6 and the input nand of outbuf
vclk clksrc 0 pulse(0 {vdd} 0 100p 100p '{tclk}/2-100p' {tclk})
xclk1 clksrc 0 0 vfix vfix clkmid sky130_fd_sc_hd__inv_2
xclk2 clkmid 0 0 vfix vfix clk sky130_fd_sc_hd__inv_6
xrep1 clksrc 0 0 vfix vfix repmid sky130_fd_sc_hd__inv_2
xrep2 repmid 0 0 vfix vfix clkr sky130_fd_sc_hd__inv_6
cw_clk clk 0 15f
cw_clkr clkr 0 15f
xnandp1 nin clk vfix vfix sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnandp2 nin high vfix vfix sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnandn1 nin clk nins 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnandn2 nins high 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
cnin nin 0 9f
xrnandp1 ninr clkr vfix vfix sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnandp2 ninr high vfix vfix sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnandn1 ninr clkr ninrs 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrnandn2 ninrs high 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
cninr ninr 0 9f

* the detector's clock gate on each driver, with frac high as when the ratio steps and the count input high
xpfdclk clk high high 0 0 vfix vfix pfdclk sky130_fd_sc_hd__nand3_1
xrpfdclk clkr high high 0 0 vfix vfix pfdclkr sky130_fd_sc_hd__nand3_1

* the divider, with an ammeter for its clk input capacitance
vclkin clk clkin 0
xdut vddd 0 clkin r0 r1 r2 r3 r4 pd fb cnt mmd

* the other driver carries a copy of the divider's clock input, its inverter and the gate into ck,
* with a fixed ck load, so the two nand outputs differ only by what the divider's state changes
vclkinr clkr clkinr 0
xrepp clkbr clkinr vfix vfix sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepn clkbr clkinr 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepgp ckr clkbr vfix vfix sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrepgn ckr clkbr 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
crepclk clkinr 0 2f
crepclkb clkbr 0 2f
crepck ckr 0 20f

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
xfast vddf 0 clkf f0 f1 f2 f3 f4 pd fbf cntf mmd
xfbfflop fbf 0 vfix 0 0 vfix vfix fbfq sky130_fd_sc_hd__dfrtp_1
xfbfbuf fbf 0 0 vfix vfix fbflogic sky130_fd_sc_hd__buf_2
xcntfbuf cntf 0 0 vfix vfix cntflogic sky130_fd_sc_hd__buf_2
cw_fbf fbf 0 5f
cw_cntf cntf 0 5f

* ratio as pll_sdm drives it, a new value registered on every fb rise and sent through kit buffers.
* The 100 ps from fb to the ratio lines is shorter than the logic's, which is the hard side for the
* divider's latch, because it closes just before fb rises.
aedges [fb fbf pd low] [dfb dfbf dpd dlow] edge
.model edge adc_bridge(in_low={vdd/2} in_high={vdd/2})
astep [dlow] dfb dpd [d4 d3 d2 d1 d0] steps
astepf [dlow] dfbf dpd [e4 e3 e2 e1 e0] steps
.model steps d_state(clk_delay=100p reset_delay=100p state_file="div_steps.txt" reset_state=0)
alevels [d4 d3 d2 d1 d0 e4 e3 e2 e1 e0] [s4 s3 s2 s1 s0 t4 t3 t2 t1 t0] level
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xr0 s0 0 0 vfix vfix r0 sky130_fd_sc_hd__buf_2
xr1 s1 0 0 vfix vfix r1 sky130_fd_sc_hd__buf_2
xr2 s2 0 0 vfix vfix r2 sky130_fd_sc_hd__buf_2
xr3 s3 0 0 vfix vfix r3 sky130_fd_sc_hd__buf_2
xr4 s4 0 0 vfix vfix r4 sky130_fd_sc_hd__buf_2
xf0 t0 0 0 vfix vfix f0 sky130_fd_sc_hd__buf_2
xf1 t1 0 0 vfix vfix f1 sky130_fd_sc_hd__buf_2
xf2 t2 0 0 vfix vfix f2 sky130_fd_sc_hd__buf_2
xf3 t3 0 0 vfix vfix f3 sky130_fd_sc_hd__buf_2
xf4 t4 0 0 vfix vfix f4 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE devices would drop trtol to 1 for the whole circuit, which only shortens the steps here
option method=trap xtrtol=7

* 16 from reset and for one more cycle, then every ratio from 12 to 20, the modulator's largest
* steps first (12 to 20, 20 to 12, 12 to 19, 19 to 13); the last value holds
echo '0 1s 0s 0s 0s 0s 0 -> 1' > div_steps.txt
echo '1 1s 0s 0s 0s 0s 0 -> 2' >> div_steps.txt
echo '2 0s 1s 1s 0s 0s 0 -> 3' >> div_steps.txt
echo '3 1s 0s 1s 0s 0s 0 -> 4' >> div_steps.txt
echo '4 0s 1s 1s 0s 0s 0 -> 5' >> div_steps.txt
echo '5 1s 0s 0s 1s 1s 0 -> 6' >> div_steps.txt
echo '6 0s 1s 1s 0s 1s 0 -> 7' >> div_steps.txt
echo '7 0s 1s 1s 1s 0s 0 -> 8' >> div_steps.txt
echo '8 0s 1s 1s 1s 1s 0 -> 9' >> div_steps.txt
echo '9 1s 0s 0s 0s 0s 0 -> 10' >> div_steps.txt
echo '10 1s 0s 0s 0s 1s 0 -> 11' >> div_steps.txt
echo '11 1s 0s 0s 1s 0s 0 -> 11' >> div_steps.txt

save clk pd fb cnt clkf fbf cntf nin ninr xdut.g xfast.g i(vdut) i(vclkin) r0 r1 r2 r3 r4 f0 f1 f2 f3 f4 vfix
tran 10p 124n 0 10p
let ratio = (v(r0) + 2*v(r1) + 4*v(r2) + 8*v(r3) + 16*v(r4)) / v(vfix)
let ratiof = (v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4)) / v(vfix)
let gate = v(xdut.g)
let gatef = v(xfast.g)
wrdata div.txt clk pd fb cnt clkf fbf cntf nin ninr gate gatef i(vdut) i(vclkin) ratio ratiof
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
