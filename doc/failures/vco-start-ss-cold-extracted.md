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

The row stands in `signoff/pending` with this attempt. The model and hold benches, which bias the core from the bias cell rather than the vco bench's ideal 100 µA, start and lock at ss_cold on the extracted core (amp code 4 and band 8 in the CI run of commit 7f5e72b), so the shortfall is the start-up margin from the starved operating point, which the next attempts must raise without moving the threshold (for example a larger start current or a wider NMOS pair).
