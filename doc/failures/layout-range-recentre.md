# Range lost to the drawn core's wiring

With the schematic's fixed tank MIM (20 by 30.08 um a node), the extracted core's bank reached 2.785 to 3.262 GHz at tt, and row range_high missed by 18 MHz (`signoff sim signoff/ventankpll.toml bank --corner tt` on the merged extraction). On the schematic with its estimated wire loads the same bench had given 2.896 to 3.462 GHz (CI run of commit f23e52b).

## Cause

The schematic carried 90 fF of estimated wire on each tank node. The extraction has about 85 fF to vss, 36 fF to vdda and 22 fF between outp and outn on each node, which counts twice for the differential mode, and Magic also extracts the MIMs' edge fields (about 90 fF to the varactor gates and 66 fF to the bank's switch nodes on each side). The top band's frequency fell by 5.8 %, which puts about 267 fF more on each node than the schematic had, about 12.6 % of the top band's tank.

## Fix

The fixed MIM `XCFP`/`XCFN` was shortened from 30.08 to 23.46 um, which takes 267 fF off each node (2 fF/um2 and 0.19 fF/um of edge). This is the first attempt, and it held: on the merged extraction the bank gives

| Corner | Lowest, GHz | Highest, GHz | Margins, MHz | Least overlap, MHz | Kvco at the band nearest 3.2 GHz, MHz/V |
|---|---|---|---|---|---|
| tt | 2.909 | 3.461 | 211, 180 | 45.5 | 73.0 to 75.4 |
| ss_hot | 2.798 | 3.380 | 322, 100 | 36.3 | 65.8 to 70.6 |
| ff_cold | 3.021 | 3.540 | 99, 260 | 51.3 | 63.1 to 78.5 |
| ss_cold | 3.084 | 3.622 | 36, 342 | 47.2 | 63.7 to 66.5 |
| ff_hot | 2.759 | 3.336 | 361, 56 | 46.9 | 81.5 to 88.2 |

(`signoff sim signoff/ventankpll.toml bank --corner C` for each corner, working tree of 2026-12-23, before the NMOS pair became low-threshold in `doc/failures/vco-start-ss-cold-extracted.md`; the README gives the figures of the CI run.) The least margins moved from 34 MHz (ss_cold, low end) and 40 MHz (ff_hot, high end) on the schematic to 36 and 56 MHz.

## Extraction figures of that step

The paragraphs below stood in the README while the core was first drawn. They describe the core before the wider NMOS fingers, the 23.04 µm fixed MIM and the higher vmid of `doc/failures/vco-start-ss-cold-extracted.md`, and every bench then ran the oscillator at amp code 8. They are kept here as the record of the step, and were not repeated on the present core.

`signoff run signoff/vco_core.toml` in the CI run of commit 7f5e72b found the layout equal to its schematic, zero errors in the kit's KLayout deck, and one rule in Magic's: licon.16 on each of the 150 varactor units, which a bare varactor from the kit's generator also gives, so the item stands in `signoff/pending` as a tool row. Row core_top holds on the extracted core at all five corners (least 3.336 GHz, at ff_hot). The extraction holds 2409 fF of wiring in all. The tank nodes carry 311 and 313 fF of it: 73 fF to vss, 36 fF to vdda and 22 fF to the other node, and the rest from the MIMs' edges to the varactor gates and the bank's switch nodes. Magic writes every finger and unit as an instance of its own, which made the benches about ten times slower, so `ventankpll/merge.py` merges parallel fingers into one instance with `m` set to their count before simulation (`doc/failures/layout-extracted-device-count.md`).

Two changes followed from the extraction. The fixed tank MIM was shortened from 30.08 to 23.46 µm, because the wiring put about 267 fF more on each node than the schematic's estimate and row range_high missed by 18 MHz at tt (`doc/failures/layout-range-recentre.md`).The loop filter's zero resistor went from 32 to 38 kΩ, so that the loop is centred on the oscillator gain measured on the extracted core (63 to 90 MHz/V against the plan's 80): with the old resistor the model gave 1.40 to 1.94 MHz of bandwidth and 53.6° of phase margin at ss_cold, and with the new one the figures of the extracted-core table above. The extracted core did not start at ss_cold in the vco bench from the starved operating point of its ideal 100 µA bias. A low-threshold NMOS pair mended that but broke drift_cool and the model's noise run at ff_cold, and pairs 12 % wider mended it but moved the tank's frequency more with temperature, so drift_cool failed at ss_hot and ff_hot. The NMOS pair alone 12 % wider (fingers of 2.8 µm, the fixed MIM 23.04 µm) starts it at amp code 10, and vmid 25 mV higher centres the drift margins, whose least is now 0.032 V against 0.003 V before (`doc/failures/vco-start-ss-cold-extracted.md`).

The extraction moves every band end down. The table compares the bank bench on the schematic as it now stands (no wire loads, the shortened fixed MIM) with the same bench on the merged extraction, both by `signoff sim` in the working tree of 2026-12-23 (the schematic through a copy of the configuration without the layout key, with each 25-unit varactor array written as one instance of `m` = 25 to keep the run short). It gives the wiring's whole effect on the range. Band 0 is the lowest frequency.

| Corner | Schematic range, GHz | Extracted range, GHz | Shift of band 0's and band 31's low end, MHz | Shift of band 0's and band 31's high end, MHz |
|---|---|---|---|---|
| tt | 3.083 to 3.796 | 2.909 to 3.461 | −174, −302 | −191, −335 |
| ss_hot | 2.955 to 3.695 | 2.798 to 3.380 | −157, −289 | −172, −315 |
| ff_cold | 3.207 to 3.886 | 3.021 to 3.539 | −186, −310 | −205, −346 |
| ff_hot | 2.905 to 3.643 | 2.759 to 3.336 | −146, −274 | −163, −307 |

These runs predate the wider NMOS fingers and the 23.04 µm fixed MIM of `doc/failures/vco-start-ss-cold-extracted.md`, which moved the range ends by 5 MHz at most (the table of the results above has them). The shift of every one of the 64 band ends lies between those of band 0 and band 31 at each of these corners. At ss_cold the schematic without wiring puts every band centre above the output range, so the bank bench's post script stops there and gives no band ends to compare. Before the fixed MIM was shortened, the extraction had put the tt range at 2.785 to 3.262 GHz.
