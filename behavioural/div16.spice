* behavioural divide-by-16: four toggles, cnt from the third

.subckt div16 vddd vss clk pd fb cnt
bclock clock vss v = v(clk) - 0.5*v(vddd)
aclock [clock] [clock_d] to_digital
.model to_digital adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
ahigh high logic_one
.model logic_one d_pullup
alow low logic_zero
.model logic_zero d_pulldown
aq1 high clock_d low low q1 q1b toggle
aq2 high q1b low low q2 q2b toggle
aq3 high q2b low low q3 q3b toggle
aq4 high q3b low low q4 q4b toggle
.model toggle d_tff(clk_delay=40e-12 set_delay=40e-12 reset_delay=40e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
aout [q4 q3] [fb cnt] to_cmos
.model to_cmos dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.ends div16
