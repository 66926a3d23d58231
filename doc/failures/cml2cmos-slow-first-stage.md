# cml2cmos: slow first inverters

The first inverters were drawn at L = 0.3 um for matching, driven by an input pair with 0.56 V of output swing. Their outputs did not reach the rails within a half period and rose more slowly than they fell, so their duty cycle was 41 to 57 % depending on sizing and corner, and the output duty cycle spread by 8 to 12 % from ss_hot to ff_cold.

The input pair now runs at 0.65 mA into 1.7 kohm loads, and the first inverters and their replicas use L = 0.15 um with a pfet four times the nfet width. The duty-cycle spread of the nominal runs from ss_hot to ff_cold is now 1.3 %.
