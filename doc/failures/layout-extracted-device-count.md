# Extracted core too slow to simulate

The first extraction of the drawn `vco_core` matched its schematic, but the bank bench at tt had finished only four of its 32 codes after six CPU minutes (`signoff sim signoff/ventankpll.toml bank --corner tt`, stopped), where the whole bench on the schematic takes about two.

## Cause

Magic writes every gate finger, varactor unit and MIM unit as an instance of its own. The extraction held 546 kit instances against 108 in the schematic netlist: the pairs' 96 fingers, the tail's 90, the bank switches' fingers and the 150 varactor units. The 371 parasitic capacitors add no node, because the extraction has the schematic's 54 nets.

The schematic alone, once its varactors were written as 25 units each (below), ran the bank bench at about the same slow pace, so the varactor units account for much of the cost.

## Fix

`ventankpll/merge.py` rewrites the extraction with every set of parallel fingers of one model, size and nets as a single instance with `m` set to their count, and their junction areas and perimeters averaged so that the totals hold. Resistors stay as drawn and parasitic capacitors between the same two nets are summed. `make layout` writes the result to `build/layout/vco_core_merged.spice`, and both sign-off configurations name it with `extracted`, which signoff checks against the schematic and against Magic's own capacitance. The merged core has 110 instances and the same 371 capacitors, and the bank bench takes 111 to 122 CPU seconds a corner on it.

## Varactor units in the schematic

The kit's varactor symbol writes its unit count both as `VM` and as `m`, so the schematic line `VM=5 m=5` simulated 25 units, while the LVS read it as five and refused the 25 drawn units. The schematic now writes each varactor as an instance array of 25 single units (`CV0P[24:0]`, `VM=1`). At 0.3 V a single line `VM=5 m=5` gives 102.2 fF and 25 single units give 105.2 fF (ngspice by hand at tt), because the model's charge is not exactly proportional to `VM`, so the tank's varactor load rose by 2.9 % with the change.
