# Fractional phase margin at the corners with high passives

Row frac_phase_margin (at least 50°) is taken at both ends of R, each in the band where the logic's fractional search lands and at the voltage where that band gives 2R times the reference. It is missed at ff_hot (46.78° at R = 16.4) and at ss_hot (49.72° at R = 16.4), the two corners with high resistors and capacitors, and met at the other three.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| frac_phase_margin_deg | 52.66 | 49.72 | 52.63 | 57.26 | 46.78 |
| margin at R = 15.6, deg | 54.63 | 51.22 | 54.63 | 58.09 | 48.75 |
| margin at R = 16.4, deg | 52.66 | 49.72 | 52.63 | 57.26 | 46.78 |
| band at R = 15.6 | 12 | 18 | 5 | 0 | 21 |
| band at R = 16.4 | 21 | 26 | 16 | 12 | 29 |
| crossover at R = 16.4, MHz | 0.8277 | 0.8660 | 0.8974 | 0.8352 | 0.8398 |
| Kvco at R = 16.4, MHz/V | 85.15 | 94.23 | 89.99 | 88.66 | 94.89 |
| R3, kOhm | 24.769 | 28.680 | 21.068 | 20.329 | 29.978 |
| C3, pF | 1.2282 | 1.1103 | 1.3190 | 1.0656 | 1.3008 |
| third pole, MHz | 5.231 | 4.998 | 5.727 | 7.347 | 4.082 |
| C1, pF | 40.081 | 45.110 | 35.345 | 35.347 | 45.105 |
| C2, pF | 0.6707 | 0.7513 | 0.5907 | 0.5893 | 0.7554 |

The figures are from `signoff sim signoff/ventankpll.toml model --corner C -j 1` at each corner on commit 9110905, one run a corner.

## Cause

The third pole is R3 with C3, and C3 is the cell's 0.3 pF with the core's varactors on vco_in. R3 is largest at the corners with high passives (30.0 kΩ at ff_hot and 28.7 kΩ at ss_hot, against 20.3 kΩ at ss_cold), so the third pole falls to 4.1 MHz at ff_hot and 5.0 MHz at ss_hot, while the crossover at R = 16.4 stays between 0.83 and 0.90 MHz at every corner. C1 and C2 are also at their largest there, which brings the filter's zero and second pole down with the third pole. The filter's second pole, set by C2 (0.755 pF against C1 45.1 pF at ff_hot, a ratio of 60 where the plan has about 30), lies close to the third at about 4.5 MHz, so the two together take about 20° at the crossover at ff_hot. This is the loss that `frac-third-pole-loading.md` foresaw at the largest varactor load (49.6° at R = 16.4 in the filter's own estimate at tt).

## Fix

The fractional third pole's resistor R3 was shortened, which raises the third pole away from the filter's second pole. R3 is bypassed by a pass gate of about 0.9 kΩ in the integer mode, so the integer filter is unchanged to within the pass gate's share (phase_margin moved by at most 0.03°). Each attempt was run with `signoff sim signoff/ventankpll.toml model --corner C -j 1`, one run a corner, at the two corners that missed.

| Attempt | R3 drawn | R3 at ss_hot, ff_hot | frac_phase_margin ss_hot, ff_hot (deg) | frac_jitter ss_hot, ff_hot (ps) | frac_spur ss_hot, ff_hot (dBc) |
|---|---|---|---|---|---|
| 1, none (CI run of dfe59c9) | 78.5 squares | 28.7, 30.0 kΩ | 49.72, 46.78 | 1.9772, 2.0263 | −56.16, −56.78 |
| 2 (branch lpf-r3, from commit 1e35d69) | 47 squares | 17.2, 18.1 kΩ | 52.64, 49.95 | 1.9970, 2.0311 | −56.13, −56.56 |
| 3 (branch lpf-r3b, from commit 1e35d69) | 31 squares | 11.4, 12.0 kΩ | 54.23, 51.70 | 2.0161, 2.0416 | −55.96, −56.52 |

Attempt 2 left ff_hot 0.05° short. Attempt 3 is taken into the cell (commit 4160c44). Its third pole lies at 13.0 MHz at tt and 10.2 MHz at ff_hot. The modulator's noise through the wider filter raises frac_jitter by about 2 %, and that row is missed by far more for the pump's flicker noise (`frac-pump-noise.md`). The model bench of `make delivered` on commit 4160c44 (`signoff sim signoff/ventankpll.toml model --corner tt,ss_hot,ff_cold,ss_cold,ff_hot -j 5`) gives frac_phase_margin 57.00, 54.23, 56.98, 60.80 and 51.70° at tt, ss_hot, ff_cold, ss_cold and ff_hot, and frac_jitter 1.9691, 2.0161, 2.2110, 2.0566 and 2.0416 ps. The third pole now filters less of the offset current's ripple at 100 MHz, so frac_spur, still met, rose to −54.09, −55.96, −50.29, −49.09 and −56.52 dBc (−57.11 to −55.56 before), the reference line at 100 MHz being the largest at tt, ff_cold and ss_cold. The least margin of that row is now 4.1 dB, at ss_cold.

## Status

Met at every corner in the model bench runs of commit 4160c44. The row has left `signoff/pending`. No whole CI run was made on that commit.
