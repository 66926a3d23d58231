# Fractional jitter held up by the pump's flicker noise

Row frac_jitter (at most 1.5 ps rms at R = 15.625) is missed at every corner by the model bench's estimate. Folding by the pump's mismatch stays small, as the offset current intends, and the modulator's own noise is 0.64 to 1.00 ps, somewhat above the plan's 0.46 to 0.78 ps at the cold corners. The pump's noise is what is too large. It is 2.5 to 6.7 times its integer-mode figure and by itself exceeds the limit at every corner. The row takes the worse of the nominal charge curve and the worst mismatch sample's, with the same pump noise in both.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| frac_jitter_ps | 1.9144 | 1.9760 | 2.1274 | 1.9638 | 2.0257 |
| nominal curve, ps | 1.9080 | 1.9703 | 2.1187 | 1.9529 | 2.0213 |
| modulator, straight curve, ps | 0.7375 | 0.7265 | 0.9167 | 0.9654 | 0.6395 |
| mismatch folding, nominal, ps | 0.0326 | 0.0359 | 0.1431 | 0.1837 | 0.0157 |
| modulator through the worst sample, ps | 0.7544 | 0.7427 | 0.9474 | 1.0042 | 0.6533 |
| pump, ps | 1.6842 | 1.7567 | 1.7808 | 1.6745 | 1.8145 |
| filter, ps | 0.1771 | 0.2451 | 0.1447 | 0.1493 | 0.2475 |
| oscillator, ps | 0.4664 | 0.4407 | 0.6521 | 0.1082 | 0.5576 |
| reference, ps | 0.1010 | 0.1129 | 0.1035 | 0.1007 | 0.1089 |
| integer mode pump, ps | 0.3989 | 0.7025 | 0.2651 | 0.3708 | 0.5412 |
| fractional up current, uA | 58.839 | 48.185 | 71.431 | 65.887 | 47.026 |
| offset current, uA | 8.676 | 7.008 | 10.760 | 9.400 | 7.052 |

The figures are from `signoff sim signoff/ventankpll.toml model --corner C -j 1` at each corner on commit 9110905, one run a corner. Jitter figures are the model bench's estimates, and the worst sample is the worst of the bench's ten mismatch samples of the fractional pump (seeds 1 to 10).

## Cause

In integer mode the pump steers both currents to the dummy node outside the reset pulse, so the noise of its sources reaches the filter for about 0.7 ns a cycle. In fractional mode the offset current source (`xmoff`, 6 µm by 1 µm) conducts into vctrl all the time, and the up current with its reference mirror (`xmref`, `xmmir`, 4 µm by 1 µm, and `xmreff`) reaches vctrl for about 1.6 ns a cycle. All of these are 1 µm devices whose flicker noise dominates below 1 MHz. The fractional up current is also only 0.6 of the integer one, and in band a noise current reaches the output phase as N/Icp. At tt the pump's share of the closed-loop phase noise is −83.3 dBc/Hz at 10 kHz and −90.6 dBc/Hz at 100 kHz, against −106.5 and −109.9 dBc/Hz in integer mode. It falls by only 7 dB a decade, and of the 1.68 ps (summed in quadrature) 0.86 ps lies between 10 and 100 kHz and 1.30 ps between 100 kHz and 1 MHz.

At tt in the pump-noise deck the open-loop noise at vco_in at 100 kHz is 0.49 µV/√Hz with the up current idle (0.39 µV/√Hz of it from `xmoff`) and 1.44 µV/√Hz with it on (1.04 µV/√Hz from `xmmir`). The deck is `noise/frac_pump_noise.sp` of the tt run above. The plan's budget carried the pump's longer noise duty but not the noise of the offset source, which reaches the filter at every instant.

## Fix

No fix has been made. For the row to be met, the pump's share must fall to 1.19 ps at tt and 0.95 ps at ff_cold, with the other sources as they are, so the offset source and the up mirror must lose about half of their flicker noise current referred to the up current. Longer and wider devices for `xmoff` and the mirror would do this. A larger fractional pump current with the filter scaled to the same bandwidth would also help, because a source's noise current grows as the square root of its current. Either change moves the pump bench's rows and the fractional loop's figures, so it needs the pump, modes and model benches at every corner again.

## Status

Open. The row stands in `signoff/pending` with the best figure of the runs above.
