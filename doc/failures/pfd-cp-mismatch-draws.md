# Static phase error on new mismatch draws

Each mismatch sample of the pump bench sets one seed (`.option seed=N`), and ngspice hands out the random values to the devices in the order in which it expands the deck. The detector `xpfd` comes before the pump `xcp`, so the values that the pump draws depend on how many devices the detector holds. The detector now holds 532 transistors against 832 with the two seven-flop chains, so every sample's pump draws other values. The detector's own state flops come first and keep theirs, and each sample's reset overlap is unchanged to the printed digit.

On the new draws the row static_phase_error is missed at ss_hot and ss_cold:

| Corner | Worst sample, counter | Worst sample, chains |
|---|---|---|
| tt | 31.53 ps (sample 10) | 24.03 ps (sample 6) |
| ss_hot | 41.22 ps (sample 8) | 38.49 ps (sample 6) |
| ff_cold | 33.16 ps (sample 3) | 19.50 ps (sample 3) |
| ss_cold | 40.27 ps (sample 10) | 38.75 ps (sample 10) |
| ff_hot | 30.35 ps (sample 10) | 26.61 ps (sample 10) |

The counter's runs are `signoff sim signoff/ventankpll.toml pfd_cp --corner C -j 1 --out /work/runs/pfd-lean/pfd_cp_C` on the trees of commits 007cff5 (ss_hot) and 2296405 (the other corners), which hold the same detector and bench. The chains' runs are those of commit c0bb166 in `doc/failures/pfd-frac-threshold-chain.md`. The nominal runs agree to 0.03 ps (27.49 against 27.52 ps at ss_hot, 17.23 against 17.24 ps at tt).

The detector does not cause the change. Copies of samples 3 and 8 at ss_hot were run in plain ngspice with the pump's instance moved ahead of the detector's, so that the pump draws the same values under both detectors (`/work/runs/pfd-lean/order`, script `swap.sh` there). Sample 3 gave 29.42 ps with the counter and 29.45 ps with the chains, and sample 8 gave 39.40 and 39.44 ps.

The ten samples at ss_hot spread from 12.64 to 41.22 ps (sigma 9.2 ps), so on any set of draws one sample in ten lands near the limit. The row held by 1.5 ps on the chains' draws and now misses by 1.2 ps. No design change has been made yet. The error comes from the state flops' and the pump's mismatch (`doc/failures/pfd-five-flops.md`), which the counter does not touch. The row stands in `signoff/pending`.
