# vco bench: trim runs measured before start-up had finished

The first vco bench started every trim-code run from the ib ramp with a kick at 2 ns. At ss_hot start-up takes about 21 ns, so the runs were still growing at the 13 to 16 ns window and the amplitude came out non-monotonic in the code (1.03 V at code 7, 0.86 V at code 8). The trim runs now start with the bias current already on and a 0.4 pC differential kick at 0.2 ns. Only the start-up run begins from zero bias current.
