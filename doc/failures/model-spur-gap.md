# Reference spur of the model against the settling run

The model bench gives the reference spur from the settled lock cycle of the edge-by-edge model. The loop bench gives the transistor figure from the 100 MHz component of vctrl over the last ten cycles of its settling run, where the detector, pump, filter and bias are the corner's transistors and only the oscillator and dividers are behavioural, and it prints the model's figure from the same cycles beside it. In the runs `signoff sim signoff/ventankpll.toml loop --corner CORNER` of the working tree of 2026-12-22 the two differed by more than 6 dB at every corner held.

| Corner | Settled phase error, settling run | Ripple at 100 MHz | Transistor spur | Model spur | Gap |
|---|---|---|---|---|---|
| tt | 22.1 ps | 0.094 mV | −88.5 dBc | −118.4 dBc | 30.0 dB |
| ss_hot | 41.2 ps | 0.113 mV | −87.1 dBc | −93.6 dBc | 6.5 dB |
| ff_cold | 14.3 ps | 0.297 mV | −78.2 dBc | −136.4 dBc | 58.2 dB |

## Cause

The pump does not deliver zero charge per cycle when ref and fb reach the detector together. In the detector deck of the model bench at tt, dn rises 59 ps before up (320 against 378 ps from the input edges), the net charge into vctrl falls to −3.45 fC during the pulse, and the pump's inner nodes return part of it within the next nanosecond, leaving −1.66 fC a cycle. The DC curves give 0.003 fC for the same pulse, because the replica amplifier matches the overlapping currents. The transistor loop therefore settles with up alone for long enough to return the charge, while the model balanced at 0.06 ps with almost no ripple.

The spur depends on the timing of the charge as well as on the balance. Net charge is zero at the balance, so for a pulse short against the period the 100 MHz component of the pump current is set by the first moment of the charge about the reference edge. At ff_cold the pulse sinks 4.7 fC and the recovery returns 3.1 fC over the following 3 ns, so the first moment at the balance is 1.36 fC ns, five times that of a single charge placed at the reset.

## Fix

The detector deck in `ventankpll/blocks.py` now holds its pump at the lock voltage of the band that the logic's search rule picks on the fitted tuning law, so it runs after the tank runs. The search on the bank's sum of single bits, which places the tank run with the dividers, picks one band lower at ss_hot, where that band's lock voltage is 1.138 V against the logic's 0.917 V. The deck saves the current of `vctrl_det`. After the five aligned cycles that give the detector delay and reset overlap, the feedback source moves 30 ps late for two more cycles. The charge and its first moment about the reference edge are integrated over each period centred on a reference edge. Straight lines against the measured offset through aligned cycles 2 to 4 and the second late cycle give the charge at zero offset, its slope, the offset at which it is zero (the balance) and the first moment there. The first late cycle is left out because the pump takes a cycle to settle to the new offset (0.07 fC at tt).

The model has two new parameters, `reset_charge`, added to vctrl at each reset, and `recovery_charge`, added `recovery_delay` (1 ns) later. Both are skipped under preset and default to zero, so older parameter files load unchanged. `measure_blocks` sets them so that the model's charge per cycle is zero at the measured balance and its first moment there equals the transistors'. The recovery delay only sets how the charge is split between the two.

| Figure of the detector deck | tt | ss_hot | ff_cold |
|---|---|---|---|
| Pump held at | 0.8543 V | 0.9168 V | 0.8643 V |
| Charge a cycle at zero offset | −1.660 fC | −1.623 fC | −1.644 fC |
| Slope against offset | 102.8 µA | 81.6 µA | 137.3 µA |
| Balance | 16.1 ps | 19.9 ps | 12.0 ps |
| First moment at the balance | 0.413 fC ns | −0.649 fC ns | 1.361 fC ns |
| reset_charge | −2.378 fC | −1.478 fC | −3.070 fC |
| recovery_charge | 0.809 fC | −0.068 fC | 1.613 fC |

The detector deck runs 16 ns longer, which added 4 to 6 s of CPU time to the block measurements at tt and ff_cold.

## Results

Model bench, `signoff sim signoff/ventankpll.toml model --corner CORNER -j 1`, at tt and ff_cold in the working tree of 2026-12-23 before and after the change, and at ss_hot after it in the copy described below:

| Figure | tt before | tt after | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|
| Ripple at 100 MHz | 0.073 µV | 95.1 µV | 120.4 µV | 0.086 µV | 321.3 µV |
| Reference spur | −150.58 dBc | −88.33 dBc | −86.48 dBc | −148.94 dBc | −77.51 dBc |
| Bandwidth | 1.8778 MHz | 1.8778 MHz | 1.7654 MHz | 2.0177 MHz | 2.0178 MHz |
| Phase margin | 59.15° | 59.15° | 59.43° | 57.69° | 57.69° |
| Jitter, estimate | 1.1589 ps | 1.1594 ps | 1.0447 ps | 1.2182 ps | 1.2153 ps |
| Lock time | 21.58 µs | 21.58 µs | 22.27 µs | 22.11 µs | 22.11 µs |
| Lock voltage | 0.8543 V | 0.8544 V | 0.9167 V | 0.8643 V | 0.8644 V |
| CPU time | 177 s | 184 s | 167 s | 182 s | 214 s |

The jitter moves by less than 0.003 ps. The ISF transient of the noise estimate gave a different dc term at tt (5.27 against 6.23 × 10⁹ rad/C) from a deck that differed only in its include paths, so part of that change is run to run. Two runs of the model bench at ff_cold that gave the same figures took 195 and 214 s, so the CPU times differ by up to 10 % from run to run.

Loop bench, `signoff sim signoff/ventankpll.toml loop --corner CORNER -j 1`, run in a copy of commit 15cf14b with this change, because the working tree's loop deck was being changed at the time:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Transistor spur (spur_dbc_transistor) | −88.37 dBc | −87.14 dBc | −78.21 dBc |
| Model spur, same cycles (spur_dbc_model) | −88.53 dBc | −85.15 dBc | −77.51 dBc |
| Gap | 0.16 dB | 1.99 dB | 0.70 dB |
| Ripple at 100 MHz, transistors | 0.095 mV | 0.113 mV | 0.297 mV |
| Settled phase error, settling run | 22.21 ps | 41.22 ps | 14.35 ps |
| Model's phase error at the same cycle | 16.25 ps | 22.29 ps | 11.97 ps |
| model_error_pct | 3.32 | 19.62 | 1.75 |
| CPU time of the bench | 758 and 1066 s | 828 s | 860 and 1133 s |

The runs at tt and ff_cold were made twice and gave the same figures, and their CPU times changed with the load of the machine. A first version carried `reset_charge` alone, chosen for the balance only. It gave −89.43 dBc at tt and −92.00 dBc at ff_cold on the model bench, and −89.39 dBc beside −88.37 dBc from the transistors on the loop bench at tt, so it closed the gap at tt but left 14 dB at ff_cold.

The settling run's static phase error stays above the model's, by 6.0 ps at tt, 18.9 ps at ss_hot and 2.4 ps at ff_cold, while the model settles within 2.4 ps of the detector deck's balance. The deck's feedback edge comes through a kit inverter, while the settling run's comes from the stand-in with a 250 ps edge. That this sets the difference is inferred and was not tested by a run.

At ss_hot model_error_pct rose from 17.12 in the CI run of commit 44e967c to 19.62, against its limit of 20. The largest difference falls in the first 20 cycles of the start step, where the transistors' error grows by 11 ps over the first two cycles before it falls and the model's falls at once. The model now also settles 22 ps above zero, towards the transistors' 41 ps, and that shift adds to the difference where the model already leads.

After these runs the tank decks of both the loop bench and the model's block measurements were given the lpf cell on vctrl (see `loop-tank-vctrl-load.md`). The loop bench at ss_hot in the working tree of 2026-12-23 with both changes gave −86.62 dBc from the transistors beside −84.66 dBc from the model (1.96 dB) and model_error_pct 19.11.
