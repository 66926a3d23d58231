# Fractional lock figure and the pump's offset

Row frac_lock (at most 100 ps) is the largest detector phase error over the last twenty reference cycles of the loop bench's fractional settling run at R = 15.625, less the modulator's accumulated phase at each feedback edge. The run gives 2.74 to 2.75 ns at tt, ss_hot and ff_cold, although the loop is in lock: over those cycles the error less the accumulated phase lies within 9.2 ps of its mean, and it follows the model within 14 ps at tt and ss_hot and 35 ps at ff_cold, where the model keeps its own tt values of the fractional pump and filter.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| frac_band_code | 12 | 18 | 5 |
| frac_lock_error_ps | 2738.14 | 2745.99 | 2754.37 |
| frac_lock_mean_ps | 2728.95 | 2738.35 | 2751.33 |
| frac_lock_spread_ps | 9.18 | 7.65 | 3.45 |
| frac_model_mean_ps | 2739.14 | 2739.71 | 2722.88 |
| frac_model_error_ps | 13.89 | 4.01 | 34.54 |
| frac_wide_at_lock | 0 | 0 | 0 |
| frac_settle_cpu_s | 1154 | 1008 | 1396 |

The error less the accumulated phase still moves by about 0.5 ps a cycle at the end of the run (down at tt and ss_hot, up at ff_cold), the slow tail of the start through C1 (R·C1 about 1.5 µs), and that drift is what the spread holds.

The figures are from the fractional settling run alone, `fractional_settling` of `benches/loop.py` on commit e62e107, called as `python3 benches/loop_frac.py M/C/parameters_C.json --corner C --vctrl-load-pf L --inverter-delay-ps D --run-dir DIR` calls it, where M is `build/signoff/ventankpll/spec/model` of the clean-clone CI run of commit 94409b4, L is that run's loop bench vctrl load (0.892, 0.710 and 1.033 pF at tt, ss_hot and ff_cold) and D its reference inverter delay from the settling pre-run (163.3, 187.0 and 152.9 ps). The file's fractional fields are dropped, so the model keeps its own, as in the loop bench. One run a corner. The whole loop bench at tt (`signoff sim signoff/ventankpll.toml loop --corner tt -j 1` on commit e62e107) gave the same fractional figures within 0.01 ps (frac_lock_error_ps 2738.13, frac_lock_spread_ps 9.19, frac_model_error_ps 13.91) in 681 CPU seconds for the fractional part on a less loaded machine, and met every integer loop row. The whole bench was not run at ss_hot and ff_cold.

## Cause

The fractional pump sinks an offset current of about 15 % of its up current at all times, so the loop settles where the up pulse returns that charge, with the feedback on average about 1.5 ns behind the reference (frac_balance_ns, 1.512 ns at tt in the model bench). The modulator's accumulated phase, counted from its start, averages −1.15 ns (−1.8 periods of the 1.5625 GHz clock) over a long run, because it is the running sum of the shaped quantisation error of three accumulators that start at zero. The row subtracts the accumulated phase but neither of these constants, so the figure is their difference, about 2.7 ns, at every corner, and the bound cannot be met by a loop that uses the offset current.

## Fix

No design change was made. The offset current is what keeps the detector on one side for frac_jitter and frac_spur (DR23), and the run shows that the loop holds a steady fractional lock on the transistor detector, pump and filter: over the last twenty cycles the error less the accumulated phase moves by at most 9.2 ps about its mean, and in those runs of commit e62e107, with the clock running, `wide_pulse` stayed low. The bench prints that spread as frac_lock_spread_ps beside the row's figure. The row stands in `signoff/pending`.

## Cost

The run first took 1008 to 1396 CPU seconds a corner, against an aim of 600, of which the ngspice run of 40 cycles took 931 to 1315. The 1.5625 GHz clock on the detector's `clk` pin and the output buffer tripled the time points: the first 30 ns of the tt deck took 135 s with the clock and 42 s with it held at half the supply (ngspice alone on copies of a development deck). The run reads no `wide_pulse`, and up and dn do not depend on the counter, so the stand-in now holds the clock low (commit dfe59c9), as the pump bench's mismatch samples do. Forty cycles is the least that gives twenty cycles of settling from the model's lock before the twenty that the row reads.

## The CI run

With the clock held low and the detector's three-bit counter, the loop bench of the clean-clone `.ci/run` of commit dfe59c9 gave:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| frac_band_code | 12 | 18 | 5 |
| frac_lock_error_ps | 2737.29 | 2749.96 | 2757.77 |
| frac_lock_mean_ps | 2726.56 | 2742.75 | 2752.02 |
| frac_lock_spread_ps | 10.73 | 9.03 | 5.80 |
| frac_model_error_ps | 19.51 | 7.44 | 38.03 |
| frac_settle_cpu_s | 157 | 155 | 184 |

Every integer loop row was met at the three corners in the same run.
