# Oscillator figures taken at an amp code the trim never lands on

The bank, drift, core, model, loop and hold benches ran the oscillator at amp code 8. The model bench took the trim's landing from that one run: it scaled the code-8 amplitude with the tail's unit count and compared it with a fixed 1.0 V, which gave code 3 at tt. The band search with `pll_ctrl` on transistors through d_cosim (`doc/modes.md`) showed the trim landing on code 1 instead, and at a lower code every band runs faster (band 20 at 3.2321 GHz at code 3 against 3.2003 GHz at code 8). Every signed-off range, drift, loop and noise figure therefore described an amplitude and often a band where the chip never sits.

## Cause

The code 8 stood as a default in three places (`DEFAULT_AMP` in the block measurements, `amp=8` in the noise sources and `--amp` in the loop bench), so a bench could run at a code that it had not found. The amplitude does not follow the tail's unit count: at tt it is 1.417 V at code 7 and 1.042 V at code 1, where the unit count falls by almost half, and the detector trips at its own level (1.004 V in the peak bench at tt), not at 1.0 V.

## Fix

`ventankpll/trim.py` makes the binary search of `pll_amp_trim` (start at 7, code 15 only after every lower code has failed) on transistor runs. Each step runs the tank under preset at band 16 with vctrl held at the bias cell's vmid and the gate filter bypassed, takes the settled amplitude, frequency and common mode, and runs the peak detector on a tone of those. A detector run ends once amp_ok has risen and held for 10 ns. A code whose held peak has settled at least 5 mV below the replica after 60 ns is judged low, and any other code runs for the logic's whole 300 ns step. Judging the detector on the oscillating tank itself would have made every step up to 300 ns of the whole tank, because the detector's comparator takes 6 to 50 ns to answer and longer close to the trip. No default code is left in the library. Every bench that depends on the operating point calls the search at its own corner and prints `amp_code`, and the model bench stops if the logic's start-up trims to another code than the block measurements used.

## Runs

The search lands on codes 1, 4, 0, 0 and 5 at tt, ss_hot, ff_cold, ss_cold and ff_hot. At tt it tries 7, 3, 1 and 0 and keeps 1, the same trials and result as the real logic on transistors in `doc/modes.md`. The model bench at the landed codes (`signoff sim signoff/ventankpll.toml model --corner tt` and `--corner ss_hot,ff_cold,ss_cold,ff_hot -j 2`, working tree of 2026-12-24) gave:

| Corner | Amp code | Band | Lock voltage, V | Kvco, MHz/V | Bandwidth, MHz | Phase margin, deg | Jitter, ps | Lock time, µs |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 17 | 0.882 | 77.0 | 2.145 | 58.91 | 0.500 | 22.18 |
| ss_hot | 4 | 22 | 1.085 | 87.5 | 2.308 | 56.23 | 0.741 | 21.68 |
| ff_cold | 0 | 11 | 0.775 | 79.6 | 2.289 | 58.90 | 0.445 | 22.62 |
| ss_cold | 0 | 6 | 0.841 | 83.5 | 2.049 | 58.49 | 0.411 | 21.48 |
| ff_hot | 5 | 25 | 1.011 | 87.7 | 2.335 | 55.98 | 0.643 | 21.87 |

Against code 8 the bands moved down by three to four codes, because the tank runs faster at the lower amplitude, and every model row still holds. The tuning law fits its eleven points within 0.8 to 3.3 MHz (0.3 MHz at code 8 at tt), inside the 5 MHz that the block measurements allow. At ss_cold the tail sits in triode at code 0, so its pushing falls to −0.8 MHz/mA and its share of the jitter to 0.04 ps.
