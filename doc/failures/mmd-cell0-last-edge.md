# mmd: cell 0 read the next cycle's p0

The first chain let cell 0 decide at the last ck edge of a cycle whether to add a period, so that e1 had one and a half clk periods to settle instead of one. A cycle-level model of the chain's logic, stepped through the div bench's ratio sequence, then gave 13 for a cycle set to 12, 15 for 14 and 17 for 16 wherever the next ratio was odd.

The ratio latch opens in the last clk period, so at that last edge cell 0 already saw the next cycle's p0.

Cell 0 now reads w, a copy of p0 that a flop clocked by a1 takes at the start of each cycle. a1 rises only at the start of cell 1's periods, so w holds from one cycle boundary to the next, and the model divided every ratio from 8 to 31 as set, in every order tried.
