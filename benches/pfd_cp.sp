pfd_cp: charge per reference cycle against phase offset

.param off=0 vc=0.9 static_off=0

* supplies and fixture
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vdd/2}
vpd pd 0 0
vpreset preset 0 0
iicp vdd icp_ref 100u
iamp vdd ib_cpamp 20u
vfix vctrl 0 {vc}

* 100 MHz clocks, 100 ps edges, one kit inverter each
vrefin refin 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
vfbin fbin 0 pulse({vdd} 0 {2n+off} 100p 100p 4.9n 10n)
xrefinv refin vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
xfbinv fbin vss vss vdd vdd fb sky130_fd_sc_hd__inv_2

xpfd vdd vss ref fb up upb dn dnb pd pfd
xcp vdd vss up upb dn dnb icp_ref ib_cpamp vmid preset pd vctrl cp

* wire loads between blocks, as in pll_core
* fb gets the same load as ref so that the fixture adds no skew of its own
cw_ref ref vss 20f
cw_fb fb vss 20f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_ib_cpamp ib_cpamp vss 20f
cw_icp_ref icp_ref vss 20f

* static copies for the current match: up alone, and up with down
vstatic pdstatic 0 {vdd*static_off}
vhold hold 0 {vc}
vupalone vup hold 0
vupdown vupdn hold 0
iicp_a vdd icp_a 100u
iamp_a vdd iba_a 20u
iicp_b vdd icp_b 100u
iamp_b vdd iba_b 20u
xcpa vdd vss vdd vss vss vdd icp_a iba_a vmid preset pdstatic vup cp
xcpb vdd vss vdd vss vdd vss icp_b iba_b vmid preset pdstatic vupdn cp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

* current match over the control window
dc vhold 0.4 1.4 0.05
let iup = i(vupalone)
let inet = i(vupdown)
wrdata pfd_cp_match.txt iup inet
setplot const

* the static copies are powered down for the transient runs
alterparam static_off = 1

* no filter, because an ideal source holds vctrl
let volts = vector(5)
let volts[0] = 0.4
let volts[1] = 0.55
let volts[2] = 0.9
let volts[3] = 1.25
let volts[4] = 1.4
let offsets = vector(3)
let offsets[0] = -60p
let offsets[1] = 0
let offsets[2] = 60p

let iv = 0
while iv < 5
  let io = 0
  while io < 3
    let vnow = volts[iv]
    let onow = offsets[io]
    alterparam vc = $&vnow
    alterparam off = $&onow
    reset
    tran 10p 28n 0 10p
    let ifix = i(vfix)
    wrdata pfd_cp_{$&iv}_{$&io}.txt ifix v(up) v(dn) v(ref) v(fb)
    let io = io + 1
  end
  let iv = iv + 1
end
.endc
.end
