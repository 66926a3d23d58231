rc low-pass for the wrdata reader tests
v1 a 0 pulse(0 1 0 1n 1n 5n 10n) ac 1
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 20n
wrdata rc_tran.txt v(a) v(b)
ac dec 2 1e6 1e9
wrdata rc_ac.txt v(a) v(b)
.endc
.end
