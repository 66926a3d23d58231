# Oscillator that did not start from rest at ss_cold

At ss_cold (ss, 1.71 V, −40 °C) the drawn core did not start from rest at any amp code. The trim never saw `amp_ok`, ended at code 15 with a fail, and the sequencer went to FAIL with `pd` and `cal_fail`, so the PLL gave no clock there. The start bench (`benches/start.py`, rows start_conductance and start_amplitude), run by `signoff sim signoff/ventankpll.toml start --corner tt,ss_hot,ff_cold,ss_cold,ff_hot` on the working tree of 2026-12-26 that added it, showed it:

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Least net negative conductance over amp codes 0 to 15, mS | 4.42 | 2.54 | 6.79 | −0.266 | 2.48 |
| Reset-code amplitude from rest over the kicked start's | 0.997 | 1.001 | 0.999 | 3.8e-8 | 1.004 |

## Cause

At ss, 1.71 V and −40 °C the standard-threshold devices of the complementary stack need nearly the whole supply at the balanced point. In the preset operating point at code 8 the NMOS pair sat at 0.755 V of gate voltage against a threshold of 0.81 V, the PMOS at 0.948 V against 0.915 V, and the tail node at 6.5 mV with the tail units in deep triode, so the tail trim could not raise the current. The pairs' negative conductance fell short of the tank's loss by 0.18 mS at code 8 and 0.27 mS at code 0, where the coil alone loses 2.35 mS at 3.3 GHz.

Every oscillator bench had started the tank from an initial condition or a 2 mA kick, above this core's hard-start threshold, and the earlier note on the drawn core's start at ss_cold (`vco-start-ss-cold-extracted.md`) judged its last attempt on such a run. So the delivered tables, the SystemVerilog view and the datasheet described a tank at ss_cold that the chip would never reach.

## Choice of the fix

The threshold sum had to come down without more MOS capacitance, because the tank's frequency drift with temperature binds rows drift_warm and drift_cool, and the earlier wider-pair attempts broke drift_cool. The candidates were first tried on copies of the extraction with the pair devices edited, with the conductance from the start bench's ac deck and the drift from `signoff sim signoff/ventankpll.toml drift` at the five corners.

| Pair NMOS (24 fingers of 2.8 µm each side) | Conductance at ss_cold, code 0, mS | Least drift_warm, V | Least drift_cool, V |
|---|---|---|---|
| standard, l = 0.15 (the drawn core) | −0.27 | 0.057 | 0.055 |
| all low-threshold, l = 0.15 | 1.50 | −0.028 | −0.029 |
| all low-threshold, l = 0.15, 2.0 µm fingers | 0.90 | −0.004 | 0.008 |
| all low-threshold, l = 0.18 | 1.62 | 0.017 | 0.002 |
| all low-threshold, l = 0.20 | 1.69 | 0.001 | −0.004 |
| 6 low-threshold, l = 0.15 | 0.36 | 0.034 | 0.037 |
| 8 low-threshold, l = 0.15 | 0.52 | 0.026 | 0.024 |
| 12 low-threshold, l = 0.15 | 0.80 | 0.013 | 0.012 |
| 12 low-threshold, l = 0.18 | 0.86 | 0.042 | 0.027 |

A low-threshold PMOS needs l = 0.35, and at 60 µm it moved the tank's common mode so far with temperature that drift_warm fell to −0.051 V and drift_cool to −0.058 V. At l = 0.18 the low-threshold NMOS gives the same start-up current as at l = 0.15 (its threshold at ss_cold is 0.686 V at both), but the tank drifts less with temperature (−28.7 against −30.7 MHz from −40 to 125 °C at tt, amp code 4, band 16, all fingers low-threshold).

## Fix

Attempt 1 holds. The outer segment of each NMOS row is drawn as `nfet_01v8_lvt` at l = 0.18, so each pair device has 12 low-threshold fingers and 12 standard ones, one low-threshold segment in each row. The PMOS pair, the finger widths, the tail and the bank are unchanged. The drawn core has an LVS match, no DRC error in the kit's KLayout deck, and in Magic only the licon.16 tool row. Its area did not change.

`signoff sim signoff/ventankpll.toml start bank vco drift --corner tt,ss_hot,ff_cold,ss_cold,ff_hot` and `signoff sim signoff/vco_core.toml core` at the five corners on commit 4376c78:

| Row | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| start_conductance, mS | 4.77 | 2.76 | 7.04 | 0.858 | 2.64 |
| start_amplitude | 0.998 | 1.001 | 1.001 | 1.004 | 1.004 |
| Rise from the 20 fC seed to 90 % of the amplitude, ns | 2.3 | 3.0 | 1.6 | 7.7 | 3.1 |
| amplitude_reach | 3 | 4 | 2 | 2 | 6 |
| drift_warm, V | 0.075 | 0.159 | 0.042 | 0.058 | 0.157 |
| drift_cool, V | 0.156 | 0.027 | 0.141 | 0.283 | 0.038 |
| range_low, range_high, GHz | 2.919, 3.508 | 2.802, 3.393 | 3.035, 3.601 | 3.085, 3.680 | 2.758, 3.335 |
| core_top, GHz | 3.508 | 3.393 | 3.601 | 3.680 | 3.335 |

The least conductance is at code 0 at every corner, and ss_cold lands there. At ss_cold the envelope then grows with a time constant of about 3 ns (2C/G with the 1.24 pF that resonates the 2 nH coil at 3.2 GHz), and reaches its amplitude within 20 ns of a noise-sized seed. The drift margins fell from 0.055 to 0.027 V (ss_hot) on the cool side and from 0.057 to 0.042 V (ff_cold) on the warm side, which is the price of the lower threshold.
