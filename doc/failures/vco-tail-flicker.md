# Tail flicker noise of the oscillator

The tail of vco_core copies ib through xmd and xmx and the PMOS mirror xmpx and xmpy into the diode xmdt, whose gate line drove the 15 fixed tail units and, through the pass gates xmg0 to xmg3, the trim units. The flicker noise of xmdt (W = 10, L = 0.25) and of the mirrors before it reached the tail multiplied by the unit ratio, up to 31 at amp code 8. It set the jitter estimate at every corner.

## Cause

In the model bench at tt on the cell of commit cddda86 (`signoff sim signoff/ventankpll.toml model --corner tt -j 1`, working tree of 23 December 2026) the tail gave 1.090 of 1.165 ps. Its current noise was 4692, 1796 and 728 pA/√Hz at 10 kHz, 100 kHz and 1 MHz, of which xmdt gave 4191, 1597 and 617, xmd and xmx about 1300, 498 and 198 each, and the tail units' own flicker 459 and 474 at 10 kHz. With the loop's 1.86 MHz bandwidth and its zero near 340 kHz, the tail's share grows evenly per decade from 300 kHz to 2 MHz; 0.83 of the 1.09 ps lies below 1 MHz.

## Fix

An RC filter sits between the diode node nbias and the tail gate line ngate, which feeds the fixed units and every pass gate. A switch shorts the resistor while the logic trims the amplitude.

| Device | Size | Role |
|---|---|---|
| xrt | res_high_po_0p35, L = 1000 µm, 1.11 MΩ at tt | series resistor, nbias to ngate |
| xct | cap_mim_m3_1, 5 of 30 × 30 µm, 9.1 pF | ngate to vss |
| xmtb | nfet_01v8, W = 8, L = 0.15 | bypass, gate on port settle |
| xmg2, xmg3 | W = 2 and 4 µm (was 1) | pass gates of the 8 and 16 unit trims |

The corner is 16 kHz. Above it the resistor's own noise at the gate falls as 1/(R C²), so both were made large. The new port `settle` is the last port of vco_core. `pll_core` drives it from `preset`, which is high in BIAS, AMP and BAND and in band hold's preset. Tank, noise and ISF decks tie it low (filter in, as in lock), and the vco bench ties it high, as in start-up and trim.

| Figure | Value |
|---|---|
| Amp step (code 4 to 5, tank held at 0.9 V), error 50 ns after | 0.49 % at tt, 12.7 % at ss_cold |
| Same, 200 ns after | 0.001 % at tt, 0.32 % at ss_cold |
| Tail current step when settle falls | −7.9 µA (−0.48 %) at tt, −4.2 µA (−0.32 %) at ss_cold |
| ngate drop from off pass-gate leakage, ff_hot, code 0 | 1.05 mV, −1.1 % of tail current |
| Start-up from zero ib, vco bench (tt) | 88 ns, against 15.8 ns without the filter |

The step and leakage figures come from plain ngspice runs of vco_core alone (tank nodes held by sources, amp0 rising at 300 ns and settle falling at 600 ns, and an operating point at ff_hot), working tree of 23 December 2026. Those decks were not kept. The start-up is limited by the 100 µA diode current charging 9.1 pF, well inside the 100 reference cycles of BIAS, and the vco bench's start-up run was lengthened from 30 to 150 ns to hold it.

Two hazards met on the way:
- The body of res_xhigh_po is a voltage-dependent resistor, which ngspice's `.noise` leaves silent, so the first attempt's figure lacked the resistor's noise. res_high_po is modelled with noise.
- The bypass switch passes 0.79 to 0.84 V with only the supply on its gate, and body effect leaves it little overdrive at ss_cold. At W = 2 the step was still 6.9 % off 200 ns after at ss_cold.

## Attempts

Model bench at tt unless named. Attempts 1 and 2 used the tail noise at the balanced mid point, attempts 3 and 4 the average over the cycle's held points (`doc/failures/noise-ss-cold-tail.md`).

| Attempt | Change | Tail | Total jitter | Notes |
|---|---|---|---|---|
| 0 | cell of cddda86 | 1.090 ps | 1.165 ps | mid point |
| 1 | res_xhigh_po L = 200 (1.14 MΩ), 9.1 pF, xmtb W = 2 | 0.215 ps | 0.465 ps | resistor silent in `.noise` |
| 2 | res_high_po L = 1000 (1.11 MΩ) | 0.244 ps | 0.479 ps | vco bench start-up run found no oscillation in 30 ns |
| 3 | xmtb W = 8, start-up run 150 ns, averaged tail noise | 0.345 ps | 0.538 ps | pass gate xmg3 gave 416 of 432 pA/√Hz at 1 MHz at ss_cold |
| 4 | xmg2, xmg3 W = 2 and 4 | 0.290 ps | 0.504 ps | final |

Attempt 2 at tt: range 2.8957 to 3.4614 GHz, overlap 50.05 MHz, drift margins 0.1975 and 0.2206 V. Attempt 3 at five corners:

| Corner | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Tail | 0.345 | 0.333 | 0.288 | 0.345 | 0.295 ps |
| Total | 0.538 | 0.675 | 0.420 | 0.512 | 0.619 ps |

## Results

Model bench at every corner on commit 1061ad8's measurement, for the cell of cddda86 (with an unused settle port) and the final cell, `signoff sim signoff/ventankpll.toml model --corner CORNER -j 1`, working tree of 23 December 2026. Jitter in ps, noise in pA/√Hz.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Tail, before | 1.494 | 1.230 | 1.430 | 0.667 | 1.203 |
| Tail, final | 0.290 | 0.254 | 0.278 | 0.237 | 0.251 |
| Total, before | 1.550 | 1.363 | 1.462 | 0.768 | 1.322 |
| Total, final | 0.504 | 0.641 | 0.402 | 0.440 | 0.600 |
| Pump, final | 0.373 | 0.553 | 0.243 | 0.335 | 0.498 |
| Pairs, final | 0.050 | 0.069 | 0.047 | 0.042 | 0.076 |
| Coil, final | 0.030 | 0.044 | 0.023 | 0.029 | 0.045 |
| Tail pushing, final (MHz/mA) | −22.44 | −21.73 | −18.05 | −15.51 | −22.41 |
| Tail noise at 10 kHz, before and final | 6441, 6628 | 4822, 4900 | 8159, 8441 | 4599, 5006 | 5519, 5525 |
| Tail noise at 1 MHz, before and final | 999, 171 | 793, 137 | 1227, 212 | 804, 191 | 893, 149 |
| Band, amp code, final | 20, 4 | 25, 7 | 15, 3 | 8, 4 | 27, 7 |

Below the corner the resistor's noise keeps the 10 kHz figure where it was. Note that the averaged measurement alone, on the old cell, gives 1.550 ps at tt, over the specification's 1.5 ps.

Block benches on the final cell, `signoff sim signoff/ventankpll.toml bank|vco|drift --corner CORNER -j 1`, same working tree:

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| range_low (GHz) | 2.8958 | 2.7713 | 3.0174 | 3.0859 | 2.7303 |
| range_high (GHz) | 3.4619 | 3.3592 | 3.5564 | 3.6424 | 3.3201 |
| band_overlap (MHz) | 50.12 | 40.52 | 56.12 | 53.30 | 51.53 |
| overlap_target (MHz) | 22.40 | 12.16 | 29.11 | 25.99 | 23.35 |
| amplitude_reach | 5 | 8 | 3 | 5 | 9 |
| drift_warm (V) | 0.185 | 0.192 | 0.187 | 0.108 | 0.274 |
| drift_cool (V) | 0.208 | 0.033 | 0.093 | 0.239 | 0.119 |
| Start-up (ns) | 88 | 111 | 65 | 56 | 105 |

The drift margin after cooling at ss_hot fell from 0.116 V (CI run of 68699bc) to 0.033 V, and from 0.114 V in attempt 3. Its cause was not isolated.
