# Count arithmetic longer than a reference cycle

The first run of the stock OpenROAD flow on `pll_ctrl` left the routed block 5.02 ns short of setup at the slow corner (sky130_fd_sc_hd ss_100C_1v60, 5 % derate), with 29 failing endpoints. The worst path ran from the synchronised Gray count of `cnt_clk` through the 12-bit Gray decoder, the window subtraction, the distance to the long target and its comparisons into `band_search.band`, about 14.5 ns of logic in a 10 ns cycle. The lock detector's feedback path through the 8-bit decoder and its window difference was 1.05 ns short. Synthesis had built each decoder as a chain of XOR gates, and the repair at global routing improved the worst slack by only 0.26 ns.

## Fix

- The decoded counts of `cnt_clk` and `fb_clk` are registered on `ref_clk` in `pll_ctrl`. Every read of a count is one cycle later, so each window's difference is unchanged.
- `pll_band_search` registers `window_count` every cycle and loads its counting timer with one more cycle, so the decision uses the same count as before, one cycle later. A band search takes about nine reference cycles longer.

The cocotb bench passed all 21 cases and the reset test after the change (`python3 benches/logic.py --dir build/logic_check`). The model bench at tt (`signoff sim signoff/ventankpll.toml model --corner tt --out build/sim_model`, on the extracted core) landed on band 20, amp code 3 and 0.797 V as before, with a lock time of 21.48 µs where the README's extracted-core table gives 21.41 µs. The other corners were not run again. The routed block then met setup at the slow corner with 0.216 ns to spare. Seen with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/pll_ctrl/config.mk finish` and the timing of `flow/timing.tcl`, working tree of 2026-12-24.
