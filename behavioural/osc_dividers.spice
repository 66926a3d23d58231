* behavioural oscillator with both dividers, for the settling run: the feedback edge from the tuning law

.subckt osc_dividers vdda vddd vss vctrl ib_vco ib_div ib_cmp pd fb clk
+ params: f_lock=3.2e9 v_lock=0.9 kvco=80e6 curvature=0 delay=0.3e-9 sharpness=58 phase0=0 load=0.9e-12

* the varactors' capacitance on vctrl, as the tank deck measures it at lock
cvaractors vctrl vss {load}

* excess tank frequency over 3.2 GHz in MHz, and its integral in tank cycles
bexcess excess vss v = ({f_lock} - 3.2e9 + {kvco}*(v(vctrl) - {v_lock})
+ + {curvature}*(v(vctrl) - {v_lock})*(v(vctrl) - {v_lock})) * 1e-6
aphase excess phase integrate
.model integrate int(gain=1e6 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1e-6 out_ic=0)

* feedback phase in reference cycles, the divider delay taken to first order in the excess frequency
bfb fb_i vss v = v(vddd) * 0.5 * (v(pd) < 0.5*v(vddd))
+ * (1 + tanh({sharpness} * sin(2*pi*(1e8*(time - {delay}) + (v(phase) - {delay}*1e6*v(excess))/32 + {phase0}))))
rfb fb_i fb 100

* the 1.6 GHz clock is held low, so the output buffer only loads the reference
rclk clk vss 100

* the receivers' bias inputs
rib_vco ib_vco vss 4k
rib_div ib_div vss 4k
rib_cmp ib_cmp vss 8k
.ends osc_dividers
