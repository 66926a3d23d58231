# Loop bench: settling deck with frac left open

Once `pll_core` gained its `frac` pin, the loop bench at tt (`signoff sim signoff/ventankpll.toml loop --corner tt -j 1` on commit 32e13fa) stopped in its settling pre-run with a singular matrix at `xpll.frac`.

## Cause

The settling deck is cut from `pll_core` by `ventankpll/settle.py`, which keeps the detector, pump, filter, bias and buffers and gives the cut subcircuit (`pll_settle`) its own pin list. The kept cells take `frac` from the core's pin, which was not on that list, so the net was internal to `pll_settle` and driven by nothing but the gates of the detector, pump and filter.

## Fix

`frac` is the last pin of `pll_settle`, and the integer settling run ties it to ground at the instance. A test holds the pin on the list.

After the fix the same bench at tt (`signoff sim signoff/ventankpll.toml loop --corner tt -j 1` on the tree of this fix) met its rows: lock 7.46 ps, model_agreement 4.96 %, power 14.696 mW, clk_out 1.6003 GHz, in 1237 CPU s for the transistor run.
