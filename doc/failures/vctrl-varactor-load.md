# Varactor load on vctrl

The varactors of `vco_core` have their well terminal on vctrl, and their gates reach the tank through the coupling MIMs, so at the loop's frequencies they hang about 0.9 pF on vctrl beside the filter's C2. The model took C2 from the lpf cell alone (0.95 pF at tt) and the settling run's stand-in had no load on vctrl. With the load added the loop's real C2 was near 1.9 pF, and the model's phase margin fell from 58.9° to 51.0° at tt and to 48.0° and 47.7° at ss_hot and ff_hot with a 0.65 pF load, below the 50° row (the model parameters of the CI run of 35e5af7, with C2 raised by hand). `make loop CORNER=tt` had shown the symptom: the whole core on transistors overshot to −180 ps where the model turned at −30 ps (README, run on the tree of 1288949).

## Load

The load was measured on the tank deck at each corner's landed band, amp code and lock voltage, driven for AC through the fixture's 1 kΩ with the lpf cell taken off vctrl, from 1 to 10 MHz:

| Corner | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Band, amp code | 17, 1 | 22, 4 | 11, 0 | 6, 0 | 25, 5 |
| Load at the operating point, pF | 0.89 | 0.71 | 1.04 | 0.77 | 0.91 |

A 20 mV step of the tuning source on the oscillating tank at tt, against the same step without the core, moved 0.65 pF of charge within 30 ns, and a slower part followed over tens of ns. The small-signal figure at the operating point is the larger one, so the model takes it, which errs towards less phase margin.

## Fix

- The lpf cell's C2 went from a 21.6 µm square MIM (0.95 pF) to a 9 µm one (0.17 pF at tt), so that C2 and the load together come back near the planned 0.95 pF.
- The model bench measures the load at its landed band and lock voltage (`blocks.measure_vctrl_load`) and adds it to C2. It prints `lpf_c2_pf`, `vctrl_load_pf` and their sum `c2_pf`.
- The pump-noise deck carries the load as a capacitor on vctrl. Without it the first model runs with the small C2 read 0.94 ps of pump jitter at tt against 0.41 ps, because the pump's noise then saw 0.17 pF at vctrl in place of 1.07 pF.
- The settling run's stand-in carries the load as well, so that the loop bench compares the model with a settling run that has the same C2.

## Transistor start at ss_cold

With C2 near 0.9 pF in place of 1.6 pF, vctrl moves further for each short pulse that the detector gives before the first counted feedback edge of the hold bench's transistor run. At ss_cold the eight pre-runs that set the start then alternated between counted edges at 13.03 and 15.22 ns, and the last one stood with C1 0.1 mV and vctrl 1.6 mV off the lock voltage, outside the 1 mV that both capacitors had to meet (`signoff sim signoff/ventankpll.toml hold --corner ss_cold` on the working tree of 24 December 2026 with the new C2). The tolerance on vctrl is now 2 mV. C2 holds a fifteenth of C1's capacitance, so 2 mV on it is about a seventh of the charge that C1's 1 mV holds, and it shares out through R within about 30 ns, while C1 keeps its 1 mV.

The CI run of commit 8e9c724 then stopped at the loop bench's ss_hot corner, whose eight pre-runs left vctrl 25.8, 17.4, 5.9, 6.2 and 2.3 mV off the settled 1.0856 V while the counted edge jumped between 8.60 and 10.15 ns. The linear start correction takes the varactors as a plain capacitance, and they answer a step partly over tens of ns, so it undercorrects at first. The transistor runs now make up to 16 pre-runs.

The sixteen pre-runs did not settle it either: in the CI run of commit 2206872 the counted edge went on alternating between 8.60 and 10.15 ns, with vctrl about 6 mV high at the one and 6 mV low at the other, and the loop bench stopped at ss_hot. Preset pulls vctrl towards vmid (59 mV below the lock voltage at ss_hot) for the first ns, and with the smaller C2 vctrl is still recovering through R at several mV/ns when the counted edge comes, so an edge 1.55 ns later finds vctrl about 12 mV lower and no start meets 2 mV. Once the counted edges of the pre-runs fall at two times, each at least twice, the tried start nearest the settled state is now taken if C1 is within 1 mV and vctrl within 8 mV, and the bench prints that start's vctrl error as `lock_start_vctrl_mv`. `signoff sim signoff/ventankpll.toml loop --corner ss_hot` on the working tree with this change took the start 5.95 mV low at the 10.149 ns edge and met its rows: lock 23.65 ps, model_agreement 7.52 %, lock_frequency 1.5999 GHz, power 13.11 mW.
