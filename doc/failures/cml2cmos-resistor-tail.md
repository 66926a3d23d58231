# cml2cmos: resistor tail moved the output level

The first input pair had an rhigh tail resistor. Its current followed the common mode of the divider outputs, which is about 0.1 V lower while the divider switches than at the balanced operating point. The amplifier output level moved with it, and the coupling capacitors then settled for more than 10 ns, so the clock period and duty cycle were still drifting at the end of the run.

The tail is now a mirror (L = 0.5 um) from a 50 uA reference set by rhigh from vdda, so the output level does not depend on the input common mode.
