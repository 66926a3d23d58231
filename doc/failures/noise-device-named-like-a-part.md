# The coil's resistor read as a part of a device

The first `.noise` read of the tank stopped with "device contributions sum to 7.767e-22, not the output's 9.395e-22". ngspice names a device's parts after the device (`onoise.m.x.msky130...` with `.id`, `.rs`, `.1overf`, and `onoise_r.x.r0` with `_thermal`), and the coil's series resistor is itself called `rs`, so `onoise_r.xcoil.rs` was taken as the source-resistance part of a device `r.xcoil` and dropped. A name now counts as a part only when the name without the suffix is also in the plot. Every read still checks that the device totals add up to the output noise.
