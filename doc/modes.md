# Modes and start-up on transistors

In these runs `pll_ctrl` runs in Icarus inside ngspice through the XSPICE `d_cosim` model, and closes its loops around the whole `pll_core` on transistors. The product RTL in `rtl/` is compiled unchanged with `benches/modes/pll_ctrl_cosim.sv`, a bench wrapper that packs the logic's ports into one input and one output vector, makes the register writes and reads, and logs what the logic does. `benches/modes.py` writes the decks with `ventankpll/cosim.py` and measures them.

## Connection

The wrapper's vectors are listed most significant bit first, as the Icarus shim maps them.

| Vector | Bits | Nets of `pll_core` |
|---|---|---|
| input, 5 bits | ref_clk, fb_clk, cnt_clk, amp_ok, wide_pulse | ref_in, fb_clk, cnt_clk, amp_ok, wide_pulse |
| output, 19 bits | band[4:0], amp[3:0], preset, bypass, pd, lock, frac, ratio[4:0] | the same names, with lock to the bench only, and frac and ratio to no net |

Each input is sensed by an `adc_bridge` with both thresholds at half the supply, and each of fb_clk, cnt_clk, amp_ok and wide_pulse also drives a kit inverter as the logic's input pin. Each output leaves through a `dac_bridge` into a kit `buf_2`, which drives the core as the synthesised logic would. `frac` and `ratio` reach the core's `frac` and `ratio4` to `ratio0` pins in the same way, and start at integer mode and ratio 16 (ratio4 is one of the inverted bits).

| Model | Setting | Reason |
|---|---|---|
| `adc_bridge` | 30 ps rise and fall delay | about a kit inverter at the logic's input |
| `d_cosim` | 350 ps output delay | the kit flip-flop's clock to Q, since every output of `pll_ctrl` comes from a flop |
| `dac_bridge` | 50 ps rise and fall time, 0 to vdd | an edge as fast as a kit flop's output, reshaped by the kit buffer |

XSPICE gives 1 ns to all three by default, which is a tenth of a reference period and would shift every logic edge against the reference by far more than the gates do.

`d_cosim` starts every output at zero and changes nothing at the operating point. The deck therefore inverts (`~`) the output bits whose start level is one, and the wrapper inverts the same bits back (`+start_levels`), so the core's operating point sees the levels that the logic holds at the start of the run.

## Start states

| Start | Logic | Core at the operating point | Runs |
|---|---|---|---|
| reset | rst_n low until the falling reference edge after `+reset_cycles` rising ones | pd high, band 16, amp 8, preset low | bypass, start-up |
| bias | BIAS with its 100-cycle timer full, band 16, amp 8 | pd low, preset high, tank and divider kicked | power-down |
| band | BAND with the search's start pulse, band 16, amp code given | pd low, preset high, tank and divider kicked | band search |
| track | TRACK entered from BAND (no preset, 10 µs timer full), band and amp given | pd and preset low, filter at the lock voltage, detector flops clear | lock |

The start-up run adds a 2 fF route imbalance on tankp, as the vco bench does. The bias, band and track starts are bench-side deposits into the sequencer and its output flops, made one picosecond after a reset pulse. Every reset synchroniser of `pll_ctrl` is released with them, as it would be long after reset (`doc/failures/modes-lock-first-window.md`). A cold start of the core from power-down takes about 330 ns to amp_ok at tt, or 33 reference cycles at about 20 CPU seconds each, which is more than the whole budget of a CI bench, so only the start-up run makes it.

## Power-down and bypass

Bench `modes` of `signoff/ventankpll.toml` makes two short runs at each corner where its rows stand.

- Power-down: the logic starts in BIAS with the core at its operating point. CTRL is written with mode 3 at the first reference cycle, so the logic restarts from OFF and asserts pd about 21 ns after the write, when clk_out has toggled over 40 times. The run ends two reference cycles later. The core's tail gate line and filters keep drawing tens of microamperes for tens of microseconds after pd, so the leakage is taken from the operating point of the core held by kit buffers at the levels that the logic drove at the end of the run.
- Bypass: the logic comes out of reset with the core powered down, and CTRL is written with mode 2 at the second reference cycle. Bypass and pd reach the core about 20 ns after the write, and clk_out is measured over the whole reference cycles that follow. Nothing in this run is faster than the reference, so its step limit is 50 ps, half the reference's 100 ps edge.

| Figure | Row | tt | ff_hot |
|---|---|---|---|
| Highest clk_out level from a cycle after pd | pd_write_clk_out, at most 0.1 V | 0.0000 V | 0.0003 V |
| Static supply current of the core left in power-down | pd_write_leakage, at most 30 µA | 0.0175 µA | 9.95 µA |
| clk_out frequency in bypass | bypass_write_clock, 99.9 to 100.1 MHz | 100.0000 MHz | 100.0000 MHz |
| clk_out swing in bypass | bypass_write_swing, at least 1.5 V | 1.854 V | 1.746 V |
| Supply current before the write |  | 9.26 mA | 8.54 mA |
| Supply current over the run's last half cycle, 19 to 24 ns after pd |  | 73 µA | 138 µA |
| pd at the core after the mode 3 write, bypass after the mode 2 write |  | 20.9, 20.5 ns | 20.9, 20.5 ns |
| CPU time of the bench (both runs and the operating point) |  | 172 to 214 s | 151 to 209 s |

The figures come from `signoff sim signoff/ventankpll.toml modes --corner tt --out build/sim_modes` and `--corner ff_hot`, working tree of 2026-12-24 (branched from commit 0ce42a9, like the runs below), on the extracted `vco_core` and the schematics of the other leaves. The CI run of commit 0943740 holds the same rows on the present tree (README, results). The CPU times span three runs at tt and two at ff_hot, made while the long runs below and other simulations shared the machine. The leakage row is held to 30 µA, three times the ff_hot figure, to leave room for the kit's leakage spread beyond its corner while standby stays near 50 µW. The rows stand at tt and at ff_hot, where the core leaks most, because the bench costs three to four CPU minutes a corner and the buffer bench already holds bypass and power-down at every corner.

## Start-up

The start-up and lock runs below were made on a tree branched from commit 0ce42a9: they simulate the standard NMOS pair and the earlier vmid divider (before attempt 3 of `doc/failures/vco-start-ss-cold-extracted.md`) and the logic before its count registers (`doc/failures/logic-count-path-timing.md`), and were not repeated on the present tree.

`make cosim_startup CORNER=tt` makes two runs side by side, because the whole start-up from reset through the first two band steps would take over 500 reference cycles at about 20 CPU seconds each.

- `startup`: from reset with the core off, through OFF, BIAS and the amplitude trim on the real amp_ok, until the logic has entered BAND.
- `search`: the band search's first two steps from the start of BAND, counting the real cnt_clk, with the logic deposited there at the amp code given (`COSIM_AMP`, or the block measurements' landed code) and the core at the operating point of that state.

The figures below come from `python3 benches/modes.py startup --corner tt` and `python3 benches/modes.py search --corner tt --amp 3`, started side by side on the working tree of 2026-12-24 (commit f81d64a has the same decks and wrapper). Every run simulates the extracted `vco_core` with a 6.25 ps step limit.

| Start-up run, from reset | tt |
|---|---|
| rst_n released, pd falls at the core (BIAS) | 25.0 ns, 130.7 ns |
| amp_ok rises after pd falls | 329 ns |
| Amp codes driven in AMP, 30 cycles each, and amp_ok at each step's end | 7 high, 3 high, 1 high, 0 low (fell 21 ns after the code), 1 high (rose 40 ns after the code) |
| Amp code chosen (AMP_RESULT) | 1 |
| BAND entered, first band code | 2.34 µs, 16 |
| States read from STATUS | OFF, BIAS, AMP, BAND |
| CPU time, 290 reference cycles | 6088 s |

The model bench lands on amp code 3 at tt, where the vco bench's core is biased by an ideal 100 µA. Here the core is biased by its own bias cell and amp_ok already holds at code 1.

| Band search run, from the start of BAND | amp code 3 |
|---|---|
| Band 16: count in 128 cycles (COUNT read), frequency at 12.5 MHz a count | 254 (254), 3.175 GHz |
| Band 24: count, frequency | 265 (not read before the run's end), 3.3125 GHz |
| Bands driven | 16, 24, 20 |
| CPU time, 300 reference cycles | 6576 s |

The count is the low byte of the search's 12-bit window count in COUNT, and the wrapper also logs the whole count when each window closes. Band 16 counts below the target of 256, so the search keeps bit 4 and tries band 24, which counts above it, so the next code is 20. Both start-up runs took 1 h 46 min and 1 h 56 min of wall time side by side with the lock runs. A second search run at amp code 1, the code that the start-up run chose (`python3 benches/modes.py search --corner tt --amp 1`, same tree), counted 255 in band 16 and 266 in band 24 and went on to band 20, in 6668 CPU seconds. At the logic's amp code band 20 runs about 32 MHz faster than at code 8, where the model bench fits the bank (3.2321 GHz at 0.797 V at code 3 against 3.2003 GHz), so its lock voltage would have fallen to about 0.36 V, under the 0.4 V end of the control window, had the search kept band 20. It does not, because it counts the real frequency, and the runs of the next section land the model bench's own search in band 17 at 0.882 V.

## Start-up at the landed code

After the benches moved to the amp code that the trim lands on (`doc/failures/vco-trim-operating-point.md`), both halves of `make cosim_startup CORNER=tt` were made again, side by side, on the core with wider NMOS fingers, still all of standard threshold, and the later vmid divider and the logic with its count registers: `python3 benches/modes.py startup --corner tt` and `python3 benches/modes.py search --corner tt`, the second at the code of its own block measurements, working tree of commit 3053381 of 2026-12-24. The bias cell's vmid divider and the NMOS pairs' threshold were changed after these runs, and they were not repeated on either.

| Figure | Real logic on transistors | Model bench at tt on the same tree |
|---|---|---|
| Amp codes driven in AMP | 7, 3, 1, 0, then 1 | trim trials 7, 3, 1, 0 |
| Amp code chosen (AMP_RESULT) | 1 | 1 |
| rst_n released, pd falls, amp_ok rises after pd | 25.0 ns, 130.7 ns, 329 ns | |
| Band 16, count in 128 cycles | 255 | 255.0 on the fitted law at vmid |
| Band 24, count in 128 cycles | 266 | 266.0 |
| Bands driven | 16, 24, 20 by the run's end | 16, 24, 20, 18, 17, then the pair 16 and 17 |
| Band landed | not reached in the run | 17 |
| CPU time | 6466 s (290 cycles), 6762 s (300 cycles) | |

The real logic chose the same amp code as the model bench's trim, in the same order of trials, and its first two band steps took the same decisions as the RTL's search against the model's tuning law. The search run stops after those two steps, because the remaining three short windows and the two 512-cycle windows would take about 1500 more reference cycles at about 22 CPU seconds each. The landing in band 17 is therefore the model bench's, on the law whose counts in bands 16 and 24 equal the transistors' to the count.

## Lock

`make cosim_lock CORNER=tt` starts the loop in lock as the hold bench starts its transistor run. The block measurements give the band of the RTL's search, three tank runs at amp code 8 give the band's lock voltage, and the model gives the static phase error. The logic is deposited in TRACK as if entered from BAND, which is the state in which it qualifies lock after a search. Band hold (mode 1) would reach TRACK by a register write, but only after BIAS, a held amplitude step and 3 µs of preset, about 430 reference cycles before the first window. Short runs of the same deck first find the feedback edges up to the divider's first whole period and place a reference edge at each, so that the detector starts idle and wide_pulse stays low. The run then counts 160 reference cycles.

The figures below come from `python3 benches/modes.py lock --corner tt --amp 8` on the working tree of 2026-12-24 (commit 4b9faad), with the extracted `vco_core` and a 6.25 ps step limit, which is what `make cosim_lock CORNER=tt` now runs. The amp code is the hold bench's, because the block measurements fit the bank at that code. At amp code 3, the model bench's landed code, the tank runs of band 20 gave 3.2321 GHz at 0.797 V against 3.2003 GHz at code 8, so the lock voltage fell to 0.362 V, under the 0.4 V end of the control window. The first lock run was made there, and it held the loop in lock without raising `lock` because of a fault in the bench's start (`doc/failures/modes-lock-first-window.md`).

| Lock run | tt |
|---|---|
| Band, amp code, lock voltage of the law, start error (model) | 20, 8, 0.7926 V, 13.4 ps |
| Alignment runs, first whole feedback period at | 2, 9.363 ns |
| lock rises (STATUS reads LOCKED) | 1.3146 µs, reference cycle 131 |
| Wide pulses over the run | 0 |
| Phase error (feedback less reference), largest and over the last ten cycles | 22.9 ps, 22.6 to 22.9 ps |
| vctrl at the start and the end | 0.7926 V, 0.7825 V |
| clk_out and supply power over the last ten cycles | 1.6000 GHz, 16.85 mW |
| CPU time, lock run and whole bench | 3865 s, 4164 s |

The run printed every figure of the table except vctrl and the supply power, which `lock_figures` of commit df11451 read afterwards from the run's saved waveforms. The logic needs four 32-cycle windows with no slip and 128 cycles with wide_pulse low after its first enabled reference edge, so cycle 131 is the earliest that a loop in lock allows. The run took 1 h 19 min of wall time, started after the first lock run had shown the fault in the bench's start.

## Fractional mode in the logic

In fractional mode `pll_ctrl` raises `frac`, which sets the pump, filter and detector to their fractional values, and drives the multi-modulus divider with `ratio[4:0]` from its MASH modulator `pll_sdm`. The modulator is clocked by fb_clk. It is held at ratio 16 from OFF through BAND, so the band search counts a fixed division, and it runs from the entry into TRACK, through LOCKED and any drop back to TRACK. A search after a timeout in TRACK holds it again, and it restarts from its start state at the next entry into TRACK. In integer mode it is always held and R is 16, whatever the ratio registers hold.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | frac[3] (0 integer, 1 fractional), dither[4], beside mode[1:0] and restart[2] | integer, dither on (reads 0x10) |
| 7 | RATIO_INT | integer part of R [4:0] | 16 |
| 8 | RATIO_FRAC_LO | fraction of R in units of 2^-16, bits [7:0] | 0 |
| 9 | RATIO_FRAC_HI | fraction of R, bits [15:8] | 0 |

The ratio registers and dither are staged. A read returns the value written, and the working copies that the modulator and the band search use are loaded only by a restart, which is a CTRL write with the restart bit set or one that changes frac or the mode. A write of a ratio byte or of dither alone restarts nothing, so a retune is written in any byte order and loaded by one restart. Only the load is range-checked. In fractional run or band hold mode an R outside 15.6 to 16.4 (register codes 1022362 to 1074790, the codes nearest the limits inside the range) sends the sequencer straight to FAIL, with `cal_fail` set, pd high and no search. The modulator copies its settings only while it is held, so the working copies never change under it while it runs.

The search compares the 200 MHz count with 16·R over 128 cycles and, for the final pair of codes, with R·W/8 over W cycles, each rounded to the nearest count. In integer mode W is 512 and the targets are 256 and 1024 as before. In fractional mode W is the parameter `FRAC_LONG_CYCLES` of `pll_ctrl`, 384, and the tolerance at the bank's ends is W/128 + 1 counts (the 12.5 MHz bracketing bound plus one count). The targets are made from the working R in two registered steps, the product and its rounding, and are the same as a product taken at the search's start, because R changes only at a restart.

The fractional loop settles more slowly than the integer one, so the final comparison is shortened as far as the landing keeps the margins of rows drift_warm and drift_cool. Those rows hold the lock voltage inside the 0.4 to 1.4 V window after a temperature swing for any landing within 0.21 V of vmid, and their least margin was 0.055 V (drift_cool at ff_hot in the `.ci/run` of commit 2206872). A landing L instead of 0.21 V moves that margin by 0.21 V − L. The landing is taken two ways: the worst of 124 fractional searches at R = 15.625 with the target 2 and 5 MHz above and below each of the 31 boundaries between adjacent codes at vmid, and the bound for a misread near the target, half a 19 MHz step plus one count of the final comparison (1.6 GHz/W), both in volts at 60 MHz/V. The lock time is counted from reset release, with the ratio writes and the search included, to the later of `lock` and the phase error settling (as in the case table below).

| Final comparison, cycles | 512 | 384 | 256 |
|---|---|---|---|
| Search's end after the restart, OFF to BAND | 20.12 µs | 17.56 µs | 15.00 µs |
| Lock time at R = 15.625 | 23.13 µs | 19.93 µs | 16.46 µs |
| Lock time at R = 16 + 1/128 | 22.57 µs | 20.83 µs | 16.46 µs |
| Worst landing of the sweep | 0.179 V (above code 15) | 0.187 V (above code 20) | 0.195 V (above code 24) |
| Least drift margin at that landing | 0.086 V | 0.078 V | 0.070 V |
| Bound on the landing | 0.210 V | 0.228 V | 0.263 V |
| Least drift margin at the bound | 0.055 V | 0.037 V | 0.002 V |
| Result outside the boundary's two codes | none | none | none |

The length stops at 384 cycles. It brings the lock time under 21 µs, and the drift rows keep 37 mV at the bound, where 256 cycles would leave 2 mV.

The figures come from the cases `frac_band_boundary_sweep`, `frac_lock_15_625` and `frac_lock_fine_step` around the Python model, on commit 36c9a09, run as `FRAC_SWEEP_OFFSETS_MHZ=2,5 FRAC_SWEEP_STRIDE=1 python3 benches/logic.py --case frac_band_boundary_sweep --case frac_lock_15_625 --case frac_lock_fine_step --frac-long-cycles W --dir build/logic_wW` with W = 512, 384 and 256. The option builds `pll_ctrl` with `FRAC_LONG_CYCLES` set to W. The three runs took 101.2 to 131.4 CPU seconds each.

### Modulator and ratio timing

`pll_sdm` is a MASH 1-1-1 with 16-bit accumulators on fb_clk. Each accumulator adds the registered sum of the stage before, so a cycle holds one 16-bit addition, and the carries are registered and aligned before the differentiators, which give y in −3 to +4. `ratio` is RATIO_INT + y, registered on fb_clk. With dither on, the top bit of a 23-bit LFSR (x^23 + x^18 + 1, seed 0x5A3C96) is added to the fraction as one more LSB. The fraction and that bit are summed into a registered word a step ahead, so the first accumulator has two inputs. Every sum is carry-select, with the upper byte added for both carries while the lower byte's carry settles (`doc/failures/logic-fractional-clock-timing.md`). `ventankpll/sdm.py` is its twin, bit for bit and cycle for cycle from the step at which the synchronised run first reads high.

The divider takes `ratio` through a latch that opens one to three clk periods before the end of a cycle and closes on the clk edge that launches the next fb edge. The latch passes the bits to its cells while it is open, so `ratio` must settle before the latch opens. In a ratio-12 cycle at the top of the bank (1.81 GHz at the divider's clock) it opens 9 clk periods, 4.97 ns, after the fb edge, and 4.67 ns after the edge reaches the fb_clk pin of `pll_ctrl` through the buf_8 (0.30 ns at ss). Against the 6.6 ns fb_clk constraint this gives an output delay of 1.93 ns, and 1.95 ns is used. The latch closes before the pin's edge, which launches the next ratio, so the minimum output delay is 0. The latch's opening and closing are read from the divider cell's schematic (`cells/mmd.sch` of the divider's branch), whose own bench reports the window, and the buf_8's delay from the ss_100C_1v60 Liberty table at 0.22 ns input slew and 50 fF.

### Model

The Plant of `ventankpll/model.py` switches to the fractional loop while `frac` is high. Each value below is a field of `Parameters`. The filter values are the lpf cell's fit to an AC run at tt with 0.9 pF of varactors on vco_in, so C3 includes the varactors, and C2 includes 0.07 pF of the pump's drains (`doc/failures/frac-third-pole-loading.md`). The zero resistor is the integer one. The pump's fractional curves are its measured up, down and overlap curves scaled by `frac_pump_share`, because the cell takes its fractional current from the same V/R reference, less the offset, which sinks its share of the scaled up current at all times.

| Field | Value | Meaning |
|---|---|---|
| frac_pump_share | 0.6 | pump current as a share of the integer current |
| frac_offset | 0.15 | offset sink, as a share of the up current |
| frac_r, frac_c1, frac_c2 | 37.1 kΩ, 40.1 pF, 0.744 pF | R in series with C1, and C2, at vctrl |
| frac_r3, frac_c3 | 24.4 kΩ, 1.19 pF | third pole from vctrl to the oscillator's input |
| frac_wide_threshold | 4 ns | `wide_pulse` threshold |

The third-order filter is solved exactly for a constant current in its three modes, one of which holds the total charge. In either mode the divider gives one fb_clk period of 2·ratio oscillator cycles and takes `ratio` at the feedback's rising edge for the whole period, so a value that the modulator registers on one edge sets the length of the period that starts at the next edge. In fractional mode the harness stops the plant at each rising fb_clk outside the search and passes the modulator's new value to the divider before its next reload. The integer plant is unchanged and gives the same events, bit for bit, as before. The SystemVerilog model's divider follows `ratio` in the same way, and in fractional mode that model simulates its own loop (README, The delivered model). The cases below close their loops around the Python model, and the logic bench's `core_frac_startup_` cases run the SystemVerilog model beside it.

### Cases

| Case | Checks |
|---|---|
| frac_lock_15_625, frac_lock_fine_step | start-up and lock at R = 15.625 and 16 + 1/128, then `lock` held, `lost` and `cal_fail` clear over 10 000 reference cycles, the band nearest the target, the mean oscillator frequency within 10^-4 of 2·R·100 MHz, every ratio that the divider took since the modulator started equal to `ventankpll/sdm.py` (over 10 000 steps), and a lock time under 25 µs, taken to the later of `lock` and the last feedback edge whose phase error, less the modulator's accumulated phase, lies more than 100 ps from its mean over the last 1000 edges |
| sdm_15_625, sdm_16_and_1_128, sdm_15_6, sdm_16_4, each also with `_dither` | `pll_sdm` alone at 6.6 ns: 16 in reset and while held, then 4096 cycles of `ratio` equal to `ventankpll/sdm.py`, with dither off and on |
| sdm_run_drop | run falls after 1024 cycles: two more steps, 16 while the settings change, and a fresh start with the new settings |
| frac_band_boundary_sweep | the fractional search at every fifth boundary, 2 MHz either side, lands on one of the two codes within 0.21 V |
| frac_retune_byte_orders | a retune between 16.4 and 15.6 in each of the six byte orders, written in lock: LOCKED and no `cal_fail` through the writes, then one restart and lock at the new R |
| frac_ratio_limits | 15.59 and 16.41 give `cal_fail` with no search, 15.6 and 16.4 lock |
| frac_to_integer_in_lock | a CTRL write of integer run mode in a fractional lock restarts once and locks at 3.2 GHz with `ratio` at 16 |
| frac_band_hold | band hold in fractional mode: the held code throughout, 3 µs of preset, the modulator running, lock |
| frac_missing_reference_edge | one reference edge missing in a fractional lock: lock back within 5 µs in the same band, no search, no `cal_fail` |
| ratio_registers | reset values and reads of the new registers, no restart from ratio or dither writes in an integer lock, a ratio out of range ignored at an integer restart |

The Icarus reset test reads every register but STATUS after reset and stops with an error on a wrong value, and counts `frac` and `ratio` among its checked bits. In `signoff sim signoff/ventankpll.toml logic -j 1 --out build/sim_logic` on commit 36c9a09 the bench passed 47 of its 48 cases with the one listed miss (core_startup_ss_cold), checked 29 reset bits with none unknown, and took 152.3 CPU seconds. Every fractional case passed. `lock` rose 19.10 µs after reset release at R = 15.625 and 19.47 µs at 16 + 1/128, counting the register writes and the search, and the lock times with the phase settled were 19.93 and 20.83 µs. The divider took 10 138 and 10 164 ratios from the modulator's start, each equal to the Python modulator's, and the detector's phase error lay between 0.20 and 2.74 ns over the 10 000 cycles (the offset's 1.5 ns and the modulator's ratios 12 to 19). A missing reference edge dropped `lock` after 6 periods, and it was back 1.74 µs after the edge. After a restart from a fractional lock, `ratio` keeps its last value while fb_clk is stopped in OFF, and the held modulator returns it to 16 within three fb_clk edges of the oscillator's start, more than 2 µs before the search counts.

## Tools

`d_cosim` loads `ivlng.so` and `ivlng.vpi` from ngspice's library folder and Icarus's `libvvp.so`, all in `/usr/local/lib/ngspice/` on this machine, and the wrapper is compiled by `iverilog -g2012` into each run's folder. An Icarus built without `libvvp.so` leaves the logic silent, and the bench then stops because the log holds no line from the wrapper. Each ngspice process runs one analysis, because `d_cosim` cannot start the Verilog simulation a second time, so the leakage operating point is a deck of its own. ngspice reads a word after `=` in `sim_args` as a parameter, so every argument of the wrapper is a number.
