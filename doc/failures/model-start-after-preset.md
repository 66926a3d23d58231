# Pump charge in the first cycles after preset release

model_agreement at ss_hot is 19.11 % against 20 % (`signoff sim signoff/ventankpll.toml loop --corner ss_hot`, working tree of 2026-12-23). The model corrects the start step from its first cycle, while the transistors' phase error still grows by about 7 ps over the first two cycles, and the largest difference, 114 ps, comes at cycle 19 of the 595 ps step.

## Cause

After preset release the pump delivers less charge per picosecond of phase error than later in the same run. The charge into C1 and C2 over each cycle of the settling run, divided by that cycle's phase error, is given below, from loop bench runs of the working tree of 2026-12-23 at ss_hot and ff_cold and of a copy of commit 15cf14b with the model's switching charges at tt:

| Corner | Cycles 1 to 6 after release | Cycle 11 |
|---|---|---|
| tt | 0.075, 0.087, 0.093, 0.097, 0.100, 0.100 fC/ps | 0.105 fC/ps |
| ss_hot | 0.059, 0.068, 0.074, 0.078, 0.080, 0.082 fC/ps | 0.086 fC/ps |
| ff_cold | 0.101, 0.115, 0.117, 0.119, 0.120, 0.123 fC/ps | 0.131 fC/ps |

The model takes its currents from DC sweeps with vctrl held, so it has the later figure from the first cycle. At release vctrl falls from the held level towards C1 through R (70 mV at ss_hot), and the pump's dummy node, which its amplifier holds at vctrl, is likely to lag it, so each switching event first shares charge between the two. That mechanism is inferred from the figures and was not tested.

## Fix

Not made. The model would need the pump's recovery after preset release from a block run in which vctrl moves as it does at release, which the detector deck, with vctrl held by a source, cannot give. The row is met at every corner, with its least margin at ss_hot.
