# div bench: the first mmd cycle after the release is a few ps long

mmd launches fb on the first clk edge after pd falls, where div16 took four. In the div bench at tt the first cycle after the release measured 15.99 clk periods, so ratio_fb read 15.99 against its row of exactly 16, and ratio_cnt read 7.99.

The first ck and ckf edges after the release are 4 to 7 ps later than the steady ones, because the clock gates' inner nodes start from their power-down levels, and the first f1 launch is about 5 ps slower for the same reason.

The ratio sequence now holds 16 for two cycles, and the bench takes ratio_fb, current_ma and clk_cap_ff from the second. cnt is counted over the two periods from a quarter into the first cycle to three quarters into the second, which leaves out both the late first edge and the edge into the cycle that the next ratio sets. start_cycles still counts the clk edges from the release to the first fb rise.
