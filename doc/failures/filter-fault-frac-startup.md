# Planted filter fault not caught: the model bench stops in its fractional start-up

In the clean-clone `.ci/run` of commit 94409b4 the planted fault `tests/faults/lpf_zero_resistor_half.patch` was not caught. With the loop filter's zero resistor drawn at half its length, the model bench at ss_hot stopped with "the fractional start-up at R = 15.625 did not hold lock: band 18, amp 4", so it printed no phase_margin there, and signoff found no item of spec:phase_margin that went from pass to fail.

## Cause

The model bench printed the integer rows before its fractional part, but it then raised an error on the fractional start-up that lost lock and exited with status 1. signoff takes a command bench that exits non-zero as a failed run and reads none of its figures, so the integer rows were lost with it.

## Fix

A fractional start-up is now a figure, `frac_<ratio>_locked` (1 or 0), and never stops the bench (commit 22eeafd). A ratio whose start-up loses lock, or trims to another amp code than the blocks, has no linear loop, so its own rows are not printed and a line on stderr says why. Without a loop at R = 15.625 or at R = 16 + 1/128, the mismatch samples are not run and the jitter, spur and lock time rows are left out. Those rows then fail as not measured, which is the right outcome for a loop that does not hold lock. A fit or model failure anywhere in the fractional part leaves out the rows that follow in the same way. A failed simulation still makes the bench exit non-zero, as signoff requires. `tests/test_model_bench.py` drives the fractional part with a start-up that loses lock at R = 15.625.

## Runs

Every run is `signoff sim signoff/ventankpll.toml model --corner CORNER -j 1 --out DIR` with PYTHONPATH set to the tree, the faulted tree being a scratch worktree of commit 22eeafd with the patch applied by `git apply` and `make netlist` run after it. The ff_cold run under the fault was stopped by hand once its fractional start-ups had ended, before its mismatch samples, so it has no cpu_s. The unpatched ss_hot figures are those of commit ef7f2c7 and of commit c4b0305, which both gave the same integer rows.

| Tree, corner | r_kohm | crossover_mhz | bandwidth_mhz | phase_margin_deg | frac_r15p625_locked | cpu_s |
|---|---|---|---|---|---|---|
| fault, ss_hot | 23.594 | 0.8286 | 1.2580 | 55.23 | 0 | 812 |
| unpatched, ss_hot | 46.789 | 1.4041 | 2.3588 | 58.74 | 1 | 2636 (ef7f2c7), 1252 (c4b0305) |
| fault, ff_cold | 16.560 | 0.9073 | 1.4327 | 42.18 | 1 | |

Under the fault at ss_hot the bench printed every integer row and the fractional filter and pump rows, exited with status 0, and signoff reported frac_jitter, frac_spur and frac_lock_time as not measured there. The model bench on the unpatched tree gives phase_margin 54.42 deg at ff_cold (README results table, clean-clone run of 94409b4).

## Status

The bench no longer hides the integer rows. At ss_hot the fault leaves phase_margin met (55.23 deg against at least 50). Halving the resistor moves the zero and the filter's second pole up by two together, while the crossover falls from 1.40 to 0.83 MHz, so the crossover nears the zero but moves away from the pole, and the margin falls by 3.5 deg only. At ff_cold the fault takes phase_margin to 42.18 deg, which fails, so the fault can be caught there. signoff's fault check over all five corners has not been run since the fix.

In the clean-clone `.ci/run` of commit dfe59c9 the fault was caught: under it phase_margin read 47.55 deg at tt, 42.18 at ff_cold and 41.23 at ss_cold, and 55.23 at ss_hot, against at least 50.

