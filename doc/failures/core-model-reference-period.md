# Reference period of the behavioural core set by a start-up edge

The first cocotb run of the behavioural `pll_core` beside `pll_ctrl` landed on the same band and amp codes as the Python model at tt, but never locked: after preset release the core went to its slewing state with the control voltage driven to the top rail (`python3 benches/logic.py --dir build/logic_core --case core_startup_tt`, working tree of 2026-12-24).

## Cause

The core measured the reference period between falls of `ref_in` and accepted an interval only when it was shorter than 1.5 times the period it already held. The fall from unknown to 0 at reset counted as an edge 5 ns ahead of the first real fall, so the period was set to 5 ns, and every later 10 ns interval was refused as a missing edge. The target of 32 periods was then 6.4 GHz, which no band reaches.

## Fix

An interval sets the period only when it lies within 5 % of the interval before it, so two equal intervals in a row are needed and a single odd one is ignored. The core then locked at all five corners in the same bench.
