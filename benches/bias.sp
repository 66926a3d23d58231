bias start-up from a supply ramp, output currents and power-down

.param wfilter=1 lfilter=99.6

* supply ramp, then power-down and release
vsup vdda 0 pwl(0 0 10n 0 110n {vdd})
vpd pd_source 0 pwl(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0)
rpd pd_source pd 50

xbias vdda 0 pd ib_vco ib_div ib_cmp ib_cpamp icp_ref vmid bias

* block input diodes, w = 4 um per 100 uA
* the ib_cmp diode is 0.42 um wide because the kit has no narrower nfet_01v8
vm_vco ib_vco load_vco 0
xload_vco load_vco load_vco 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_div ib_div load_div 0
xload_div load_div load_div 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_cmp ib_cmp load_cmp 0
xload_cmp load_cmp load_cmp 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
vm_cpamp ib_cpamp load_cpamp 0
xload_cpamp load_cpamp load_cpamp 0 0 sky130_fd_pr__nfet_01v8 W=0.8 L=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
vm_icp icp_ref load_icp 0
xload_icp load_icp load_icp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_vmid 0 vmid 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter resistor of the same kit device, read at dc
xfilter filter_top 0 0 sky130_fd_pr__res_high_po W={wfilter} L={lfilter}
vfilter filter_top 0 0.9

* second copy with every output held at one swept pin voltage
vsup_pin vdda_pin 0 {vdd}
xpin vdda_pin 0 0 pin_vco pin_div pin_cmp pin_cpamp pin_icp pin_vmid bias
vp_vco pin_vco pin 0
vp_div pin_div pin 0
vp_cmp pin_cmp pin 0
vp_cpamp pin_cpamp pin 0
vp_icp pin_icp pin 0
xpin_vmid 0 pin_vmid 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpin pin 0 0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap

tran 1n 6u 0 2n
meas tran ib_vco avg i(vm_vco) from=2.8u to=2.95u
meas tran ib_div avg i(vm_div) from=2.8u to=2.95u
meas tran ib_cmp avg i(vm_cmp) from=2.8u to=2.95u
meas tran ib_cpamp avg i(vm_cpamp) from=2.8u to=2.95u
meas tran icp_ref avg i(vm_icp) from=2.8u to=2.95u
meas tran vmid_avg avg v(vmid) from=2.8u to=2.95u
meas tran supply avg i(vsup) from=2.8u to=2.95u
meas tran supply_pd avg i(vsup) from=3.9u to=4u
meas tran filter_current avg i(vfilter) from=2.8u to=2.95u

let r_filter = 0.9 / abs(filter_current)
let outputs = ib_vco + ib_div + ib_cmp + ib_cpamp + icp_ref
let ib_vco_ua = ib_vco * 1e6
let ib_div_ua = ib_div * 1e6
let ib_cmp_ua = ib_cmp * 1e6
let ib_cpamp_ua = ib_cpamp * 1e6
let icp_ref_ua = icp_ref * 1e6
let icp_r_v = icp_ref * r_filter
let r_filter_kohm = r_filter / 1e3
let supply_ua = -supply * 1e6
* current_ua leaves out the currents delivered at the outputs, which the blocks' own budgets carry
let current_ua = supply_ua - outputs * 1e6
let pd_current_ua = -supply_pd * 1e6
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_cpamp_ua = $&ib_cpamp_ua"
echo "icp_ref_ua = $&icp_ref_ua"
echo "r_filter_kohm = $&r_filter_kohm"
echo "icp_r_v = $&icp_r_v"
echo "vmid_v = $&vmid_avg"
echo "pd_current_ua = $&pd_current_ua"
echo "current_ua = $&current_ua"
echo "supply_ua = $&supply_ua"

let vco = i(vm_vco)
let div = i(vm_div)
let cmp = i(vm_cmp)
let cpamp = i(vm_cpamp)
let icp = i(vm_icp)
let mid = v(vmid)
let pin_vco = v(load_vco)
let pin_icp = v(load_icp)
wrdata bias_ramp.txt vco div cmp cpamp icp mid pin_vco pin_icp

dc vpin 0.6 1.2 0.02
let vco = i(vp_vco)
let div = i(vp_div)
let cmp = i(vp_cmp)
let cpamp = i(vp_cpamp)
let icp = i(vp_icp)
wrdata bias_pin.txt vco div cmp cpamp icp

* preset voltage over the junction range, from the pinned copy
dc temp -40 125 5
let mid = v(pin_vmid)
wrdata bias_temp.txt mid
shell sh $ROOT/benches/cpu_time.sh
.endc

.end
