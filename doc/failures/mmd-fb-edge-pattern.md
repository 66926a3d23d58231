# mmd: fb edge moved with the parity of the ratio

With the ratios dividing correctly, a 2.0 GHz run of the divider alone at ss_cold measured cycles of 19.009, 13.993 and 15.008 clk periods where 19, 14 and 15 were set. The fb edge came about 4.5 ps later after a cycle that ended with cell 0 in its added period (odd ratios) than after one that did not. At tt and 1.6 GHz the shift was under 0.3 ps.

Three causes were found in turn. f1 and cell 0 shared ck and its input inverter, so cell 0's state changed the ck edge through the clock gate's capacitance. The latch gate took ckf, and its discharge at the fb edge loaded ckf differently from cycle to cycle. And at ss_cold the end marker fell only about 120 ps before ckf rose when it came through a0, which also clocks cell 1, so xf was still rising at the edge after an even cycle and not after an odd one.

A clocked pull-down on xf was tried first and made it worse: mb rose so late at ss_cold that xf stayed high through the next edge and f1 rose twice. It was removed.

f1 now has its own input inverter (clkbf) and clock gate (ckf), the latch gate takes ck, and cell 0's logic and the marker read a0c, a light copy of a0, through a 2 um inverter, with a 1.5 um inverter for e0. The same run gave every cycle within 0.5 ps of its set length at ss_cold, ss_hot, ff_cold and ff_hot.
