# Replica clamp engaged too late

The replica's copy of vctrl is taken from the dummy node through an rhigh resistor and limited by a PMOS whose gate is the up sources' gate voltage, so the clamp follows the headroom of the up sources. In the first version the clamp device was 2 um wide and the resistor about 36 kohm. The DC sweep at tt showed the clamp taking effect only at 1.69 V, where the replica's up source is already in triode and the down current had fallen to about 60 % with vctrl at the rail.

The clamp device is now 50 um wide and the resistor about 100 kohm, which brings the clamp to about 1.57 V at tt. The down current stays at 92 uA with vctrl at 1.8 V, and the clamp moves the replica by less than 4 mV at 1.4 V.
