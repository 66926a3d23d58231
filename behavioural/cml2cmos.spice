* behavioural converter: a fast comparator to the rails
.subckt cml2cmos vdda vss inp inn out pd
bout out_i vss v = v(vdda) * (0.5 + 0.5*tanh((v(inp) - v(inn))/0.02)) * (v(pd) < 0.9)
rout out_i out 100
.ends cml2cmos
