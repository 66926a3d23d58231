# vco_core: cross-coupled pair too small for the tail

The first netlist had a 20 um NMOS pair and a 40 um PMOS pair. The PMOS pair could not carry the tail current at a sensible common mode, so the tank sat at 0.90 V, the tail node at 62 mV and the core drew 0.9 mA where the trim asked for 3.1 mA. At band code 0 the amplitude decayed to below 0.5 V differential.

The pair widths were raised to 60 um (NMOS) and 120 um (PMOS) at L = 0.15 um, which keeps the tail node near 0.3 V in oscillation and lets the trim set the current.
