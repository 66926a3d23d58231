* behavioural bias: ideal currents and a preset voltage that rises with temperature
.subckt bias vdda vss pd ib_vco ib_div ib_cmp ib_cpamp icp_ref vmid
ivco vdda ib_vco 100u
idiv vdda ib_div 100u
icmp vdda ib_cmp 10u
iamp vdda ib_cpamp 20u
iref vdda icp_ref 100u
bmid mid_i vss v = 0.9 + 2.2e-3*(temper - 42) + 0.25*(v(vdda) - 1.8)
rmid mid_i vmid 54k
.ends bias
