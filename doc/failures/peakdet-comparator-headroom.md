# Peak detector comparator out of headroom

The first cut biased the follower gates at a third of vdda (0.6 V). The hold and replica nodes then sat between 0.15 and 0.4 V, the lvt input pair of the comparator put its tail at 0.85 V, and the nfet mirror load held its drains at 0.79 V. The input pair ran in triode and the first stage had a gain near one, so amp_ok switched on a slow drift of the first-stage output.

The gate bias tap was raised to 0.47 of vdda (0.84 V at 1.8 V), which lifts both detector outputs to about 0.5 V and gives the input pair 0.25 V or more of drain-source voltage at the trip point. The threshold tap was moved up with it so that the tap difference still sets the trip amplitude.
