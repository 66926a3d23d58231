# vco_core: large steps at the bank's carries

The first 5-bit bank used one unit MIM of 3.73 um for every bit, with binary multiples of one switch unit. The bank bench at tt showed steps of 1.18 LSB where bit 3 takes over from bits 0 to 2 (code 8) and 1.26 LSB where bit 4 takes over from bits 0 to 3 (code 16), so the largest step was 20.2 MHz against 18.6 MHz at the top code. Each bit's switch carries a junction and wire load on its floating plates that does not scale with the bit's weight (the two pulls, the wire estimate), and an off bit keeps that load in series with its MIM, so the lower bits switch less capacitance per unit than the upper ones.

A least-squares fit of 1/f² against the code bits gave the upper bits 2.1, 3.7, 5.1 and 5.7 % more capacitance per unit than bit 0. The unit MIMs are now 3.82, 3.78, 3.75, 3.72 and 3.71 um for bits 0 to 4, which brings every bit within 0.8 % of its binary weight and leaves the steps rising smoothly with frequency (13.0 to 19.6 MHz at tt).

Runs: `signoff sim signoff/ventankpll.toml bank --corner tt --out build/work/osc/bank1 -j 1` before, `... --out build/work/osc/bank2 ...` after, on the working tree of 2026-12-22.
