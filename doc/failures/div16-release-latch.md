# div16: slow release latch

The first release latch used 0.42 um devices throughout. In the div bench (schematic, tt) pd fell 215 ps before a clk rising edge and the latch did not pass it in that low phase, and in the next low phase hold fell only 190 ps after clk fell, which left about 120 ps of the 312 ps low phase before ck could start.

The release edge has to cross a series pmos pair into mb and then a series nmos pair into hold, which also drives the wide clock gate. Both pairs were minimum width.

The pmos pair of the input clocked inverter was widened to 0.84 um and the nand pull-down to 1.0 um. The bench now releases pd about 160 ps after a clk rising edge, so the latch opens with a whole low phase ahead of it. A sweep of the release time at tt over one clk period in 60 ps steps gave start_cycles = 4 at nine of the eleven points. At the two points that brought pd to the cell 60 and 120 ps before a clk rising edge the latch took the release one cycle later and the count was 5.
