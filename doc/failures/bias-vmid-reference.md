# bias: the V/R reference followed vmid

The V/R loop of the pump reference holds its resistor at the voltage on the gate of its input device, and that gate was the vmid node. When vmid was made to rise 2.2 mV/°C for the band search, icp_ref (and the oscillator current, once it was taken from the same mirror) rose with it, by about half from −40 to 125 °C. The drift bench showed it as a lock voltage shift of 0.59 V, and it would have moved Icp·R out of its supply-only tolerance.

The V/R loop now has its own divider of two equal 300 um rhigh resistors at vdda/2 (net vref, with its own 16 um MIM), and vmid has its own divider with the beta-multiplier unit. icp_ref at tt is 97.5 uA against 97.8 uA before vmid was changed, because the vmid divider draws its current through the same power-down switch (77.4 against 77.6 uA at ss_hot, 122.3 against 122.8 uA at ff_cold).

Run: `signoff sim signoff/ventankpll.toml drift --corner tt --out build/work/osc/drift2 -j 1` (shift 0.59 V), then `drift3` (0.285 V), and `signoff sim signoff/ventankpll.toml bias --corner tt --out build/work/osc/bias3 -j 1` against the same bench on the bias cell of commit 3480ceb, on the working tree of 2026-12-22.
