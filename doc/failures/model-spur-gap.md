# Reference spur of the model against the transistor lock run

The model bench gives the reference spur from the settled lock cycle of the edge-by-edge model, and the loop bench gives the same figure from the 100 MHz component of vctrl over the last ten cycles of the transistor lock run. In the CI run of commit aa2559b they differ by about 80 dB at ss_hot: −147.7 dBc from the model and −68.0 dBc from the transistors (1.005 mV of ripple at 100 MHz, Kvco 79.5 MHz/V).

## Cause

The two figures do not see the same loop state. The transistor run ends 100 cycles after a 0.6 ns start step with the phase error still at 64.7 ps and vctrl 16 mV from the lock voltage, so each of its last cycles carries a pump pulse of tens of picoseconds on top of the reset overlap, and the ripple is that of a loop still settling. The model's cycle is taken after its phase error has stopped moving, where only the overlap, the measured up and down mismatch and the leakage act, and these nearly cancel. The cause above is inferred from these figures and was not tested by a longer transistor run.

## Fix

Not made yet. A transistor figure that can be set beside the model's needs the last cycles of a run that has settled to its static phase error, which is the tail of the two-run scheme (ten transistor cycles started in lock). Until then the transistor figure is printed as `spur_dbc_transistor` and only the model's figure is judged against the row ref_spur.
