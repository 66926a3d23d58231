* behavioural tri-state detector with a 150 ps reset path and a 0.9 ns wide-pulse threshold, frac and clk ignored

.subckt pfd vddd vss ref fb up upb dn dnb wide_pulse frac pd clk
bref refc vss v = v(ref) - 0.5*v(vddd)
bfb fbc vss v = v(fb) - 0.5*v(vddd)
ain [refc fbc] [ref_d fb_d] to_digital
.model to_digital adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
ahigh high logic_one
.model logic_one d_pullup
alow low logic_zero
.model logic_zero d_pulldown
aup high ref_d low clear up_d upb_d flop
adn high fb_d low clear dn_d dnb_d flop
.model flop d_dff(clk_delay=100e-12 set_delay=100e-12 reset_delay=100e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
aclear [up_d dn_d] clear both
.model both d_and(rise_delay=150e-12 fall_delay=150e-12)

* wide pulse: the delayed pulse sampled at the pulse's end
aany [up_d dn_d] any_d either
.model either d_or(rise_delay=1e-12 fall_delay=1e-12)
aend any_d end_d invert
.model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aline any_d line_d line
.model line d_buffer(rise_delay=0.9e-9 fall_delay=0.9e-9)
awide line_d end_d low low wide_d wideb_d flop

aout [up_d upb_d dn_d dnb_d wide_d] [up upb dn dnb wide_pulse] to_cmos
.model to_cmos dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.ends pfd
