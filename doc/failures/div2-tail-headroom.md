# div2: tail mirror in triode

The first tail was a plain copy of the ib diode (nfet_01v8, L = 1 um, W = 50 um a latch). The diode sits near 1.05 V at 100 uA, so the copy needs about 0.3 V across it. The clock pair is fixed at 10 um a device, and at the clock crossing each device needs close to 0.95 V of gate voltage for its half of 1.25 mA. With the tank common mode at 0.8 to 0.9 V the tail node fell to 0.04 to 0.17 V, the tail ran in triode and the latches drew 1.6 to 1.7 mA instead of 2.5 mA.

The ib diode now feeds a half copy and a 1:1 pfet turnaround into a 50 uA reference diode (L = 0.5 um, W = 10 um), and each tail is 25 times that device (W = 250 um). The tail then stays in saturation down to about 0.15 V. The clock pair still starves the tail at every crossing, so the average current is 1.65 to 2.25 mA over the corners with the mirror set for 2.5 mA.
