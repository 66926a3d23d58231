* behavioural multi-modulus divider: a 5-bit counter that wraps at the ratio taken on the fb edge

.subckt mmd vddd vss clk ratio0 ratio1 ratio2 ratio3 ratio4 pd fb cnt
bclock clock vss v = v(clk) - 0.5*v(vddd)
bpd pd_a vss v = v(pd) - 0.5*v(vddd)
bratio0 ratio0_a vss v = v(ratio0) - 0.5*v(vddd)
bratio1 ratio1_a vss v = v(ratio1) - 0.5*v(vddd)
bratio2 ratio2_a vss v = v(ratio2) - 0.5*v(vddd)
bratio3 ratio3_a vss v = v(ratio3) - 0.5*v(vddd)
bratio4 ratio4_a vss v = v(ratio4) - 0.5*v(vddd)
ain [clock pd_a ratio0_a ratio1_a ratio2_a ratio3_a ratio4_a] [clock_d pd_d p0 p1 p2 p3 p4] to_digital
.model to_digital adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-12 fall_delay=1e-12)
alow low logic_zero
.model logic_zero d_pulldown

* count q from 0, pd holding it at 31 so that the first clock edge after the release wraps it and launches fb
aq0 n0 clock_d pd_d low q0 q0b count_flop
aq1 n1 clock_d pd_d low q1 q1b count_flop
aq2 n2 clock_d pd_d low q2 q2b count_flop
aq3 n3 clock_d pd_d low q3 q3b count_flop
aq4 n4 clock_d pd_d low q4 q4b count_flop
.model count_flop d_dff(clk_delay=100e-12 set_delay=100e-12 reset_delay=100e-12 ic=1 rise_delay=1e-12 fall_delay=1e-12)

* q + 1
ac2 [q0 q1] c2 gate_and
ac3 [c2 q2] c3 gate_and
ac4 [c3 q3] c4 gate_and
awrap [c4 q4] wrap gate_and
ai1 [q1 q0] i1 gate_xor
ai2 [q2 c2] i2 gate_xor
ai3 [q3 c3] i3 gate_xor
ai4 [q4 c4] i4 gate_xor

* the cycle ends when q + 1 reaches the ratio
ae0 [q0b r0] e0 gate_xnor
ae1 [i1 r1] e1 gate_xnor
ae2 [i2 r2] e2 gate_xnor
ae3 [i3 r3] e3 gate_xnor
ae4 [i4 r4] e4 gate_xnor
amatch [e0 e1 e2 e3 e4] match gate_and
aclear [match wrap] clear gate_nor
an0 [q0b clear] n0 gate_and
an1 [i1 clear] n1 gate_and
an2 [i2 clear] n2 gate_and
an3 [i3 clear] n3 gate_and
an4 [i4 clear] n4 gate_and

* fb high for q of 0 and 1, cnt the counter's third bit, which is the 200 MHz stage at ratio 16
afb [q1 q2 q3 q4] fb_d gate_nor
apdb pd_d pdb gate_not
acnt [q2 pdb] cnt_d gate_and

* the ratio for the cycle that fb starts, taken on its rising edge
ar0 p0 fb_d low low r0 r0b ratio_flop
ar1 p1 fb_d low low r1 r1b ratio_flop
ar2 p2 fb_d low low r2 r2b ratio_flop
ar3 p3 fb_d low low r3 r3b ratio_flop
ar4 p4 fb_d low low r4 r4b ratio_flop
.model ratio_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)

.model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model gate_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model gate_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model gate_xnor d_xnor(rise_delay=1e-12 fall_delay=1e-12)
.model gate_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aout [fb_d cnt_d] [fb cnt] to_cmos
.model to_cmos dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.ends mmd
