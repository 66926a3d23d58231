# Fractional filter values with the third pole loading the filter

A first set of fractional values (pump 62.5 µA, R 32 kΩ, C1 36.1 pF, C2 1.24 pF, R3 10 kΩ, C3 3.32 pF, third pole 4.8 MHz) gave crossovers of 0.58 to 0.89 MHz and 56.9 to 60.7° when the third pole was taken as a separate 1/(1 + s R3 C3) behind the filter. The cell's network is not separate: below the third pole C3 sits in parallel with C2, so the filter's second pole falls from about 4 MHz to 1.3 MHz. Taken as one network, the same values gave 0.49 to 0.71 MHz and only 41.6 to 46.8° of phase margin.

## Cause

With C3 at 3.32 pF and C2 at 1.24 pF the capacitance on the filter's upper plate is 4.56 pF below 4.8 MHz, and C1/(C2 + C3) is about 8 in place of 30. The varactors move to vco_in in the fractional mode, so they are part of C3 and set its least value.

## Fix

C3 is kept small and R3 large. The cell draws 0.3 pF of C3, which with the varactors (0.7 to 1.05 pF over the corners) gives 1.0 to 1.35 pF, and R3 is 25 kΩ. C1 is 40 pF and C2 about 0.75 pF with the pump's drains. The zero resistor stays the integer one (38 kΩ drawn, 37.1 kΩ fitted at tt), so no switch sits in series with it, and the pump's fractional current is 0.6 of the integer current from the same V/R reference.

## Figures

Linear loop of `ventankpll/model.py` with the filter's transfer from the pump to vco_in in place of its impedance, a loop delay of 0.35 ns and the detector's half-cycle sampling, Kvco 58 MHz/V at R = 15.6 and 97 MHz/V at R = 16.4, N = 2R. The cell's values are those fitted to an AC run of the lpf cell at tt with 0.9 pF on vco_in (R 37.1 kΩ, C1 40.1 pF, C2 0.674 pF, R3 24.4 kΩ, C3 1.19 pF), with 0.07 pF of pump drains added to C2.

| Pump | C3 with varactors | Crossover, R = 15.6 and 16.4 | Phase margin |
|---|---|---|---|
| 59.7 µA | 1.19 pF | 0.602, 0.897 MHz | 58.5°, 52.3° |
| 59.7 µA | 1.0 pF | 0.611, 0.918 MHz | 60.5°, 54.8° |
| 59.7 µA | 1.33 pF | 0.596, 0.881 MHz | 57.1°, 50.7° |

The network keeps more of the modulator's noise than the separate pole: at 30 MHz its open-loop gain at R = 15.6 is about 1.6 times that of the first set taken with a separate pole, so the fractional jitter estimate must use the network.
