# Reference spur of the model against the settling run

The model bench gives the reference spur from the settled lock cycle of the edge-by-edge model. The loop bench gives the transistor figure from the 100 MHz component of vctrl over the last ten cycles of its settling run, where the detector, pump, filter and bias are the corner's transistors and only the oscillator and dividers are behavioural, and it prints the model's figure from the same cycles beside it. In the runs `signoff sim signoff/ventankpll.toml loop --corner CORNER` of the working tree of 2026-12-22 they differ by more than 6 dB at every corner held.

| Corner | Settled phase error, settling run | Ripple at 100 MHz | Transistor spur | Model spur | Gap |
|---|---|---|---|---|---|
| tt | 22.1 ps | 0.094 mV | −88.5 dBc | −118.4 dBc | 30.0 dB |
| ss_hot | 41.2 ps | 0.113 mV | −87.1 dBc | −93.6 dBc | 6.5 dB |
| ff_cold | 14.3 ps | 0.297 mV | −78.2 dBc | −136.4 dBc | 58.2 dB |

Both figures are far below the −45 dBc limit, which the model's figure is judged against.

## Cause

The settling run settles with 14 to 41 ps of phase error at the detector's inputs (its last ten cycles move by at most 1.3 ps, so the run has settled). Each cycle the pump then drives one direction alone for about that long and takes the charge back, in the other direction, during the reset overlap. The two charges are apart in time, so vctrl carries a 100 MHz pulse (+1.6 mV and −0.8 mV within 0.6 ns at tt). The model's loop balances at 0.06 ps at tt, because its pump is described by DC sweeps of the up, down and overlapping currents and its detector by one delay for both inputs, so it lacks the switching mismatch and the path skew that set the transistors' static error (28.2 ps at tt on the pump bench, CI run of commit aa2559b). The earlier gap of about 80 dB came from a transistor run that had not settled, which the settling run now does. This cause is inferred from the figures above and was not tested by a run.

## Fix

Not made. The model would need the pump's charge per cycle against phase offset from the pump bench, rather than DC currents, to place its balance where the transistors do. Until then the transistor figure is printed as `spur_dbc_transistor` beside `spur_dbc_model`, and only the model bench's figure is judged against the row ref_spur.
