# Peak detector trip spread from follower mismatch

With minimum followers (W = 1 um, L = 0.15 um) and a comparator pair of W = 4 um, L = 0.5 um, three mismatch samples of the peak bench at tt gave trip amplitudes from 0.97 to 1.06 V, a standard deviation of 48 mV. The follower threshold offset reaches the trip point multiplied by about 2.7, because the hold node moves only 0.36 V per volt of differential amplitude.

The followers were made W = 2 um, L = 0.3 um, the comparator pair W = 8 um, L = 1 um and its mirror W = 2 um, L = 2 um. Three samples then gave 1.03 to 1.06 V with a standard deviation of 18 mV, and the small-signal input capacitance stayed under 5 fF.
