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
