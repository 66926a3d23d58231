# Pump charge against phase error from the transistor run

The loop and hold benches printed `correction_fc_per_ps`, a straight line fitted to the filter's charge against the phase error over the ten cycles of the transistor run, and the README gave it as the pump's charge against phase error. In the CI run of 68699bc it read 0.562 fC/ps at tt, 0.079 at ss_hot, 0.358 at ff_cold, −0.039 at ss_cold and 0.607 at ff_hot. A pump of 100 µA gives 0.1 fC for each ps of phase error, so none of these is the pump's gain.

## Cause

Near lock the phase error of the ten cycles moves by a few tens of ps while the charge of each cycle also carries the loop's own settling, the switching charges at the balance and the filter's response between the cycles where it is read. The line mixes these with the gain, and at ss_cold, where the error went from −13.3 ps to zero and back to −2.4 ps, its slope came out negative.

## Fix

The pump bench measures the gain of the detector and pump directly. On the nominal run alone, after the three control voltages, `benches/pfd_cp.sp` takes the balance at 0.9 V from the charges of cycles 2 and 3 (feedback 50 ps early and late at the sources, printed as `balance_q_early` and `balance_q_late`), and runs four more reference cycles at 0.9 V with the feedback at the balance, 20 ps late, 20 ps early and 20 ps late. `benches/post_pfd_cp.py` prints the slope of the charge between the last two of them against the offset at the detector's inputs as `gain_fc_per_ps`, and the offset where that line crosses zero as `gain_balance_ps`. The first late cycle must agree with the second within 2 % of the step, as in the static phase error, or the bench fails. A mismatch sample runs none of this. The loop bench writes its line to the run's log only (`loop_progress.txt`) and prints it no more.

## Runs

`signoff sim signoff/ventankpll.toml pfd_cp --corner CORNER -j 1`, tt and ss_cold at once, on the deck of commit cddda86 (before) and on the working tree of 2026-12-23 that became commit cc12b52 (after).

| Figure, nominal run | tt | ss_cold |
|---|---|---|
| gain_fc_per_ps | 0.1021 | 0.1034 |
| gain_balance_ps, beside spe_0p9_ps | 16.73, 17.14 | 20.13, 19.88 |
| balance_q_early, balance_q_late | −6.771, 3.306 fC | −7.099, 3.066 fC |
| cpu_s of the nominal run, before and after | 27.7, 55.1 s | 29.3, 64.5 s |
| cpu_s of the ten samples, before and after | 22.6 to 27.5, 24.3 to 35.1 s | 23.3 to 26.8, 24.2 to 32.3 s |

The static phase errors, the overlap and the wide-pulse figures are unchanged to the last digit at both corners. The host carried a load of about four other processes during the runs after the change, which also slowed the samples, whose deck is unchanged. The tt nominal decks of both runs were therefore also run side by side in plain ngspice: 27.0 s before, and 32.5 s after, of which the gain cycles took 6.2 s. That is about 2 % of the bench's eleven runs at a corner.

## The planted detector fault

In the `.ci/run` of commit f23e52b the planted non-inverting reset gate of the detector was not caught at ss_hot. Without pulses the balance that the deck reads from the 0.9 V run means nothing, the gain cycles put the feedback edge outside their window, and the post script stopped on the missing edge instead of printing `pulses_ok = 0`, so the row detector_pulses had no value there. The post script now reads the gain cycles only when every cycle of the voltage runs pulsed. Run on a copy of that fault run's ss_hot folder it printed `pulses_ok = 0`, and a test holds a missed pulse with a gain run that has no feedback edge.
