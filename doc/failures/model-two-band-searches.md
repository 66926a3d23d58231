# Two Python copies of the band search

The model, loop and hold benches measure the dividers, the amp_ok code and the detector on the band that the control logic lands in, so that band must be the RTL's. `measure_blocks` picked it with `search_band`, a Python copy of the search rule run on the bank's sum of single bits at vmid, and the loop bench picked its own with a second copy (`Tank.search`) on the fitted tuning law. The first copy landed one band below the logic at ss_hot, so the dividers' tank run, the amp_ok code and the varactor points of the tuning fit were taken on band 24 while the logic locked in band 25.

## Cause

The single bits of the bank do not add exactly in capacitance. On the bank points at vmid of the runs below, the sum of single bits puts the bands near the target 5 to 13 MHz higher than the tuning law fitted to all eleven tank runs, whose miss at the landed band is at most 0.53 MHz.

| Corner | Band | Sum of single bits | Tuning law | Measured (dividers run) |
|---|---|---|---|---|
| ss_hot | 24 | 3194.5 MHz | 3189.1 MHz | |
| ss_hot | 25 | 3215.4 MHz | 3204.8 MHz | 3204.8 MHz |
| ff_hot | 26 | 3189.2 MHz | 3180.7 MHz | |
| ff_hot | 27 | 3210.1 MHz | 3197.3 MHz | 3197.9 MHz |

At ss_hot the sum makes band 24 the nearer code (5.5 against 15.4 MHz), where the counts of the logic pick band 25 (4.8 against 10.9 MHz on the law). At ff_hot the sum still picks band 27 on these points, by 10.1 against 10.8 MHz, which is a near tie and no agreement.

## Fix

There is one search, the RTL's. `python3 benches/logic.py search` runs `pll_ctrl` in run mode in Icarus against the Plant of a Parameters file (case module `benches/logic/search_case.py`), from reset until preset falls after BAND or cal_fail rises, with the same plant seed as the start-up case, and returns the band code. `measure_blocks` now runs in this order:

1. The pump sweep and the seven bank codes at vmid.
2. The tank run with dividers at vmid and the three varactor points, all on the code nearest the target at vmid on a least-squares fit of the bank points alone (the varactor band). This code only places the varactor points.
3. The tuning fit on these eleven points.
4. The RTL search on Parameters with the fitted law, vmid, and the divider delay and amp_ok code of the varactor band's dividers run, nominal elsewhere. Under preset only the bands at vmid move the count.
5. The tank run with dividers on the landed band, when it differs from the varactor band, for the divider delay and the amp_ok code. The law is not refitted, so that the start-up sees the same bands at vmid as the search, and the law's miss at the landed band is held to the fit's 5 MHz limit instead.
6. The filter and detector deck, with the pump held at the landed band's lock voltage on the law.

The loop and hold benches take the band from the table of `measure_blocks` (`--band` still overrides it), and the model bench prints `search_band_code` and fails when the start-up locks in another band. `search_band`, `_bank_at_vmid`, `Tank.search`, the loop bench's `FittedBank` and `measure_corner` are removed. The ngspice runs are those of before, plus one dividers run at a corner where the landed band differs from the varactor band, which happened at none of the five.

## Runs

`signoff sim signoff/ventankpll.toml model --corner CORNER -j 1` on the files of commit 8f007a3 (working tree of 2026-12-23), beside the README's model rows from the CI run of 68699bc.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Varactor band, search band, start-up band | 20, 20, 20 | 25, 25, 25 | 14, 14, 14 | 9, 9, 9 | 27, 27, 27 |
| Detector held at | 0.8737 V | 0.9158 V | 0.8843 V | 0.7043 V | 0.9971 V |
| Lock voltage landed (68699bc) | 0.8738 V (0.874) | 0.9158 V (0.934) | 0.8844 V (0.884) | 0.7045 V (0.705) | 0.9971 V (0.997) |
| Bandwidth (68699bc) | 1.858 MHz (1.858) | 1.829 MHz (1.714) | 2.006 MHz (2.006) | 1.583 MHz (1.583) | 2.149 MHz (2.149) |
| Phase margin (68699bc) | 59.14° (59.1) | 59.29° (59.5) | 57.65° (57.6) | 55.14° (55.1) | 58.38° (58.4) |
| Jitter, estimate (68699bc) | 1.165 ps (1.165) | 1.042 ps (1.061) | 1.207 ps (1.207) | 0.387 ps (0.387) | 1.231 ps (1.231) |
| Reference spur (68699bc) | −91.34 dBc (−91.3) | −86.23 dBc (−85.9) | −80.02 dBc (−80.0) | −74.83 dBc (−74.8) | −102.10 dBc (−102.1) |
| Lock time (68699bc) | 22.38 µs (22.38) | 21.58 µs (21.64) | 21.63 µs (21.63) | 21.41 µs (21.41) | 21.41 µs (21.41) |
| CPU time of the bench | 173 s | 162 s | 194 s | 220 s | 185 s |

Only ss_hot moved, because only there were the varactor points on another band before. Band 25's own points put its lock voltage at 0.916 V, where the law fitted through band 24's points had put it at 0.934 V. The tank runs of band 25 read 3204.8 MHz at 0.974 V and 3170.8 MHz at 0.524 V, so 3.2 GHz falls near 0.91 V on band 25 itself. The kvco there is 81.6 MHz/V and the pump current 76.2 µA. The search itself takes 3 to 4 CPU seconds.
