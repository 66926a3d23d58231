# Fractional filter values with the third pole loading the filter

In fractional mode the lpf cell adds C1F to C1 and C2F to C2, opens the R3 bypass and grounds C3, so the varactors sit on vco_in behind R3 and form the third pole with C3. The zero resistor is the integer one in both modes, so no switch is in series with it.

A first set of fractional values (pump 62.5 µA, R 32 kΩ, C1 36.1 pF, C2 1.24 pF, R3 10 kΩ, C3 3.32 pF, third pole 4.8 MHz) was chosen with the third pole taken as a separate 1/(1 + s R3 C3) behind the filter. The cell's network is not separate. Below the third pole C3 sits in parallel with C2, so C1/(C2 + C3) is about 8 where 30 was meant, and the filter's second pole falls from about 4.1 MHz to about 1.2 MHz.

## Cause

The varactors move to vco_in in fractional mode, so they are part of C3 and set its least value, and a large C3 loads the filter's upper plate below the third pole.

## Fix

C3 is kept small and R3 large. The cell draws 0.3 pF of C3 (11.5 µm square), which the varactors (0.7 to 1.05 pF over the corners) join, and R3 is 25 kΩ (rhigh 78.5 µm by 1 µm). C1 is about 40 pF and C2 about 0.67 pF in fractional mode, and the pump's fractional current is 0.6 of the integer current from the same reference.

## Figures

The cell was run for AC at tt with each varactor load on vco_in, its network fitted, and the fractional loop's crossover and phase margin computed from the simulated transfer from pump current to vco_in. The pump current is the bench's fractional up current at tt (57.6 µA), Kvco is taken as 58 MHz/V at R = 15.6 and 97 MHz/V at R = 16.4, N is 2R, and the loop's lag is the model's detector and divider delay at tt plus half a reference period. The pump's own capacitance on vctrl is left out.

| Varactors on vco_in | C2 | C3 | R3 | Third pole | Crossover, R = 15.6 and 16.4 | Phase margin, R = 15.6 and 16.4 |
|---|---|---|---|---|---|---|
| 0.7 pF | 0.670 pF | 1.034 pF | 24.6 kΩ | 6.25 MHz | 0.621, 0.930 MHz | 60.3°, 54.1° |
| 0.9 pF | 0.671 pF | 1.237 pF | 24.8 kΩ | 5.19 MHz | 0.611, 0.906 MHz | 58.1°, 51.5° |
| 1.05 pF | 0.671 pF | 1.389 pF | 24.9 kΩ | 4.61 MHz | 0.603, 0.889 MHz | 56.5°, 49.6° |

R is 39.3 kΩ and C1 40.1 pF in every fit, so C1/C2 is about 60. The figures are from `python3 benches/lpf_modes.py --icp 57.602e-6` on commit a1e5018, with the model table of that commit (detector and divider delay 0.909 ns).

## Status

With the largest varactor load the margin at R = 16.4 is 49.6°, under the 50° of row frac_phase_margin, in this linear estimate at tt. The row stays pending until the model computes the fractional loop at every corner.
