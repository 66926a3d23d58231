# R3 bypass needs a gate level above the control window

In integer mode R3 must be bypassed between vctrl and vco_in for the whole window of 0.4 to 1.4 V. With `frac` as the only control, the switch that is on in integer mode can only be a PMOS with its gate at `frac` (low). At 0.4 V its gate-source voltage is 0.4 V, below its threshold, so the bypass opened at the bottom of the window.

## Fix

The lpf cell has a vdda pin and its own inverter for `frac`, and the bypass is a pass gate (NMOS 8/0.15 on the inverted `frac`, PMOS 16/0.15 on `frac`). In an AC run at tt with 0.9 pF on vco_in, the 4/0.15 and 8/0.15 pair first drawn left a pole near 100 MHz between vctrl and vco_in (0.894 of the gain at 50 MHz). The pair was doubled, which halves that resistance. Every switch of the cell is in series with R3, C1's or C2's added capacitor or C3, and none runs from vctrl to a rail.
