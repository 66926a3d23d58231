# Drift margins at the landed amp codes

With the drift bench calibrating at the code that the trim lands on at each end of the temperature range, drift_warm fell to 0.021 V at ff_cold and drift_cool to 0.026 V at ss_hot and 0.027 V at ff_hot, against 0.035 V at the least at amp code 8. The rows still held, but the design target for them is 0.05 V (`benches/trimmed.py drift` through `signoff sim signoff/ventankpll.toml drift` at the five corners, working tree of 2026-12-24 before the fix below).

## Causes

- The trim's pass gates. Each pass gate of the tail trim has its gate at vdda, and at ss and −40 °C both of its ends sit near the tail's gate line, about 0.85 V, so it barely conducts. The tail's swing at twice the oscillation frequency reaches the trim gates through the trim units' gate-drain capacitance, and a pass gate that conducts harder below the gate line than above it pumps the trim gate up. With the old 1 µm pass gates the trim gate stood 19.2 mV above the gate line at −40 °C and 3.8 mV at 125 °C (ss_hot, band 22, 0.9 V, code 8), and the extra tail current at cold slowed the cold tank by about 4 MHz, which hid part of its drift. The wider pass gates of the tail-noise change (5.3 and 0.05 mV) removed that, and drift_cool at ss_hot fell from 0.116 to 0.033 V. Putting the narrow pass gates back in the extraction gave 0.085 V against 0.032 V at code 8, and 0.073 against 0.026 V at the landed codes.
- The landed codes drift more. At lower codes the tank's common mode rises more with temperature (133 mV at code 0 against 95 mV at code 8 at ff_cold), and the tank's drift from −40 to 125 °C grew from −24.8 to −29.1 MHz at tt and from −19.4 to −26.2 MHz at ff_cold.
- vmid follows the resistor corner more than the tank does. vmid is a vdda divider plus a current that rises with temperature through the divider's Thevenin resistance, and at the high-resistor corners its slope was 1.8 mV/°C against 2.2 mV/°C at tt, while the tank's voltage shift over the range is 0.30 to 0.38 V at every corner.

## Fix

Attempt 1 held: the vmid divider of the bias cell went from R5 = 280.5 µm and R6 = 67.2 µm to 598 µm and 76.4 µm (res_high_po, 0.35 µm wide). The room-temperature vmid moves by −8 mV at tt, and the larger Thevenin resistance gives the temperature-rising current a larger share, so vmid's slope rises to 2.7 mV/°C at tt. The narrow pass gates were not put back, because they carried the tail's flicker noise (`doc/failures/vco-tail-flicker.md`).

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Amp code at −40 °C and at 125 °C | 1, 2 | 3, 4 | 0, 1 | 0, 0 | 4, 5 |
| drift_warm before, V | 0.0540 | 0.1340 | 0.0211 | 0.0643 | 0.1348 |
| drift_cool before, V | 0.1243 | 0.0264 | 0.1964 | 0.2586 | 0.0274 |
| drift_warm after, V | 0.0966 | 0.1799 | 0.0566 | 0.0860 | 0.1759 |
| drift_cool after, V | 0.1712 | 0.0559 | 0.1198 | 0.2526 | 0.0550 |

The figures after the fix are from `signoff sim signoff/ventankpll.toml drift --corner tt,ss_hot,ff_cold,ss_cold,ff_hot -j 2` on the working tree of 2026-12-24 with the new divider. bias_settling stayed at 0.30 to 0.42 µs at the five corners (`signoff sim` of the bias bench on the same tree). The model, loop and hold benches preset and search at vmid, so their landed lock voltages moved by a few mV; the CI run that the README's table names holds their rows on the new divider.
