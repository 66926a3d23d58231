* behavioural filter: ideal r and c of the plan's integer values, frac ignored
.subckt lpf vctrl vco_in frac vdda vss
rvco vctrl vco_in 1
r1 vctrl mid 32k
c1 mid vss 14.3p
c2 vctrl vss 0.95p
.ends lpf
