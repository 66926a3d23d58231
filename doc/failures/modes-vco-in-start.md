# Modes bench: operating point behind the filter's third pole

Once the d_cosim deck drove the core's new `frac` and `ratio` pins from the logic through kit buffers, the first run of the modes bench at tt (`signoff sim signoff/ventankpll.toml modes --corner tt -j 1` on commit a52693a) stopped in its power-down deck. Its initial operating point failed both gmin stepping methods, and source stepping warned of a singular matrix at the varactors' internal node (`xpll.xvco.xu0.p2`). The bench refuses any ngspice warning of that kind.

## Cause

The deck set vctrl and the filter's zero node by `.ic` and left vco_in, the oscillator's control node behind the lpf cell's third-pole resistor and its bypass, to the solver. The varactors hang on vco_in, and with the logic's buffers in place of the fixed levels the solver did not find a start for it. The same deck with `frac` and `ratio` tied to fixed levels, as before, and the deck with vco_in set by `.ic` both reached their operating point by dynamic gmin stepping, run by hand with the bench's `.spiceinit`.

## Fix

Every start of the modes bench sets vco_in to the same voltage as vctrl (`filter_start` and `lock_initial` in `benches/modes.py`).
