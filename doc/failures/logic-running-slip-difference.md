# One missing reference edge cost a band search

The lock detector kept a running difference of counted feedback and reference cycles over abutting windows and called a difference of two a slip. The detector runs from `ref_clk`, so when one reference edge is missing it misses that cycle too and the difference moves by one count for good. The loop itself recovers, but the next read that comes one count late takes the difference to two, the detector reports a slip, and run mode starts a whole band search.

The case `missing_reference_edge` drops one reference edge in lock at six fixed seeds, each after a seeded wait of 100 to 163 periods. It was run against the RTL of commit cddda86 in a copy of the tree under `build/before`, with the case extended to 3000 periods after the edge so that the search could finish (`python3 benches/logic.py --dir ../logic_before_edge --case missing_reference_edge` in that copy, working tree of 2026-12-23). `lock` stayed high through the phase transient, fell 69 to 84 periods after the edge, the search went through codes 8, 12, 14 and 15 back to 16, and `lock` was back 20.61 to 20.76 µs after the edge at the six seeds.

The detector now compares each 32-cycle window on its own, starting from the read that ended the window before, so the missing edge is forgotten one window later. A slip is a difference of three or more, or the same non-zero sign in three windows running. In LOCKED a `wide_pulse`, a slip or the watchdog returns the sequencer to TRACK in the same band, with no preset and no search, and the detector qualifies again from its first window.

With commit 0bcd3f1 (`python3 benches/logic.py --dir build/logic_edge --case missing_reference_edge`, 700 periods after the edge) every seed gave the same figures. The missing edge leaves one `dn` pulse of a whole period, so `wide_pulse` dropped `lock` 6 periods after the edge. The worst phase error after the edge was 504 ps, the phase was inside 100 ps from 0.31 µs on, and `lock` was back 1.36 µs after the edge in band 16. The seeds agree because the drop restarts the detector's windows, so neither the start phase nor the place of the edge in a window reaches the outcome.
