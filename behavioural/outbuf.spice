* behavioural output buffer: bypass overrides pd
.subckt outbuf vddd vss in ref bypass pd out
bout out_i vss v = v(vddd) * ((v(bypass) > 0.9) ? (v(ref) > 0.9) : ((v(pd) < 0.9) * (v(in) > 0.9)))
rout out_i out 50
.ends outbuf
