# Fractional switches raised the integer C2

The switches that the fractional mode adds to the lpf cell hang capacitance on vctrl in integer mode. The R3 bypass pass gate is on, so its channel and both its diffusions sit on vctrl at the loop's frequencies, and the off switches under C2F and C3 add their drain junctions in series with those capacitors. With C2 drawn as before (9 µm by 9 µm) the cell's fitted C2 rose from 0.1739 pF to 0.2274 pF at tt, and the model's C2 with the varactors from 1.0652 pF to 1.119 pF, and the model's phase margin at tt was 56.67° against 57.38° once C2 was redrawn.

## Fix

C2 is drawn 7.4 µm square, which brings the fitted C2 back to 0.1739 pF, and C2F grew from 15.5 to 16.35 µm so that the fractional C2 stays at 0.671 pF. R and C1 moved by less than 0.1 %.

| Cell | R | C1 | C2 |
|---|---|---|---|
| before the fractional mode (commit 31e8601) | 39.197 kΩ | 14.253 pF | 0.1739 pF |
| with the switches, C2 9 µm | 39.172 kΩ | 14.260 pF | 0.2274 pF |
| with the switches, C2 7.4 µm | 39.160 kΩ | 14.260 pF | 0.1739 pF |

The cell figures are the integer fit of `python3 benches/lpf_modes.py --icp 57.602e-6` at tt, run with the script of commit 5ebca5e on the cell netlists of commits 31e8601 (with a 1 Ω resistor to the vco_in pin that it lacks, given by `--netlist`), 3875fcf and 5ebca5e. The model runs are `signoff sim signoff/ventankpll.toml model --corner tt -j 1 --out build/sim_model_tt` on the trees of commits 9e9ce25 and 5ebca5e.
