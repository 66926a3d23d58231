# div bench: fb_edge_spread grew with the length of the run

The div bench at ff_cold (`signoff sim signoff/ventankpll.toml div --corner ff_cold -j 1` on commit 24eb19d) gave fb_edge_spread_ps = 14.57, against 1.53 at tt and 0.44 at ss_hot. No row reads the figure, but it stands for the phase error that the fractional mode's ratio steps would put on fb.

The post took every fb rise modulo one clock period, from the first clk rise of the run. That period was the median of the clk periods, 625.085 ps at ff_cold, while their mean was 625.000 ps, because each crossing carries its own interpolation error. Over the 176 periods of the run the 0.085 ps error grew into a steady drift of about 1.3 ps a cycle. Measured from the clk rise before it, every fb rise after the first lay within 0.08 ps of the others.

The post now takes each fb rise from its own clk rise. From the same waveforms it gives 0.08 ps at ff_cold, 0.43 ps at tt and 0.39 ps at ss_hot.
