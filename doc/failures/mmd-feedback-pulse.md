# mmd: fb followed a1 through the whole cycle

The first mmd widened the fb pulse to two clk periods as f1 or a1, because a1 is high for the first two clk periods of every cycle. In the div bench at tt fb rose every 2.5 ns and ratio_fb read 4.05.

a1 is cell 1's output and rises at the start of every one of its own periods, four times in a cycle at ratio 16, so the or gate passed each of them to fb.

fb is now f1 or (a1 and fb), an and-or-invert gate with the output driver in its loop. f1 sets fb at the start of the cycle, fb holds itself while a1 stays high, and the later a1 rises find fb low and pass nothing. The div bench gives ratio_fb = 16 and fb_duty_pct = 12.5 at tt.
