# Drift: the oscillator's bias current moved the lock voltage

The drift bench finds the band at vmid at one end of the junction range and holds it at the other. It now takes vmid and the oscillator's current from the bias cell, as the loop does, and judges a landing anywhere within vmid ± 0.21 V. Before the changes below, with the 4-bit bank, a fixed vmid of vdda/2 and a 100 uA ideal current, the rows read −0.203 V (drift_warm) and −0.206 V (drift_cool) at tt in the CI run of commit 739d6d4.

| Attempt | Change | drift_warm at tt | drift_cool at tt | Lock voltage shift |
|---|---|---|---|---|
| 1 | vmid rises 2.2 mV/°C (a divider plus one beta-multiplier unit), 5-bit bank, bias cell in the bench | −0.316 V | −0.288 V | 0.775 V |
| 2 | ib_vco taken from the V/R reference in place of the beta multiplier | −0.131 V | −0.125 V | 0.59 V |
| 3 | V/R reference given its own vdda/2 divider, apart from vmid | +0.176 V | +0.199 V | 0.285 V |

In attempt 1 the oscillator's current came from the beta multiplier, which gives 76 uA at −40 °C and 133 uA at 125 °C. The tank's frequency falls by about 0.65 MHz for each microampere (the larger swing loads the varactors), so the band's drift grew from 29 MHz with a fixed 100 uA to 62 MHz, 0.775 V at 80 MHz/V. The same bench with an ideal 100 uA gave a shift of 0.347 V and margins of +0.112 and +0.137 V, which located the cause.

Attempt 2 fed ib_vco from eight units of the V/R mirror, but the V/R loop used vmid itself as its reference, so the pump current and the oscillator current followed vmid's slope (see bias-vmid-reference). Attempt 3 separates the two. The oscillator current now falls by about 8 % from −40 to 125 °C with the rhigh resistor's temperature coefficient, and the shift is 0.22 to 0.30 V at the five corners.

After the varactor trim (vco-kvco-ff-hot) ib_vco was moved to ten LVT units of the V/R mirror (121 uA at tt, 96 uA at ss_hot, 153 uA at ff_cold). The rows now read:

| Corner | drift_warm | drift_cool | Lock voltage shift |
|---|---|---|---|
| tt | 0.197 V | 0.221 V | 0.263 V |
| ss_hot | 0.270 V | 0.116 V | 0.248 V |
| ff_cold | 0.188 V | 0.107 V | 0.188 to 0.196 V |
| ss_cold | 0.139 V | 0.270 V | 0.289 V |
| ff_hot | 0.283 V | 0.128 V | 0.231 V |

With eight units (97 uA at tt) the tt rows were 0.165 V and 0.188 V.

Runs: `signoff sim signoff/ventankpll.toml drift --corner tt --out build/work/osc/drift1 -j 1` (attempt 1), `drift2` (attempt 2), `drift3` (attempt 3), the ideal-current copy of the deck in `build/work/osc/drifti1`, `drift4-<corner>` with eight units and `drift5-<corner>` with ten units, on the working tree of 2026-12-22. A repeat at tt (`drift6-tt`) gave the same figures.
