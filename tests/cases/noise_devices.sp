held-node noise of a resistor and a mosfet for the noise reader tests
vdd vdd 0 1.8
vhold out 0 0.9
hsense sense 0 vhold 1
r1 vdd out 10k
m1 out gate 0 0 nch w=10u l=1u
.model nch nmos level=1 vto=0.5 kp=100u kf=1e-25 af=1
vg gate 0 0.8 ac 1
.control
set filetype=ascii
noise v(sense) vg lin 2 1e4 1e9 1
setplot noise1
write noise_devices.raw
.endc
.end
