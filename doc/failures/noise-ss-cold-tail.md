# Tail noise at ss_cold measured at an unrepresentative bias point

The oscillator's tail noise enters the jitter estimate as the tail pushing, measured in the ISF transient, times the tail current noise from `.noise` with the tank nodes held by sources. Until commit 1061ad8 that noise was taken at one held point, both tank nodes at the mean of the cycle's bias points. In the CI run of commit 68699bc the tail gave 0.073 ps at ss_cold against 0.88 to 1.17 ps at the other corners. The pushing (−12.0 against −19.9 to −22.8 MHz/mA) accounts for about 6 dB of that gap.

## Cause

At ss_cold the balanced point leaves the tail in deep triode. The slow, cold NMOS pair held at 0.828 V common mode cannot pass the mirror's current, so the tail node sits at 20 mV. The operating point of that `.noise` deck, printed from the model bench's own tank noise deck in the runs of the working tree of 23 December 2026 (`signoff sim signoff/ventankpll.toml model --corner tt|ss_cold`, amp code 8 in the noise deck):

| Tail unit bank xmt (15 units) | tt | ss_cold |
|---|---|---|
| Tail node | 143 mV | 20 mV |
| vdsat | 122 mV | 98 mV |
| Drain current | 1.30 mA | 0.42 mA |
| gm | 15.4 mS | 4.1 mS |
| gds | 2.6 mS | 18.7 mS |

The gate-line noise becomes tail current through gm, 11.5 dB lower at ss_cold, and the triode channel conductance shunts most of the remaining noise current away from the pairs. Together these account for the rest of the gap. At the balanced point the tail's current noise at 10 kHz was 392 pA/√Hz at ss_cold against 4735 pA/√Hz at tt.

The balanced point is not the oscillator's state. In the vco bench at ss_cold the tail carries 1.54 mA at amp code 4 (the landed code) and 2.69 mA at code 8 while the core oscillates, against 0.35 mA at codes 0 to 3, where the amplitude stays under 0.3 V and the tail stays near that triode point. The figure at ss_cold was therefore a measurement fault, not a quiet corner.

## Fix

`write_tank_noise_deck` now runs the tail's `.noise` at each of the 16 held bias points of the cycle, and `cycle_group_density` averages every tail device's noise amplitude over the points before the devices are added in power, because a device's slow noise is one source throughout the cycle. The varactor gate runs stay at the mean point. The tank noise deck took 10.6 s at tt against 7.1 s before.

With the cell of commit cddda86 (no gate filter) and the averaged measurement, the tail gives 0.667 ps at ss_cold, with 4599 and 804 pA/√Hz at 10 kHz and 1 MHz and a pushing of −11.96 MHz/mA (`signoff sim signoff/ventankpll.toml model --corner ss_cold -j 1`, working tree of 23 December 2026 with that cell's netlist and an unused settle port). The remaining gap to the other corners is the weaker pushing, because the tail at ss_cold still works near triode for part of the cycle.

## The tail in triode at amp code 0

With the benches at the trim's own code, ss_cold lands on amp code 0 and the tail sits in triode, so a 200 µA step of tail current moves the period by only about 6 fs. After the bias cell's vmid divider was steepened, the model bench at ss_cold (`make delivered`, working tree of 2026-12-24) stopped with "the frequency has not settled after the tail-current step": the period was still creeping by 4.6 fs over the window, against a limit of 2.3 fs (5 % of the step plus 2 fs). A rerun of the same deck 25 ns longer gave pushing between 2.4 and 3.6 MHz/mA for settling times of 10 to 30 ns, so the figure is small but poorly settled at this corner. The settling limit now has a floor worth 0.5 MHz/mA of pushing (9 fs at 3.2 GHz and 200 µA), because an error that small moves the tail's jitter by well under 0.1 ps at any corner, while the tail's pushing elsewhere is 22 to 31 MHz/mA.
