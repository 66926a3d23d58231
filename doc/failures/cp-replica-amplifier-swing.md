# Replica amplifier could not reach its output level

The first replica amplifier was a complementary pair with a plain mirror load on each half, the output taken at the drain of each pair. In a DC sweep of the pump at tt, the replica node stopped at 1.37 V while vctrl went on to 1.4 V, and the up/down mismatch at 1.4 V rose to 0.6 %.

The down sources need about 0.8 V on vbn. With the inputs near 1.4 V only the NMOS pair conducts, and its output cannot fall below its tail node, which sits near 0.95 V. The amplifier therefore ran out of swing before vbn reached its working level.

The NMOS half now drives vbn through two mirrors (a symmetrical OTA), so the output can swing close to either rail whatever the input common mode. The PMOS half keeps its plain load, because vbn is always below its tail node. After the change the replica node tracks within 3 mV over 0.4 to 1.4 V at tt and the mismatch stays under 0.25 %.
