# mmd: ratio latch open too briefly at the slow corners

The first latch gate was ck low during the last clk period of the cycle. In a run of the divider alone at 2.0 GHz with the div bench's ratio sequence, g peaked at 0.98 V of 1.71 V at ss_hot and the cycles set to 12, 20 and 19 lasted 28, 28 and 31 clk periods. At tt the same run divided exactly, with g at 1.6 V.

The end marker m only settles about 300 ps into the last period at ss_hot, through a0, its inverter and the marker gate, which left g well under 200 ps of the 250 ps low phase. The latch's minimum-width input stage also drove the cell logic directly.

The latch now opens when e1 rises, which happens right after cell 1 has taken p1 for the last time in the cycle, one to three clk periods before the end. It closes when ck rises with xf high, on the edge that launches fb, and f1 then holds it shut. Each bit's input stage is 1.0 um and 0.84 um, and p and pb are buffered from the stored node. The same run divided every ratio from 12 to 20 exactly at ss_hot, ss_cold, ff_cold and ff_hot, with g at 1.77 V.
