* behavioural oscillator with the output divider and a multi-modulus feedback divider, for the fractional settling run

.subckt osc_mmd vdda vddd vss vctrl ib_vco ib_div ib_cmp pd fb clk count cycle
+ params: f_lock=3.125e9 v_lock=0.9 kvco=80e6 curvature=0 delay=0.3e-9 sharpness=58 clock_sharpness=3 clock=1 load=0.9e-12

* the varactors' capacitance on vctrl, as the tank deck measures it at lock
cvaractors vctrl vss {load}

* excess tank frequency over f_lock in MHz, and its integral in tank cycles
bexcess excess vss v = ({kvco}*(v(vctrl) - {v_lock}) + {curvature}*(v(vctrl) - {v_lock})*(v(vctrl) - {v_lock})) * 1e-6
aphase excess phase integrate
.model integrate int(gain=1e6 out_lower_limit=-1e9 out_upper_limit=1e9 limit_range=1e-6 out_ic=0)

* cycles of the divided clock counted by the divider, delay behind, the delay taken to first order in the
* excess frequency; the deck maps the count to the feedback phase in reference cycles on cycle
bcount count vss v = {f_lock}/2*(time - {delay}) + (v(phase) - {delay}*1e6*v(excess))/2
bfb fb_i vss v = v(vddd) * 0.5 * (v(pd) < 0.5*v(vddd)) * (1 + tanh({sharpness} * sin(2*pi*v(cycle))))
rfb fb_i fb 100

* the divided clock, as cml2cmos gives it to the detector and the output buffer, or held low with clock=0
bclk clk_i vss v = {clock} * v(vddd) * 0.5 * (v(pd) < 0.5*v(vddd))
+ * (1 + tanh({clock_sharpness} * sin(2*pi*({f_lock}/2*time + v(phase)/2))))
rclk clk_i clk 100

* the receivers' bias inputs
rib_vco ib_vco vss 4k
rib_div ib_div vss 4k
rib_cmp ib_cmp vss 8k
.ends osc_mmd
