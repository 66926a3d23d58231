# Loop bench over 30 CPU minutes a corner

In the CI run of commit aa2559b the loop bench took 42.0, 36.0 and 44.6 CPU minutes at tt, ss_hot and ff_cold, of which the transistor lock run (the whole `pll_core`, 100 reference cycles at a 6.25 ps step limit) took 31.5, 26.0 and 32.8. The ss_hot run still moved at its end (64.7 ps), and its model agreement of 23.24 % missed the 20 % row.

## Fix

The bench now makes two runs in place of the long one.

- The settling run keeps the detector, pump, filter, bias, reference inverter and both buffers of `pll_core` on transistors, with their wire loads, and replaces the oscillator, coil, peak detector and dividers by `behavioural/osc_dividers.spice`. The stand-in integrates a quadratic tuning law fitted to three tank runs of the landed band around its lock voltage, delays the feedback by the divider delay of the block measurements, and drives the feedback net with a 250 ps edge (the transistor divider's edge is 253 ps at tt). It starts as the lock run did (preset, C1 preset to reach the lock voltage at release, reference 0.6 ns behind the feedback) and runs 250 reference cycles with a 500 ps step limit. The model with the plan's nominal parameters, started at the lock voltage 600 ps behind, comes within 1.5 ps of its final error by 200 cycles for Kvco of 60, 80 and 100 MHz/V.
- The transistor run takes the whole `pll_core` from the settling run's end state (band, C1, vctrl and phase error less 30 ps towards zero, so that a correction shows) for ten reference cycles after the first feedback edge, with trap and the 6.25 ps step limit. Pre-runs up to that edge set the filter's start voltages and clear the detector (see `loop-detector-start-state.md`).

## Runs

`signoff sim signoff/ventankpll.toml loop --corner CORNER -j 1`, working tree of 2026-12-22. The tt row is from a run in which the transistor run started with preset low, before the pre-runs of `loop-detector-start-state.md` were added. The ss_hot and ff_cold rows are from the bench as it now stands.

| Corner | Bench | Settling run | Transistor run | Settled error (drift over last ten cycles) | model_error_pct |
|---|---|---|---|---|---|
| tt | 13.4 min | 5.5 min | 4.7 min | 22.1 ps (−0.07 ps) | 3.91 % |
| ss_hot | 12.0 min | 4.4 min | 5.1 min | 41.2 ps (−1.28 ps) | 17.12 % |
| ff_cold | 13.6 min | 5.3 min | 5.1 min | 14.3 ps (+0.06 ps) | 3.48 % |

The transistor run's rows were met at all three corners in these runs. With the bench as it now stands, a tt run stopped after six pre-runs: its operating point came out with up set, preset was then held past the first feedback edge to clear it, and vctrl, held by preset until 8 ns before the edge it is judged at, stayed 21 mV above the settled 0.8433 V whatever its start voltage. Reaching the settled vctrl in that case is still open.
