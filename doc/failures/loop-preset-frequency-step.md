# Preset at vmid turns the phase step into a frequency step

With every block behavioural, the loop was first started with the filter preset to vmid (0.9 V) in a band whose lock voltage was 1.04 V. The 11 MHz frequency error at release added to the 0.6 ns phase step, the phase error peaked at 426 ps, and 40 reference cycles came nowhere near lock, although 150 cycles did.

The loop bench now finds the lock voltage of the calibrated band from two short tank runs and presets C1 so that it holds that voltage when preset is released. The run then starts as the phase step it is meant to be, and 40 behavioural cycles from 0.3 ns end at 61 ps.
