# Fractional wide-pulse threshold from a chain of delay gates

The first fractional threshold was fourteen `dlygate4sd3_1` cells after a gated replica of the reset gate. The integer threshold (three such cells) reads 1.19 ns at tt and 0.82 ns at ss_cold, so a chain long enough for about 4 ns at tt would fall near 3.1 ns at ss_cold, under the lock pulse, two quanta and the overlap (about 3.1 ns together). The chain also added about 150 transistors to every deck that holds the detector, and the pump bench's nominal run at tt took 71 CPU seconds in place of 40 before its fractional cycles were added.

## Fix

The gated replica drives an RC line (rhigh 170 µm by 1 µm and a 7 µm by 7 µm MIM, about 6 ns), which an NMOS clears between pulses, and a kit buffer squares it. The threshold then depends on a resistor and a capacitor in place of gate delays, and the detector gains nine devices in place of 157. With `frac` low the gated replica holds the line high and draws no current.
