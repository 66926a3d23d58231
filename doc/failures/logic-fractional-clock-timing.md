# Setup at the fractional mode's clock periods

With `fb_clk` constrained at 6.6 ns, `cnt_clk` at 4.4 ns and `ratio` timed against the divider's ratio latch (1.95 ns output delay on `fb_clk`), the flow missed setup at the slow corner on three paths. The figures are the flow's own reports of `signoff sim signoff/ventankpll.toml flow -j 1 --out build/sim_flow` on the working tree of commit cfd0a26 with the new constraints.

| Path | Clock | After global routing | After the final repair |
|---|---|---|---|
| `cnt_counter.count[1]` to `count[11]`, the 12-bit increment of the Gray counter | cnt_clk | −0.48 ns | −0.35 ns |
| `sdm.sum1[0]` to `sum1[15]`, the first accumulator adding sum, fraction and dither bit | fb_clk | −0.82 ns | −0.43 ns |
| `regs.ratio_frac[7]` to `band_search.long_target[10]`, the product R·W and its rounding at the search's start | ref_clk | −0.45 ns | +0.13 ns |

The same command on the working tree that became commit 1b92c7a, with the first three fixes below, met every path but one, `sdm.lfsr[21]` to `sdm.addend[15]` at −0.007 ns. That path added the dither bit to the fraction through a ripple of sixteen half adders.

## Causes

- The counter's increment was one carry chain of eleven half adders, 3.5 ns at the slow corner, which fitted the 5 ns period but not 4.4 ns.
- The first accumulator's sum had three inputs, so synthesis built two adders in series.
- The search computed each target from R in the cycle of its start, a constant product and a rounding addition in series. This path was new with the targets that depend on R and had only the 10 ns period to fit in, and the repair left 0.13 ns.
- The registered addend that replaced the three-input sum was an increment of the fraction by the dither bit, which synthesis maps to a half-adder ripple over all sixteen bits.

## Fix

- The Gray counter's upper half steps on a carry that is registered one edge ahead (the lower half full), so each carry chain is six bits long. The count and its Gray code are the same as before, edge for edge (an Icarus run of the old and new counter side by side over 17 000 edges and a reset, at widths 12 and 8, gave no difference).
- The modulator adds the fraction and the dither bit into a registered word, `addend`, one step ahead, from the LFSR bit that shifts into the top place. While the modulator is held, `addend` is made from the held settings, so it holds the start state's word before run rises. Every sum of the modulator, `addend` included, is a carry-select sum whose upper byte is added for both carries in parallel with the lower byte. `ratio` is the same bit for bit (the `sdm_*` cases against `ventankpll/sdm.py`).
- The search makes its targets from R over two registered steps, the product and then its rounding, every cycle. R and frac change only at a restart, more than a hundred cycles before any search starts, so each target is the same as before when the search loads it.

On commit 36c9a09 the same command met every row: setup slack 0.357 ns at the slow corner (`sdm.carry3_last` to `sdm.ratio[4]`) and 3.097 ns at the fast one, hold slack 0.304 and 0.127 ns, and no violation.
