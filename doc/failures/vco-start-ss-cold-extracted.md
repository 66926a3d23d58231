# Drawn core that did not start at ss_cold

In the CI run of commit 7f5e72b the vco bench at ss_cold gave no oscillation at any amp code (amp_code8_v = 0.041 V, tail current 0.26 mA at every code), and project row amplitude_reach failed with 16. Every other corner started, and the model and hold benches at ss_cold, which bias the core from the bias cell, locked.

## Cause

At ss_cold (1.71 V, −40 °C) the complementary stack has about 60 mV more supply than the NMOS and PMOS thresholds together. The operating point before start-up is starved: the tail node sits at 7.5 mV with the tail units in deep triode, and each side of the pairs carries about 0.13 mA, so the small-signal gain at start is barely above the tank's loss. The schematic had started from this point, and the extracted core did not. A 300 ns start-up run of the vco deck at ss_cold, from the operating point with a 2 mA kick, showed:

| Netlist | Differential amplitude at 300 ns |
|---|---|
| schematic | 1.35 V |
| extraction, merged | 0.06 pV (decaying) |
| extraction with every parasitic capacitor removed | 1.43 V |
| extraction without the capacitors on tail, bias and trim nets, or on the switch nodes, or on the varactor gates, or from the tank to the supplies (each group alone) | decaying |

So the devices were drawn right, and it is the sum of the wiring, not one net, that tips the starved start-up below unity gain.

## Attempts

1. Low-threshold NMOS pair (`nfet_01v8_lvt`, commit 02af58c). The start-up run above with the pair swapped in the extraction gave 1.35 V at 300 ns and a tail node at 0.20 V, and with the drawn low-threshold pair `signoff sim signoff/ventankpll.toml vco` gave the least amp code reaching 1.0 V as 2 at ss_cold, 3 at tt and 6 at ff_hot, while the bank kept the range at both crossings. The CI run of that commit then failed two other things. Project row drift_cool gave −0.028 V at ss_hot and −0.072 V at ff_hot (the control voltage after cooling with the band held left the window; it had held at every corner with the standard pair on the same core). The model bench stopped at ff_cold, because the tank's `.noise` at the first bias point gave non-finite values with the low-threshold devices. The pair went back to `nfet_01v8`.

2. Wider pairs (working tree of 2026-12-24, runs by `signoff sim signoff/ventankpll.toml BENCH --corner C --out build/sim_BENCH_C` on the extraction of each layout). Both pairs' fingers 12 % wider, NMOS 2.5 to 2.8 µm (W 60 to 67.2) and PMOS 5 to 5.6 µm (W 120 to 134.4), so the PMOS stays twice the NMOS, with the fixed MIM shortened from 23.46 to 22.2 µm to hold the range. It was drawn (the pair rows of `layout/vco_core.tcl` take their finger widths from `pair_wn` and `pair_wp`), with an LVS match and no DRC error but the licon.16 tool row, in 38379 µm². Start-up runs on copies of the extraction had shown first that 10 % more width on the NMOS or on both pairs starts the core at ss_cold at amp code 8 and 15, and 25 % more on the NMOS alone at code 4.

| Figure | standard pair | wider pairs |
|---|---|---|
| amplitude_reach at ss_cold (least amp code reaching 1.0 V) | 16 (none) | 3 |
| amp code 8 amplitude at ss_cold | 0.041 V | 1.454 V |
| range_low at ss_cold, range_high at ff_hot | 3.084, 3.336 GHz | 3.0845, 3.3389 GHz |
| range at tt | 2.909 to 3.461 GHz | 2.912 to 3.460 GHz |
| drift_cool at ss_hot, ff_hot | 0.0032, 0.0102 V | −0.0184, −0.0329 V |
| lock-voltage shift on cooling at ss_hot, ff_hot | −0.361, −0.349 V | −0.383, −0.392 V |
| drift_warm at ss_cold | 0.0586 V | 0.025 V |

The wider pairs start the core, keep the range and row core_top, and leave duty_cycle at tt inside its limits, but the tank's frequency moves more with temperature, so drift_cool fails at ss_hot and ff_hot. The drift budget was already nearly spent with the standard pair: vmid differs by 0.09 V between the two resistor corners of ss (0.762 V at −40 °C for ss_cold, 0.672 V for ss_hot), the warm swing binds at ss_cold on the high side and the cool swing at ss_hot and ff_hot on the low side. Moving vmid by a fixed offset or scaling its temperature slope, computed from the same runs, does not make both positive with the wider pairs: the sum of the two binding margins is −0.008 V. The pairs went back to their standard widths and the fixed MIM to 23.46 µm (the drawn core's extraction is then line for line the one before).

3. Wider NMOS pair alone, with vmid raised (working tree of 2026-12-24, the same `signoff sim` runs). The NMOS fingers went from 2.5 to 2.8 µm (W 60 to 67.2, the PMOS staying at 120, about 1.8 times), and the fixed MIM from 23.46 to 23.04 µm. On its own this gave amplitude_reach 10 at ss_cold and drift_cool 0.0083 V at ss_hot and 0.0111 V at ff_hot, slightly better than the standard pair, so it was the PMOS pair's extra width that moved the tank with temperature in attempt 2. The drift margins had been lopsided at every corner (drift_warm 0.058 V at ss_cold against drift_cool 0.003 V at ss_hot), so the vmid divider was moved 25 mV up (R5 302 to 280.5 µm, R6 66 to 67.2 µm, the same 54 kΩ Thevenin resistance and so the same temperature slope).

| Row | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| amplitude_reach (least amp code reaching 1.0 V) | 3 | 4 | 2 | 10 | 6 |
| drift_warm (V) | 0.093 | 0.139 | 0.103 | 0.035 | 0.142 |
| drift_cool (V) | 0.166 | 0.032 | 0.141 | 0.213 | 0.035 |
| range_low, range_high (GHz) | 2.909, 3.456 | 2.800, 3.378 | 3.019, 3.534 | 3.082, 3.616 | 2.760, 3.334 |

Row core_top gave 3.334 GHz at ff_hot, bias_settling 0.327 µs at tt, and duty_cycle at tt stayed inside its limits. The layout has an LVS match and no DRC error but the licon.16 tool row. Every run above started the tank from an initial condition or a 2 mA kick. From rest this core still did not start at ss_cold, which `vco-start-from-rest.md` covers.
