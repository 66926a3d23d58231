# vco_core: oscillator gain over 100 MHz/V at ff_hot

After the bank went to 5 bits, the bank bench at the crossing ff_hot (ff, 1.71 V, 125 °C, passives high) gave a gain of 90.3 to 101.0 MHz/V over 0.55 to 1.25 V in the band nearest 3.2 GHz, above the plan's 100 MHz/V. The other corners stayed between 71 and 90 MHz/V. At 3.2 GHz the tank capacitance is fixed by the coil, so the gain depends only on the varactors' slope, and at ff_hot their slope is steepest.

The three varactor groups were narrowed from W = 2.4 um to 2.28 um, and the fixed MIM was adjusted to keep both ends of the range where they were. A first cut to 2.33 um gave 99.8 MHz/V, too close to the limit.

Runs: `signoff sim signoff/ventankpll.toml bank --corner ff_hot --out build/work/osc/bank3-ff_hot -j 1` (W = 2.4 um), `... bank4-ff_hot` (2.33 um) and `... bank5-ff_hot` (2.28 um), on the working tree of 2026-12-22.
