# Band search compare behind targets that depend on R

The fractional band search compares its counts with 16·R over 128 cycles and with R·W/8 over the final W cycles, so its targets became registers set at the search's start in place of constants. The first version kept the comparisons behind `window_count`, and a second registered them beside it, with the window subtraction, the distance to the long target and the compare in one cycle. Yosys synthesis with the slow HD library (ss_100C_1v60) and OpenSTA on the unplaced netlist, with the project's constraints, gave a worst `ref_clk` slack of −0.48 ns for the first and −3.08 ns for the second, where the same check of commit 31e8601 gives +1.09 ns. Constant targets had let synthesis fold most of the compare away.

## Fix

At the start of each window the search stores the count plus each target (`short_mark`, `long_mark`). Every cycle it registers the sign of the count less `short_mark`, and the distance from `long_mark` taken from two subtractions in parallel and chosen by that sign, beside `window_count`. A window's count stays far inside 2048 of its targets, so the sign of the 12-bit difference is exact, and the decisions are those of the compare of `window_count` with the targets in the same cycle. The worst `ref_clk` path is then the 12-bit addition that sets a mark, one adder deep like the window subtraction, and the unplaced check gives +0.29 ns. The cocotb cases of the search gave the same bands, landings and lock time as before the change (`python3 benches/logic.py --dir build/logic_bs` with the boundary sweeps, the band edge cases and the start-ups, working tree of commit 8e43852).
