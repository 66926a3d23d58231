# Steering switches broke before they made

The first detector drove up/upb and dn/dnb from matched inverters with a weak cross-coupled pair, so every pair crossed near mid-supply. The pump's steering switches only conduct near the rails (the PMOS pair sits about 0.3 V above vctrl, the NMOS pair about 0.2 V below it), so at each edge both switches of a pair were off for a few tens of picoseconds. The source node of the down current fell by 230 mV while both were off, and the charge to restore it came from vctrl. In ten mismatch samples at tt the static phase error was 50 to 99 ps in nine, and outside the ±100 ps sweep in the tenth, a figure that also held the testbench skew described below.

The output inverters are now skewed, so the up pair crosses low and the down pair crosses high, and each steering pair makes before it breaks. The cross-coupled pair was removed because it pulled the crossings back to mid-supply. The dip on the down source node fell to 57 mV and the static phase error at tt and 0.9 V fell to 8 ps.

The same runs also showed a 30 ps skew from the testbench itself, because ref and fb carried different wire loads. The testbench now loads both equally and measures the offset at the detector's inputs.
