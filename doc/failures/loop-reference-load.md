# Reference edge late in the transistor run

In the first transistor run at tt the first reference edge reached the detector 27.6 ps later than planned, so the run started at −9.7 ps instead of the intended 17.9 ps. The reference inverter's delay is measured in the settling pre-run (136.1 ps) and used to place the source edges of the transistor run, where it came out at 163.6 ps. In `pll_core` the reference also drives the bypass input of `outbuf`, and the first settling core had left `outbuf` out with the rest of the output path, so its inverter saw a lighter load (217 ps against 264 ps of 10 to 90 % edge).

`outbuf` is now kept in the settling core with its wire load and the 250 fF clock load, and the stand-in holds its 1.6 GHz input low, so the reference net carries the same load in both runs.
