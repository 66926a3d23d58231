# Tank runs with vctrl held stiff

The transistor run of the loop bench drifted by 20 to 70 ps over its ten cycles, and clk_out read 1.5990 GHz at ff_cold in the CI run of commit 44e967c, on the lower limit of the project row lock_frequency. The whole core's oscillator ran 1.6 to 2 MHz below the tuning law that the settling run's stand-in had been fitted to.

## Cause

The tank decks of the loop bench and of the model's block measurements drove vctrl from a source through 1 kOhm and nothing else. In the core, vctrl also carries the filter's C2, the R and C1 branch and 15 fF of wire, and the tank's swing leaves a ripple of about 48 mV peak to peak on it. The varactors see that ripple, so the same mean vctrl gives a lower frequency. The tank deck of ff_cold, band 14 at 0.864 V, gave 3201.06 MHz from 30 to 35 ns as it was and 3199.39 MHz with the lpf cell and the wire added on vctrl (two runs of `tank_b14_v864.sp` from the loop bench, in ngspice by hand).

A second, smaller effect was found on the way. Once the tank swings, the varactor bias ladder (nodes vbl and vbm of `vco_core`) is pushed up by about 28 mV and relaxes over about 50 ns, so the oscillator still rises by about 2 MHz over the first 100 ns of any run that starts from the operating point (a 120 ns run of the same deck). The ladder settles back to its operating-point level, so starting it at its settled level does not help. It was left as it is, and the law is still read from 25 to 40 ns.

## Fix

Both tank decks now carry the lpf cell and the 15 fF wire on vctrl, as `pll_core` does. The noise decks keep vctrl held, because the filter's resistor is counted as its own source there.

In `signoff sim signoff/ventankpll.toml loop` on the working tree of 2026-12-23 the transistor run gave:

| Corner | Largest phase error, ten cycles | clk_out | Before (CI run of 44e967c) |
|---|---|---|---|
| ff_cold | 16.6 ps | 1.5997 GHz | 53.6 ps, 1.5990 GHz |
| ss_hot | 25.1 ps | 1.5999 GHz | 49.4 ps, 1.5994 GHz |

The ff_cold run had the loop bench's tank decks changed but not yet the model's, and gave model_error_pct 7.37 against 3.48 before. That is why the model's deck was changed too: the model and the stand-in must share one tuning law. The ss_hot run had both.
