# Transistor run at ss_cold out of lock

At ss_cold the transistor run of the loop bench lost lock in its second cycle. In the CI run of commit 47d779b it gave clk_out 1.5804 GHz and 2992 ps of phase error over the ten cycles, against 1.5990 to 1.5995 GHz at the other four corners.

## Cause

The TSPC divider of the feedback path comes out of the operating point in a state that is not a count. At ss_cold its first output pulse after the start is short (rise at 3.3 ns, high for 0.6 ns, low for 1.3 ns), and only the rise at 5.2 ns opens a whole period. The bench took the first rise after preset release as the first counted edge and met it with the first reference edge. The rise at 5.2 ns then set dn with no reference edge to end it, so the pump pulled vctrl from 0.68 V to 0.08 V before the next reference edge, and the oscillator fell to 3.16 GHz. At the other corners the divider's first rise comes at 8.6 to 10.2 ns after a long low phase and is followed by a whole period, so they were not affected.

Two earlier attempts missed this. Skipping the first edge (commit 44e967c) left it unmet, which set dn before the next edge. Reading the first cycle's charge after preset release (commit 47d779b) kept the bench running but counted from the short pulse.

## Fix

The pre-runs now count from the first feedback rise that is low for at least a quarter of the reference period before it and high for at least as long after it. Every shorter pulse before it is met by a reference edge of its own, with the reference's low time shortened to fit, so the detector is idle when the counted cycle begins. The pre-runs are repeated until the short pulses stay within 20 ps of the reference edges that meet them. The first cycle's charge is read at least 1 ns after the last short pulse.

In `signoff sim signoff/ventankpll.toml loop --corner ss_cold` on the working tree of 2026-12-23 the pre-runs counted from the edge at 15.2 ns and met the short pulses at 3.35 and 5.18 ns. The transistor run held lock with clk_out 1.5999 GHz, 44.5 ps of largest phase error and 32 oscillator cycles in every feedback period, and the bench took 14.6 CPU minutes.
