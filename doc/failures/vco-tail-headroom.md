# vco_core: tail mirror at the ib density has no headroom

The tail units were first copies of the ib diode (nfet L = 1 um, W = 4 um for each 100 uA). At that density the diode sits at 1.05 V in the typical corner, so each unit needs about 0.5 V of drain voltage to stay saturated, and the tail node under the pair never gets there. The tail then behaved as a resistor and the trim lost its meaning.

The ib current is now copied once at the shared density, turned around by a PMOS mirror, and fed into a short, wide diode (W = 10 um, L = 0.25 um for each 100 uA). The tail units use that density. An L = 0.5 um version worked too, but its 4 pF of gate on the bias line made the tail current settle in about 6 ns, which moved the frequency through the bank bench's short runs.
