# Rail bench: an 1100 ns run cost 11 CPU minutes a corner

The rail bench starts one loop filter at the top rail with the detector asking for down (fb 10 % fast) and another at the bottom rail with the detector asking for up (fb 10 % slow), and times vctrl back into the 0.4 to 1.4 V window. It ran 1100 ns with 20 ps steps. With the five-flop detector (two detectors of ten state flops in one deck) that cost 11 CPU minutes a corner, while vctrl is back inside the window after 40 to 55 ns and the limit is 1000 ns.

The bench now runs 20 reference cycles (200 ns) with 50 ps steps. Because fb stays off frequency, vctrl goes on through the window once it has entered it, so the run only has to show the entry and a short time after it. The post script takes the last crossing into the window, and it fails without a figure unless vctrl started outside the window, is inside at the end, and has stayed inside for the last five reference cycles (50 ns). A recovery later than 150 ns therefore fails the row, even though the limit is 1000 ns, and the run must then be lengthened.

The voltage on C1 (c1_from_top_ns and c1_from_bottom_ns, which are not rows) reached the window at 198 and 212 ns at tt and at 145 and 194 ns at ss_cold in the long run, outside the new run, so these figures were dropped.

| Run | tt, top and bottom | ss_cold, top and bottom | CPU, tt and ss_cold |
|---|---|---|---|
| 1100 ns, 20 ps steps | 40.1, 44.0 ns | 39.4, 53.2 ns | 660, 671 s |
| 200 ns, 20 ps steps | 40.1, 44.0 ns | 39.4, 53.2 ns | 130, 141 s |
| 200 ns, 50 ps steps | 40.1, 43.9 ns | 39.4, 53.1 ns | 79, 81 s |

CPU is the user time of `signoff sim`. The bench's own cpu_s, which leaves out the start-up, was 75.9 and 77.5 s in the last line. With 100 ps steps a plain ngspice run of the tt deck, with the sign-off's .spiceinit, gave the same 40.1 and 43.9 ns for 50 s of analysis. 50 ps was kept, because it already meets the budget and its waveforms stay a little closer to those of the 20 ps run (at most 19 mV apart, against 21 mV with 100 ps).

At the other three corners the new bench gave 31.6 and 44.1 ns at ss_hot, 48.5 and 43.9 ns at ff_cold and 31.5 and 43.6 ns at ff_hot, for 70 to 90 CPU seconds. At ss_hot and ff_hot the same deck with 20 ps steps gave the same figures. The CI run of commit aa2559b, with three flops a side, gave 39.1 and 38.9 ns from the top at these two corners, so the recovery from the top has moved by about 8 ns since that run, and not with the step.

Cutting the last run's tt waveforms at 30 ns and at 80 ns made the post script fail with no figure (vctrl still at 1.61 V, and a crossing only 40 ns before the end), while cuts at 95 and 150 ns gave the same 40.1 and 43.9 ns.

The runs were `signoff sim signoff/ventankpll.toml cp_rail --corner tt --out build/work/pump/rail_final_tt -j 1` and the same at the other four corners (`rail_final_CORNER`), on the working tree of 22 December 2026 with the five-flop detector. The first line came from the same command on a copy of that tree with the deck and post script of commit e0ecd97 (`rail_before_tt`, `rail_before_ss_cold`), and the second from the new deck with 20 ps steps (`rail_after_tt`, `rail_after_ss_cold`). The step checks were plain ngspice runs of the decks of `rail_final_tt`, `rail_final_ss_hot` and `rail_final_ff_hot` with the sign-off's .spiceinit and the step changed, under build/work/pump/rail_try_100 and rail_check20_CORNER.

## Later cut

The deck now runs 15 reference cycles (150 ns) with 100 ps steps on the KLU solver and saves the two vctrl nodes alone. A recovery later than 100 ns therefore fails the row. At tt it gave 39.9 and 43.7 ns, the same as the old deck on the same tree, and at ss_cold 39.1 and 44.5 ns against 39.1 and 44.4 ns, for 26 and 33 CPU seconds against 94 to 123 s (`signoff sim signoff/ventankpll.toml cp_rail` at the two corners on the working tree of 24 December 2026, against the CI run of 35e5af7). The pump bench's mismatch samples also run on KLU, on the same time points and with every printed figure unchanged at tt, ss_cold and ff_hot. Its nominal runs keep the default solver, because KLU moved the ss_cold gain cycle's figure by 0.9 %.
