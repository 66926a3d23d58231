# Lock withheld by a slip in the first window of the lock run

The first run of `make cosim_lock CORNER=tt` (`python3 benches/modes.py lock --corner tt`, working tree of 2026-12-24, amp code 3) held the loop in lock for all 160 reference cycles, with no wide pulse, 18.2 ps of largest phase error over the last ten cycles and clk_out at 1.6000 GHz, but `lock` never rose and STATUS read TRACK to the end. At that amp code band 20 locks at 0.362 V, and vctrl drifted to 0.308 V over the run.

The bench starts the logic in TRACK by a deposit after a reset pulse. The pulse also reset the synchronisers of the fb and cnt Gray counters, which then waited two fb_clk edges before counting, while the lock detector opened its first window at the first reference edge. That window read 29 feedback cycles for 32 reference cycles, a difference of −3, which is a slip, and the four good windows started over from the second window. Replaying the run's recorded ref_in, fb_clk, cnt_clk, amp_ok and wide_pulse edges through the wrapper in Icarus showed lock at cycle 163, three cycles after the run's end.

The wrapper now releases every reset synchroniser of `pll_ctrl` with the reference domain's, as they would be long after reset. The same replay then reads −1 in the first window, which is the synchroniser's latency and no slip, and `lock` rises at 1.314 µs, cycle 131. The logic in the product is not affected, because its counters run from reset release, long before TRACK.
