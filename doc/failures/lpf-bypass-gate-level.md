# R3 bypass needs a gate level above the control window

In integer mode R3 must be bypassed between vctrl and vco_in over the whole window of 0.4 to 1.4 V. With `frac` as the only control, the switch that is on in integer mode can only be a PMOS with its gate at `frac` (low). At 0.4 V its gate-source voltage is only −0.4 V, below its threshold, so the bypass opens at the bottom of the window.

## Fix

The lpf cell has a vdda pin and its own inverter for `frac`, and the bypass is a pass gate (NMOS 8/0.15 on the inverted `frac`, PMOS 16/0.15 on `frac`). Every switch of the cell is in series with R3, C3 or the added part of C1 or C2, and none runs from vctrl to a rail.

The pass gate and the varactors on vco_in form a pole between vctrl and vco_in in integer mode. With 0.9 pF on vco_in at tt the gain from vctrl to vco_in at 50 MHz is 0.968 with the present pair and 0.895 with a pair of half the width (4/0.15 and 8/0.15), so the pair was drawn at the larger size. The figures are `int_bypass_gain_50mhz` of `python3 benches/lpf_modes.py --icp 57.602e-6` (commit 5ebca5e), the second on the cell netlist with the two widths and finger counts halved, given by `--netlist`.
