* behavioural cml divide-by-2: toggles on the rising differential clock

.subckt div2 vdda vss ckp ckn outp outn ib pd
bclock clock vss v = v(ckp) - v(ckn)
aclock [clock] [clock_d] to_digital
.model to_digital adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
ahigh high logic_one
.model logic_one d_pullup
alow low logic_zero
.model logic_zero d_pulldown
aflop high clock_d low low q qb toggle
.model toggle d_tff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
aout [q qb] [outp outn] to_cml
.model to_cml dac_bridge(out_low=1.4 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
rib ib vss 8k
.ends div2
