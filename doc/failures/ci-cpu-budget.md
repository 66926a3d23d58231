# CI over its CPU budget

The whole of `.ci/run` must stay under about 200 CPU minutes. The CI runs of commits 10f49c6 and 97aaf20 took 200, and the run of commit 5f2b2a5 took 230 for the same simulations, every bench's `cpu_s` being 15 to 20 % higher on that day. In the run of 5f2b2a5 the loop bench took 87 CPU minutes at its five corners, the pump bench 54 in its 55 runs, the model bench 19 and its planted filter fault 18 more, the block benches 35 and the rail bench 7.

## Cause

Most of the time went into work that no row needed.

- The pump bench kept two static pump copies in the deck for a DC current match. They were powered down for the transients but still evaluated at every step, about 30 % of the transient time. Each control voltage was set with `alterparam` and `reset`, which parses the models again, and every mismatch sample also ran the three wide-pulse cycles, 20 % of its transient, though only the nominal run's wide-pulse figures are read.
- The rail bench kept a static pump copy through its 200 ns transient for one operating point.
- The loop bench ran its settling run (330 to 440 CPU s) at all five corners, while the rows of the settling run (lock_start, model_agreement) and of the transistor loop stand at tt, ss_hot and ff_cold alone. At the crossings only the project row lock_frequency read the bench, from the transistor run.

## Fix

- `benches/pfd_cp.sp` holds the detector and pump alone and sets vctrl with `alter`. A mismatch sample (the kit's `MC_MM_SWITCH` on) stops the 0.9 V run after cycle 3, and the deck writes `pfd_cp_kind.txt` so that the post script knows which cycles to expect and fails when they are missing. The up and down current match is printed by the model bench (`pump_mismatch_pct`) from the pump sweep it already makes, at the nominal corners only.
- `benches/cp_rail.sp` has no static copy. Its down current at the top rail (`idn_top_ua`), which no row or document read, is gone.
- At the crossings the new hold bench (`benches/loop.py --start lock`) makes the transistor run alone, started with C1 and vctrl at the lock voltage of the band's law and with the model's settled phase error. Row lock_frequency now stands at tt, ss_hot and ff_cold, and lock_frequency_crossings holds the hold bench to the same limits at ss_cold and ff_hot.

## Runs

Single benches, `signoff sim signoff/ventankpll.toml BENCH --corner CORNER -j 1` on the working tree of 23 December 2026, with the figures of the CI run of 5f2b2a5 beside them:

| Bench, corner | Figures | CPU |
|---|---|---|
| pfd_cp, tt nominal | all figures equal to the last digit | 33.6 s, against 46.9 s of analysis alone before |
| pfd_cp, tt samples 1 and 2 | spe_ps 9.76 and 21.27 ps, against 9.76 and 21.28 | 29.6 s each |
| cp_rail, tt | 40.1 and 43.9 ns, equal | 73 s against 120 s for the old deck, both run alone in plain ngspice |
| hold, ss_cold | clk_out 1.6003 GHz (loop bench 1.6004), largest error 13.3 ps (19.9) | 641 s against 1143 s for the loop bench |
| hold, ff_hot | clk_out 1.6000 GHz (1.6000), largest error 19.2 ps (11.0) | 431 s against 903 s |

`.ci/run` on a clean clone of commit 68699bc with an empty HOME passed (SIGNOFF OPEN, exit 0, 398 tests passed and 1 xfailed, all three faults caught) in 29.5 minutes on 8 cores and 146 CPU minutes (user 8658 s, system 120 s). Its benches took 128 CPU minutes: the loop bench 38.9 at three corners, the pump bench 22.0, the hold bench 17.2, the model bench 14.9, the block benches 28.9 and the rail bench 5.1. The planted faults took 17.1 more, 14.7 of them in the model bench under the filter fault. Set beside the CI run of commit 97aaf20, figure by figure, every figure that both runs printed is unchanged to the printed digit except the 0.9 V static phase error of 28 of the 50 mismatch samples, which moved by 0.01 to 0.03 ps because their 0.9 V run now stops after cycle 3. No row's worst sample moved. The crossings' transistor-run figures now come from the hold bench (clk_out 1.6003 and 1.6000 GHz, against 1.6004 and 1.6000 from the loop bench before).

## Tried and left

KLU, device bypass and Gear integration were tried on short cuts of the settling run's deck (400 ns for Gear, 150 ns for the others). Gear needed 1.5 times the time points, and KLU and bypass moved the feedback edges by 1 and 2 ps for a gain that the host's timing noise hid, so the default solver and trap stay. The pump sweep of the block measurements needs gmin stepping at every point under `ngbehavior=hsa` (50 CPU s at ss_cold against 13 s without it), and more iterations (`itl2`) or `rshunt` did not help. The kit's models need hsa, so the sweep was left as it is.

The block decks (`bank.sp`, `drift.sp`, `vco.sp`, `buf.sp`) were also tried with their sources set by `alter` in place of `alterparam` and `reset`, temperature changes included. Every figure was unchanged at tt (and for bank and drift at ss_cold), but a reset costs only about 0.1 s a run (an instruction count of a cut-down bank deck under callgrind), about 1 CPU minute over a whole CI run, and the decks then had to decode the band and amplitude codes into bits in the control language in five places. They keep `alterparam` and `reset`.
