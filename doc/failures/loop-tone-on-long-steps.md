# Ripple tone read from long time steps

The first settling run gave 2.44 mV of 100 MHz ripple on vctrl at tt, although the waveform moved by less than 2 mV for about 0.6 ns a cycle and stayed flat otherwise. The tone was taken by trapezoids on the simulator's own points, and the settling run takes steps of up to 500 ps on the flat part. A 0.9 V level times the complex exponential at 18° a step does not integrate to zero by trapezoids, and the residue read as millivolts of ripple. The transistor lock runs, at 6.25 ps steps, did not show it.

`tone_amplitude` now removes the mean and resamples the piecewise-linear waveform on 20000 points a period before it integrates. On the same run the tone is 0.0159 mV, and a new case in `tests/test_loop_deck.py` checks a 1 mV tone and a flat level sampled every 500 ps.
