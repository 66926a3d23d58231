cp_rail: pump recovery with the filter charged to a rail

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vdd/2}
vpd pd 0 0
vpreset preset 0 0
iicp_t vdd icp_t 100u
iamp_t vdd iba_t 20u
iicp_b vdd icp_b 100u
iamp_b vdd iba_b 20u

* reference and two feedback clocks, 10 % fast and 10 % slow
vrefin refin 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
vfastin fastin 0 pulse({vdd} 0 2n 100p 100p 4.445n 9.091n)
vslowin slowin 0 pulse({vdd} 0 2n 100p 100p 5.4n 11n)
xrefinv refin vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
xfastinv fastin vss vss vdd vdd fast sky130_fd_sc_hd__inv_2
xslowinv slowin vss vss vdd vdd slow sky130_fd_sc_hd__inv_2

* from the top rail, asking down
xpfd_t vdd vss ref fast up_t upb_t dn_t dnb_t wide_t vss pd vss pfd
xcp_t vdd vss up_t upb_t dn_t dnb_t icp_t iba_t vmid preset vss pd vctrl_t cp
xlpf_t vctrl_t vco_t vss vdd vss lpf

* from the bottom rail, asking up
xpfd_b vdd vss ref slow up_b upb_b dn_b dnb_b wide_b vss pd vss pfd
xcp_b vdd vss up_b upb_b dn_b dnb_b icp_b iba_b vmid preset vss pd vctrl_b cp
xlpf_b vctrl_b vco_b vss vdd vss lpf

* wire loads between blocks, as in pll_core
cw_ref ref vss 20f
cw_fast fast vss 12f
cw_slow slow vss 12f
cw_up_t up_t vss 3f
cw_upb_t upb_t vss 3f
cw_dn_t dn_t vss 3f
cw_dnb_t dnb_t vss 3f
cw_up_b up_b vss 3f
cw_upb_b upb_b vss 3f
cw_dn_b dn_b vss 3f
cw_dnb_b dnb_b vss 3f
cw_wide_t wide_t vss 10f
cw_wide_b wide_b vss 10f
cw_vctrl_t vctrl_t vss 15f
cw_vctrl_b vctrl_b vss 15f

.ic v(vctrl_t)={vdd} v(xlpf_t.vzero)={vdd} v(vctrl_b)=0 v(xlpf_b.vzero)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap klu
save v(vctrl_t) v(vctrl_b)

* 15 reference cycles, and the post script fails the run unless vctrl spent the last five back inside the window
tran 50p 150n 0 100p
wrdata cp_rail.txt v(vctrl_t) v(vctrl_b)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
