# loop bench: no whole feedback period with mmd

The loop bench at tt on commit 0a51884 (`signoff sim signoff/ventankpll.toml loop --corner tt -j 1`) ran its transistor pre-runs from 18 ns to 26.7 ns, each reporting no whole feedback period, and would have stopped at the 30 ns limit.

The bench counts from the first fb rise that was low for a quarter of the reference period before it and high for as long after it. div16 held fb high for half the period. mmd sets fb for two clk periods and its pre-run gave pulses of 1.43 to 1.45 ns (rises at 3.13, 8.16 and 18.17 ns), so no rise ever qualified.

A whole period now needs fb high for 1 ns after the rise (`FB_HIGH` in `benches/loop.py` and `benches/modes.py`, the `high` argument of `settle.whole_period_edge` and `settle.write_until_whole_phase`). The low phase before the rise still has to last a quarter period, which the first pulse of the same pre-run (1.08 ns after the previous fall) does not.
