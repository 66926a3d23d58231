* behavioural amplitude detector: amplitude taken as reached
.subckt peakdet vdda vss inp inn ib pd amp_ok
bok amp_ok vss v = v(vdda)
rib ib vss 80k
.ends peakdet
