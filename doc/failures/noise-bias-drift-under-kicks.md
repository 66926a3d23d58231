# ISF kicks hidden under the tank's bias drift

The first ISF trial at tt (band 19, 0.89 V, three 10 fC kicks at 14, 22 and 30 ns) fitted every zero crossing to one polynomial drift plus a step at each kick. Against a second run without kicks, the true steps were 0.124, -0.339 and -0.293 ps. With a linear drift the fit gave -4.6, 0.66 and 2.6 ps, and even a fifth-order drift left the first kick 60 % high. The period was still shrinking by about 3.6e-3 ps every nanosecond, because the varactor gates and the mirrored bias nodes behind their 100 kOhm and 1.8 pF keep settling for hundreds of nanoseconds after the oscillation starts, and the drift is not one low-order curve over the run.

Each kick is now fitted over the crossings between its two neighbours alone: a low-order polynomial in cycle count for the drift, the previous kick's dying tail, and this kick's step with its own tail as the amplitude recovers (a time constant near 0.6 ns). On the same trial this gave 0.131, -0.338 and -0.291 ps. With 20 kicks six cycles apart and a quadratic drift, the ISF agreed with a run of kicks nine cycles apart within 3.5 % of its rms (runs of `ventankpll/noise.py` at tt on the working tree of 22 December 2026).
