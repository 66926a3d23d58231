# Hold bench at ss_cold: the first feedback period jumps

In the clean-clone `.ci/run` of commit 94409b4 the hold bench at ss_cold read clk_out at 1.5971 GHz, under the 1.599 GHz of row lock_frequency_crossings, with a largest phase error of 163.5 ps. The run started in band 6 at amp code 0 from the lock state of the band's law (vctrl and C1 at 0.8406 V) with −9.2 ps of phase error. The first counted cycle read −11.9 ps and the second −163.5 ps, after which the loop pulled the error back by about 10 ps a cycle, so the ten cycles over which clk_out is counted were still slewing. At ff_hot the same bench gave 1.5997 GHz and 19.1 ps, and the CI run of commit 2206872 gave 1.5993 GHz at ss_cold.

## Runs

| Tree | Command | First counted feedback edge | Second cycle | clk_out | Largest error |
|---|---|---|---|---|---|
| 94409b4 (CI) | `.ci/run` | 3.530 ns | −163.5 ps | 1.5971 GHz | 163.5 ps |
| 94409b4 | `signoff sim signoff/ventankpll.toml hold --corner ss_cold -j 1` | 3.538 ns | −163.5 ps | 1.5971 GHz | 163.5 ps |
| 96717c3, before the counted detector threshold | same | 3.941 ns | +54.7 ps | 1.5976 GHz | 56.3 ps |

## Cause

Not found yet. Both trees jump in the first period after the transistor pre-run, by amounts of opposite sign, so the counted detector threshold does not cause the jump. It comes from the start of the transistor run, from the pre-run's choice of the first feedback edge or from the state that the divider (`mmd`) or the tank carries out of it. The jump is larger than the −9.2 ps that the start sets, and the ten-cycle run is too short for the loop to settle from it at the bandwidth of ss_cold.

## Status

Open. It stands in `signoff/pending` as lock_frequency_crossings at ss_cold, with no attempt at a fix made yet.
