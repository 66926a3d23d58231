# div16: fb retimed on the wrong edge

The first version retimed q4 with one TSPC flop on the falling edge of ck. In the div bench (schematic) q4 changed only 28 ps after the preceding falling edge at ff_cold, and at ss_hot fb rose 2 ps after a clk rising edge, so start_cycles read 2 at tt and ff_cold but 3 at ss_hot.

The ripple from ck to q4 ran from 340 ps at ff_cold to 640 ps at ss_hot, which is nearly the whole 625 ps clk period, so no single edge of the fast clock left margin on both sides. Launching fb from the falling edge also put its rising edge next to the following clk rising edge.

The retiming is now done in two steps. Retimer a samples q4 on the rising edge of q1, which gives stages 2 to 4 a whole 1.25 ns period to settle. Retimer b samples qa on the rising edge of ck, and qa settles 145 to 320 ps after that edge at every corner. start_cycles is now 4 at all three corners.
