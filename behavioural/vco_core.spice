* behavioural oscillator: sine tank voltages whose excess phase integrates the tuning law

.subckt vco_core vdda vss outp outn vctrl band0 band1 band2 band3 band4 amp0 amp1 amp2 amp3 ib pd settle
.param f_code0=2.893e9 f_step=16.3e6 kvco=80e6 v_mid=0.9 swing=0.5 common=0.9

* excess frequency over 3.2 GHz in MHz, then phase in cycles
* the law is fitted to the bank bench at tt around 3.2 GHz, and reads up to 33 MHz low at the bank ends
bexcess excess vss v = ({f_code0} + {f_step}*((v(band0)>0.9) + 2*(v(band1)>0.9) + 4*(v(band2)>0.9)
+ + 8*(v(band3)>0.9) + 16*(v(band4)>0.9)) + {kvco}*(v(vctrl)-{v_mid}) - 3.2e9) * 1e-6
aphase excess phase integrate
.model integrate int(gain=1e6 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1e-6 out_ic=0)

bp outp_i vss v = {common} + {swing}*sin(2*pi*(3.2e9*time + v(phase)))
bn outn_i vss v = {common} - {swing}*sin(2*pi*(3.2e9*time + v(phase)))
rp outp_i outp 20
rn outn_i outn 20
rib ib vss 8k
.ends vco_core
