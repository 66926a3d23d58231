# Hold bench at ss_cold: the first feedback period jumps

In the clean-clone `.ci/run` of commit 94409b4 the hold bench at ss_cold read clk_out at 1.5971 GHz, under the 1.599 GHz of row lock_frequency_crossings, with a largest phase error of 163.5 ps. The run started in band 6 at amp code 0 from the lock state of the band's law (vctrl and C1 at 0.8406 V) with −9.2 ps of phase error. The first counted cycle read −11.9 ps and the second −163.5 ps, after which the loop pulled the error back by about 10 ps a cycle, so the ten cycles over which clk_out is counted were still slewing. At ff_hot the same bench gave 1.5997 GHz and 19.1 ps, and the CI run of commit 2206872, which still had div16 in place of mmd, gave 1.5993 GHz at ss_cold.

## Cause

The counted feedback edge at ss_cold was the first rise that mmd gave after the operating point, and that rise is not launched by a clock edge. At ss_cold the operating point leaves fb low, the release latch's output `hold` high and the dynamic nodes f1 and a0 at 0.57 V. cml2cmos gives its first clk1g6 edges only after 2 ns, and its first whole low phase lasts about 150 ps, so the release latch is only partly written before clk rises at 2.76 ns. `hold` then falls over 400 ps while clk is high, and ck and ckf rise with it at 3.16 ns, 400 ps after the clk edge where a clocked ckf edge comes 171 ps after it. f1 and fb follow, and fb rose at 3.538 ns, 244 ps after a tank rise against 95.6 ps for every later edge. The first counted period was therefore about 150 ps short, which the detector read as the −163.5 ps of the second cycle.

At tt, ss_hot, ff_hot and ff_cold the operating point leaves fb high, so the divider gives a fall before its first rise, and the counted edge falls within 13 ps of its steady place relative to the tank (CI runs of commit 94409b4). In the tree of 96717c3 the jump was +54.7 ps with the counted edge at 3.941 ns, but that run was not traced.

The candidates named with the fault were checked against the same run. The tank had its steady amplitude (0.93 V) from 3 ns and ran 0.6 MHz above the law at 5 to 10 ns, which moves the phase by about 2 ps a cycle. The converter's delay from div2 to clk1g6 grew by 40 ps over the first counted cycle, which made that period longer and so took some of the jump back. The feedback edges' place relative to the tank moved by 2.6 ps over the second cycle and by less than 0.3 ps a cycle after it. The loop's start voltage was within 1.5 mV of the law's lock voltage at the counted edge. None of these is near 150 ps.

This is a property of the transistor run's start from the operating point. In the chip mmd wakes when pd falls, several microseconds before the loop is closed at the end of the band search.

## Fix

The transistor pre-runs now count only a rise that follows a fall of fb (`fall_first` of `settle.whole_period_edge` and `settle.write_until_whole_phase`, set by `benches/loop.py`). At ss_cold the counted edge moves to the divider's second rise, about 13.4 ns, and the first rise is met by a reference edge of its own, as the short pulses at the other corners are. The other corners count the same edge as before, because fb starts high there.

## Runs

The trace of the clock path was made once for this note by rerunning the CI's deck `lock.sp` of commit 94409b4 to 16 ns with the nodes of div2, cml2cmos and mmd saved. The runs with the fix were made on commit c197f1b, with the run folders under `/work/runs/hold-cold/`.

| Tree | Command | Counted feedback edge | Second cycle | clk_out | Largest error |
|---|---|---|---|---|---|
| 94409b4 (CI) | `.ci/run` | 3.530 ns | −163.5 ps | 1.5971 GHz | 163.5 ps |
| 94409b4 | `signoff sim signoff/ventankpll.toml hold --corner ss_cold -j 1` | 3.538 ns | −163.5 ps | 1.5971 GHz | 163.5 ps |
| 96717c3, before the counted detector threshold | same | 3.941 ns | +54.7 ps | 1.5976 GHz | 56.3 ps |
| c197f1b | `signoff sim signoff/ventankpll.toml hold --corner ss_cold -j 1 --out /work/runs/hold-cold/hold_ss_cold_c197f1b` | 13.386 ns | −7.7 ps | 1.6001 GHz | 17.8 ps |
| c197f1b | same at ff_hot, `--out /work/runs/hold-cold/hold_ff_hot_c197f1b` | 8.129 ns | −0.8 ps | 1.5997 GHz | 19.1 ps |

At ss_cold the fixed run took four pre-runs, one of which found the first rise moved and ran again to 16 ns. The phase error went from −11.0 ps to +17.8 ps over the ten cycles, towards the detector's balance, and every feedback period held 32 oscillator cycles. At ff_hot the counted edge and every figure equal those of the CI run. The ff_hot run took 2055 CPU seconds here against 1109 in CI for the same decks, so this machine runs them about 1.85 times slower. The ss_cold run took 2285 CPU seconds, about 1235 at the speed of CI against 1008 there before the fix, because its pre-runs now reach 13.4 ns and four were needed in place of two.

The loop bench shares the pre-runs. `signoff sim signoff/ventankpll.toml loop --corner tt -j 1 --out /work/runs/hold-cold/loop_tt_c197f1b` counted the same edge at 8.161 ns after the same four pre-runs and gave the CI run's figures: lock 7.34 ps, model_agreement 4.95 %, lock_frequency 1.6003 GHz and power 14.713 mW, all met. The loop bench was not run at ss_hot or ff_cold, where fb also starts high.

## Status

Met. Row lock_frequency_crossings holds at ss_cold and ff_hot with the fix. In the clean-clone `.ci/run` of commit dfe59c9, with the detector's three-bit counter, the hold bench read 1.6001 GHz and 17.94 ps at ss_cold and 1.5997 GHz and 19.09 ps at ff_hot.

