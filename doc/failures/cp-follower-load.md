# Dummy-node follower stopped at 1.29 V

In the first DC sweep the dummy node followed vctrl only up to 1.29 V. The NMOS input pair, which carries the follower at the top of the window, had a diode load of standard-threshold PMOS devices. Their threshold is close to 1 V, so the diode node sat near 0.65 V, well below the pair's common source at the top of the window, and the pair dropped out of saturation.

The mirror loads of the follower are now low-threshold devices (pfet_01v8_lvt and nfet_01v8_lvt) with a low overdrive. The dummy node now follows within 12 mV from 0.4 to 1.4 V at tt.
