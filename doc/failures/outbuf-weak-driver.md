# outbuf: weak output driver

The first driver (8/16 um after a 2/4 um stage) took about 250 ps to swing clk_out across its 250 fF load, which is most of the 312 ps half period at 1.6 GHz. The final stage is now 12/32 um after a 3/8 um stage, and the nand mux pfets were widened from 2 to 4 um to balance its rising and falling edges.
