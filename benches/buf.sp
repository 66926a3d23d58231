buf testbench: div2, cml2cmos and outbuf at the clock load

.param fclk=3.2g aclk=0.5 vcm=0.9 pdon=0 byon=0 refon=1 ibon=1
.option method=trap
vsampled sampled 0 {MC_MM_SWITCH}

* supplies, one a block for current
vdiv vdda_div 0 {vdd}
vconv vdda_conv 0 {vdd}
vbuf vddd_buf 0 {vdd}
vaux vaux 0 {vdd}

* tank through its own impedance
vckp tankp 0 sin({vcm} {aclk} {fclk})
vckn tankn 0 sin({vcm} {-aclk} {fclk})
rckp tankp ckp 200
rckn tankn ckn 200

* bias current and control levels
iib vaux ib_div {100u*ibon}
vpdin pd_in 0 {pdon*vdd}
vbyin bypass_in 0 {byon*vdd}
xpdbuf pd_in 0 0 vaux vaux pd sky130_fd_sc_hd__buf_2
xbybuf bypass_in 0 0 vaux vaux bypass sky130_fd_sc_hd__buf_2

* 100 MHz reference through 50 ohm and a kit inverter
vref ref_src 0 pulse(0 {vdd*refon} 2n 100p 100p 4.9n 10n)
rref ref_src ref_drv 50
xrefinv ref_drv 0 0 vaux vaux ref sky130_fd_sc_hd__inv_2

* output path
xdiv2 vdda_div 0 ckp ckn d2p d2n ib_div pd div2
xconv vdda_conv 0 d2p d2n clk1g6 pd cml2cmos
xout vddd_buf 0 clk1g6 ref bypass pd clk_out outbuf

* mmd clock input stand-in, a kit inverter and 2.3 fF for the 8.1 fF that the div bench measures
* at tt, and the ADC clock load
xmmd clk1g6 0 0 vaux vaux mmd_in sky130_fd_sc_hd__inv_2
cmmd clk1g6 0 2.3f
cadc clk_out 0 250f

* the detector's clock gate, with frac low as in the integer mode and its count input high
xpfdclk clk1g6 0 vaux 0 0 vaux vaux pfd_clk sky130_fd_sc_hd__nand3_1

* wire loads between blocks
cw_ckp ckp 0 6f
cw_ckn ckn 0 6f
cw_d2p d2p 0 3f
cw_d2n d2n 0 3f
cw_clk1g6 clk1g6 0 15f
cw_ref ref 0 20f
cw_ib_div ib_div 0 20f

* a noiseless divider keeps its balanced state, so one step through 1 fF starts it
vkick kick 0 pwl(0 0 100p 0 150p {vdd})
ckickp kick d2p 1f
ckickn 0 d2n 1f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* running clock
tran 2p 30n 0 6.25p
wrdata run.txt v(clk_out) i(vdiv) i(vconv) i(vbuf)

* a mismatch sample stops here, because only the duty rows read the samples
let sampled = @vsampled[dc]
if sampled = 0
  echo "full" > buf_kind.txt
else
  echo "running" > buf_kind.txt
end
if sampled = 0

  * divider at the ends of the tank range
  alterparam fclk=2.8g
  reset
  tran 2p 4n 0 6.25p
  wrdata div_low.txt v(d2p) v(d2n)
  alterparam fclk=3.6g
  reset
  tran 2p 4n 0 5p
  wrdata div_high.txt v(d2p) v(d2n)

  * reference bypass with pd asserted, then power-down alone
  alterparam fclk=3.2g
  alterparam pdon=1
  alterparam byon=1
  reset
  tran 20p 34n 0 50p
  wrdata bypass.txt v(clk_out)
  alterparam byon=0
  reset
  tran 20p 24n 0 50p
  wrdata powerdown.txt v(clk_out)

  * static current with the clock, reference and bias current stopped
  alterparam aclk=0
  alterparam refon=0
  alterparam ibon=0
  reset
  tran 20p 2n 0 50p
  wrdata static.txt i(vdiv) i(vconv) i(vbuf)
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
