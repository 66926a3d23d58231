# Bias mirror mismatch

The first bias cut used PMOS mirror units of W = 4 um, L = 1 um and a beta multiplier core of W = 2 um, L = 2 um. Three mismatch samples of the bias bench at tt moved ib_vco by a standard deviation of 7.9 uA and icp_r_v by 89 mV (2.8 %), which would spend more than half of the pump's supply-only tolerance on mismatch.

Every PMOS unit, in the beta mirror and in the V/R mirror, was made W = 8 um, L = 2 um, and the core nfets W = 4 um, L = 4 um, keeping the same W/L. Three samples then gave 4.1 uA and 58 mV (1.8 %). Output resistance improved as well, so the current error over 0.6 to 1.0 V at the pins fell from 1.9 % to 0.8 %.
