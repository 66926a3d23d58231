# cml2cmos: cross pair latched

A cross-coupled inverter pair between the two inverter chains was tried at several strengths to force the chains to be complementary. It overpowered the drivers twice. With a 2/4 um pair on the second inverter outputs the chains latched at ss_hot (0.4 V of swing left, no clock at clk_out), and with a 0.75/3.75 um pair on the first inverter outputs they latched at every corner. A pfet of 2.5 um in a weaker pair also doubled the duty-cycle spread between ss_hot and ff_cold (1.9 % against 0.8 %).

The pair is now minimum size (0.42/0.42 um) on the first inverter outputs.
