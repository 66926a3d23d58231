# Dummy-node follower gain too low at the window edges

With mirror loads of 1 um length and input pairs of 0.5 um, the follower's loop gain was about 50. The dummy node then sat 10 mV above vctrl at 0.4 V and 11 mV below it at 1.4 V. Each time a current moved between the dummy node and vctrl, the source node behind the switches had to move by that difference, and the charge showed up as a static phase error of -23 ps at 0.4 V (tt, nominal), against -12 ps with an ideal follower in the same testbench.

The follower now uses 1 um input devices at twice the width and 2 um mirror loads. The offset fell to 5 mV at 0.4 V and 6 mV at 1.4 V, and the error at 0.4 V to -17 ps.
