* behavioural pump: 100 uA each way, preset pulls vctrl to vmid, frac ignored
.subckt cp vdda vss up upb dn dnb icp_ref ib_cpamp vmid preset frac pd vctrl
bpump vss vctrl i = (v(preset) < 0.9) * 100e-6 * (0.5 + 0.5*tanh((v(up) - 0.9)/0.05) - 0.5 - 0.5*tanh((v(dn) - 0.9)/0.05))
+ + (v(preset) > 0.9) * 1e-3 * (v(vmid) - v(vctrl))
ricp icp_ref vss 8k
rhold vctrl vmid 1e12
ramp ib_cpamp vss 40k
.ends cp
