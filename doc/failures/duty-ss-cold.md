# Duty cycle at ss_cold

The 1.6 GHz clock passes seven CMOS stages between the first inverter of cml2cmos and clk_out, and every one of them rises more slowly than it falls. The stages alternate in polarity, so their skews cancel in pairs only as far as the pairs are equally loaded. At tt the remainder was balanced by the first inverter, whose share was +2 %. At ss and -40 C the pfets lose more strength than the nfets, the first inverter's share fell to +0.6 %, every later skew grew by 2 to 7 times, and the heavily loaded stages (cml2cmos out, the outbuf mux and the output driver) won. The nominal duty cycle fell to 46.5 %, and mismatch spread it by a standard deviation of 1.05 %, where the CI run of commit aa2559b spread tt over 1.3 % in all.

The contributions below are each stage's change of the duty cycle at clk_out, taken at vdd/2 on the decks of the baseline runs (`build/work/duty/base` at ss_cold, and `base_tt` from the same command with `--samples 0`) with every inner node written out (copies of the decks in `build/work/duty/probe`, working tree of 2026-12-22). The spread is over the ten ss_cold samples.

| Stage (driving device) | tt (%) | ss_cold (%) | Spread at ss_cold, 1 sigma (%) |
|---|---|---|---|
| div2 and input pair (Mina, Minb) | 0.00 | 0.00 | 0.32 |
| AC coupling against replica trip (Mrpp, Mrpn) | 0.15 | 0.44 | 0.18 |
| first inverter p1 (Mp1p, Mp1n) | 2.04 | 0.61 | 0.52 |
| p2 (Mp2p, Mp2n) | 0.63 | 2.77 | 0.42 |
| cml2cmos out (Moutp, Moutn) | -1.66 | -4.18 | 0.13 |
| outbuf nin (Mginpa, Mginna) | 0.51 | 1.44 | 0.16 |
| outbuf mux (Mmuxpa, Mmuxna) | -1.69 | -3.51 | 0.15 |
| outbuf mid (Mdrv1p, Mdrv1n) | 0.77 | 2.86 | 0.18 |
| clk_out (Mdrv2p, Mdrv2n) | -0.58 | -3.94 | |
| clk_out duty cycle | 50.17 | 46.49 | 1.05 |

Sizing could not close it. Widening any single pfet on the path (Moutp, Mp2p, Mdrv1p, Mdrv2p, the mux or gate pfets) moved ss_cold only 1.3 to 1.6 times as far as tt. Mdrv2p at 40 um, for example, gave 49.87 % at ss_cold and 53.11 % at ff_hot on the nominal decks.

## Fix

outbuf now holds its own duty cycle with a loop. A trim inverter beside drv1, driven by mux, has a pfet and an nfet in series whose gates both take vc, so a higher vc strengthens the pull-down of mid and lengthens the high time of clk_out by about 20 % a volt. clk_out is averaged through two RC poles of about 0.3 ns each, and an NMOS pair with a PMOS mirror compares the average with vdd/2 from a resistor divider and integrates the difference on Cint. The loop takes out the skew of every stage from div2 to clk_out and their mismatch, and what remains is the offset of the pair, the mirror and the divider. The bias, the divider and the amplifier are switched off in power-down, and vc is then held at ground.

The loop adds about 0.2 mA to outbuf (1.33 mA at tt, from 1.12 mA). It starts from a rail after the operating point and is within about 1 % by 15 ns, when the bench starts to measure, and settled by about 35 ns. The nominal decks of attempt 3, run to 80 ns in `build/work/duty/long`, give a duty cycle from 50 to 80 ns within 0.26 % of the bench's figure from 15 to 30 ns at every corner (the largest difference is at ff_hot, 50.18 against 50.44 %). cml2cmos and the load on clk1g6 seen by div16 are unchanged.

## Attempts

Every attempt was run at each corner with its ten samples, as `signoff sim signoff/ventankpll.toml buf --corner CORNER --out build/work/duty/RUN -j 2`, on the working tree of 2026-12-22. The baseline was `build/work/duty/base` at ss_cold.

| Run | Change | tt (%) | ss_hot (%) | ff_cold (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|---|---|---|
| base | none | | | | 44.27 to 48.15 | |
| a1_CORNER | trim loop, 10 kohm divider arms | 49.39 to 50.47 | 49.48 to 50.66 | 49.24 to 50.20 | 49.01 to 49.99 | 49.66 to 50.61 |
| a2_CORNER | 30 kohm arms, lower arm 0.5 um longer | 50.07 to 50.83 | 50.09 to 50.96 | 50.02 to 50.55 | 49.96 to 50.54 | 50.09 to 50.84 |
| a3_CORNER | 30 kohm arms, equal | 49.88 to 50.64 | 49.91 to 50.76 | 49.82 to 50.36 | 49.76 to 50.34 | 49.90 to 50.65 |

In attempt 1 the on-resistance of the divider's pfet switch, in series with a 10 kohm arm, lowered vdd/2 and held every corner about 0.3 % low. Longer arms in attempt 2 cut that error to a third, but the extra 0.5 um on the lower arm overshot, so attempt 3 keeps the arms equal. Attempt 3 is the design, and it meets duty_cycle and the stretch row duty_cycle_tight at all five corners. bypass_clock, bypass_swing, power_down_low and divider_margin hold at every corner in all three attempts.
