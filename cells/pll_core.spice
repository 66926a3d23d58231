* ventankpll core: the leaf cells, the coil and the wire loads between them
* band, amp and ratio buses are msb first, as on the logic's ports

.subckt pll_core vdda vddd vss ref_in clk_out fb_clk cnt_clk amp_ok wide_pulse
+ band4 band3 band2 band1 band0 amp3 amp2 amp1 amp0 preset bypass pd ratio4 ratio3 ratio2 ratio1 ratio0 frac

* bias
xbias vdda vss pd ib_vco ib_div ib_cmp ib_cpamp icp_ref vmid bias

* tank
xvco vdda vss tankp tankn vco_in band0 band1 band2 band3 band4 amp0 amp1 amp2 amp3 ib_vco pd preset vco_core
xcoil tankp tankn vss coil
xpeak vdda vss tankp tankn ib_cmp pd amp_ok peakdet

* output path
xdiv2 vdda vss tankp tankn d2p d2n ib_div pd div2
xconv vdda vss d2p d2n clk1g6 pd cml2cmos
xout vddd vss clk1g6 ref bypass pd clk_out outbuf

* feedback path
xmmd vddd vss clk1g6 ratio0 ratio1 ratio2 ratio3 ratio4 pd fb cnt mmd
xfbbuf fb vss vss vddd vddd fb_clk sky130_fd_sc_hd__buf_8
xcntbuf cnt vss vss vddd vddd cnt_clk sky130_fd_sc_hd__buf_2

* detector, pump and filter
xrefinv ref_in vss vss vddd vddd ref sky130_fd_sc_hd__inv_2
xpfd vddd vss ref fb up upb dn dnb wide_pulse frac pd clk1g6 pfd
xcp vdda vss up upb dn dnb icp_ref ib_cpamp vmid preset frac pd vctrl cp
xlpf vctrl vco_in frac vdda vss lpf

* wire loads at 0.1 fF/um of planned route
cw_tankp tankp vss 6f
cw_tankn tankn vss 6f
cw_d2p d2p vss 3f
cw_d2n d2n vss 3f
cw_clk1g6 clk1g6 vss 15f
cw_fb fb vss 20f
cw_cnt cnt vss 12f
cw_ref ref vss 20f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_vctrl vctrl vss 15f
cw_vmid vmid vss 20f
cw_ib_vco ib_vco vss 20f
cw_ib_div ib_div vss 20f
cw_ib_cmp ib_cmp vss 20f
cw_ib_cpamp ib_cpamp vss 20f
cw_icp_ref icp_ref vss 20f
cw_clk_out clk_out vss 10f
.ends pll_core
