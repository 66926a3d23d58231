# ventankpll

ventankpll is a 3.2 GHz integer-N charge-pump PLL, delivered as hard IP on SKY130 (sky130A), that gives the 1.6 GHz sampling clock of a pipelined ADC. A 100 MHz reference is multiplied by 32 in an LC oscillator. A CML divide-by-2 gives the output clock, and a TSPC divide-by-16 returns 100 MHz to the detector. Reference spur and deterministic jitter come first, so the pump never switches its current sources off: its up and down currents are steered between the loop filter and a dummy node that an amplifier holds at the control voltage, and a replica branch sets the down current equal to the up current.

```
ref_in ─► inv ─┬─► pfd ─► cp ─► lpf ──vctrl──► vco_core ══ coil ─► div2 ─► cml2cmos ─┬─► outbuf ─► clk_out 1.6 GHz
               │    ▲     ▲                     ▲    ▲    │                            │     ▲
               │    │   preset, vmid          band  amp   └─► peakdet ─► amp_ok         │   bypass
               │    └──── fb 100 MHz ◄── div16 (TSPC) ◄──────────────────────────────────┘     │
               └────────────────────────────────────────────────────────────────────────────────┘
```

Every analog block is an xschem leaf cell in `cells/`, with the reasons for its sizes beside the devices. `cells/pll_core.spice` joins the leaves, the coil model and the wire loads between blocks. The tail mirror of the oscillator drives its units through a 16 kHz RC on the gate line, which keeps the mirror's flicker noise out of the tail, and a switch on port `settle` (the logic's `preset`) bypasses the resistor while the amplitude trim steps. The control logic is SystemVerilog in `rtl/`. After its amplitude and band calibration it reads cycle slips window by window, each 32-cycle window on its own, and a `wide_pulse`, a slip or a stopped reference drops `lock` and returns the loop to tracking in the same band with no search. A 10 µs timer in tracking then searches again, presets the held band again, or flags `cal_fail` when the band that a search found never locked. `ventankpll/` holds the edge-by-edge loop model, the block measurements it is fitted to and the phase-noise estimate. The oscillator core is drawn in Magic (`layout/vco_core.tcl`), and every bench simulates its extracted netlist; the other leaves are simulated from their schematics.

## Results

The datasheet, `doc/datasheet.md`, gives the pins, registers, modes and start-up sequence, and every row of one sign-off run over the five corners with the source of each figure. `make datasheet` builds it, and its first lines name the run.

The first table is from the `signoff run signoff/ventankpll.toml` that `.ci/run` made on a clean clone of commit f23e52b with an empty HOME, before the oscillator core was drawn, so every figure in it comes from the schematic netlists, with ten fixed-seed mismatch samples where the row asks for them. A range is the spread over those samples. Figures of the `model` bench come from the edge-by-edge model fitted to block simulations at each corner, and jitter is an estimate. The whole of that `.ci/run` took 38.1 minutes on 8 cores and 180.5 CPU minutes. The figures of the drawn core follow the table, and the section on the drawn core gives its own.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached (range_low) | at most 3.12 GHz | 2.896 | 2.771 | 3.017 | 3.086 | 2.730 | bank |
| Highest frequency reached (range_high) | at least 3.28 GHz | 3.462 | 3.359 | 3.556 | 3.642 | 3.320 | bank |
| Margin at the low and high ends |  | 224, 182 MHz | 349, 79 MHz | 103, 276 MHz | 34, 362 MHz | 390, 40 MHz | bank |
| Least overlap of adjacent bands (band_overlap) | at least 1 MHz | 50.1 | 40.5 | 56.1 | 53.3 | 51.5 | bank |
| Kvco over 0.55 to 1.25 V, band nearest 3.2 GHz | 60 to 100 MHz/V (plan) | 78.1 to 82.7 | 73.3 to 76.7 | 68.5 to 86.2 | 68.2 to 73.8 | 87.1 to 96.8 | bank |
| Up and down current mismatch over 0.4 to 1.4 V | 2.5 % (plan) | 0.16 % | 0.87 % | 0.17 % | 0.51 % | 0.70 % | model |
| Static phase error, 10 samples (static_phase_error) | at most 40 ps | 9.76 to 21.47 | 10.48 to 32.35 | 9.25 to 22.92 | 8.22 to 29.63 | 12.14 to 23.03 | pfd_cp |
| Detector and pump gain at 0.9 V, 20 ps either side of the balance, nominal sample |  | 0.102 fC/ps | 0.102 fC/ps | 0.106 fC/ps | 0.103 fC/ps | 0.102 fC/ps | pfd_cp |
| Duty cycle at 1.6 GHz, 10 samples (duty_cycle) | 48 to 52 % | 49.88 to 50.64 | 49.91 to 50.76 | 49.82 to 50.36 | 49.76 to 50.34 | 49.90 to 50.65 | buf |
| Duty cycle, stretch (duty_cycle_tight) | 49 to 51 % | met | met | met | met | met | buf, stretch |
| Closed-loop bandwidth at the landed lock voltage (bandwidth) | 1.2 to 2.8 MHz | 1.861 | 1.670 | 1.847 | 1.534 | 2.147 | model |
| Phase margin (phase_margin) | at least 50° | 59.1 | 59.6 | 57.1 | 54.8 | 58.4 | model |
| Integrated jitter, 10 kHz to 50 MHz, estimate (jitter) | at most 1.5 ps rms | 0.504 | 0.634 | 0.402 | 0.440 | 0.599 | model |
| Jitter from the tail, estimate |  | 0.290 | 0.270 | 0.278 | 0.237 | 0.245 | model |
| Tail pushing, tail current noise at 10 kHz and 1 MHz |  | −22.4 MHz/mA, 6628 and 171 pA/√Hz | −22.8 MHz/mA, 4900 and 137 pA/√Hz | −18.0 MHz/mA, 8441 and 212 pA/√Hz | −15.5 MHz/mA, 5006 and 191 pA/√Hz | −22.1 MHz/mA, 5525 and 149 pA/√Hz | model |
| Reference spur (ref_spur) | at most −45 dBc | −93.2 | −77.5 | −74.5 | −76.4 | −102.3 | model |
| Lock time from reset release, RTL against the model (lock_time) | at most 25 µs | 22.34 | 22.59 | 21.41 | 22.64 | 21.62 | model |
| Band, amp code and lock voltage landed by the logic |  | 20, 4, 0.885 V | 24, 7, 1.104 V | 15, 3, 0.737 V | 8, 4, 0.840 V | 27, 7, 0.988 V | model |
| CPU time of the model bench |  | 3.9 min | 3.9 min | 4.1 min | 5.1 min | 3.9 min | model |
| Phase error at the start of the settling run (lock_start) | at least 500 ps | 601.1 | 601.0 | 596.4 |  |  | loop, settling run |
| Largest phase error over the last ten settling cycles |  | 22.4 ps | 34.7 ps | 8.8 ps |  |  | loop, settling run |
| Model against the settling run on the start step (model_agreement) | at most 20 % | 3.29 | 7.16 | 5.49 |  |  | loop, settling run |
| Reference spur from the last ten settling cycles, beside the model's |  | −95.6, −93.6 dBc | −76.8, −77.5 dBc | −73.0, −74.6 dBc |  |  | loop, settling run |
| Largest phase error over the ten transistor cycles (lock_typical, lock) | at most 100 ps | 18.8 | 15.7 | 22.2 | 12.8 | 18.9 | loop and hold, transistor run |
| Oscillator cycles in every feedback cycle, feedback cycles in ten reference cycles | 32, 10 | 32, 10 | 32, 10 | 32, 10 | 32, 10 | 32, 10 | loop and hold, transistor run |
| Power from both supplies (power) | at most 36 mW | 16.3 mW | 13.5 mW | 19.6 mW | 14.1 mW | 14.2 mW | loop and hold, transistor run, judged at tt |
| CPU time of the loop bench (settling run, transistor run), of the hold bench (transistor run) |  | 12.4 min (5.5, 3.9) | 13.2 min (4.9, 5.1) | 14.9 min (6.2, 5.3) | 11.1 min (6.8) | 8.0 min (4.8) | loop and hold |
| cocotb cases passed and failed (logic_cases, logic_failures) | at least 8, none failed | 21, 0 |  |  |  |  | logic |
| Output bits checked after reset, unknown among them (reset_checked, reset_unknown) | at least 16, none unknown | 23, 0 |  |  |  |  | logic |

On the extracted core (`vco_core` drawn, every other leaf on its schematic) the `.ci/run` of commit 7f5e72b on a clean clone with an empty HOME ran in 40.4 minutes and 205 CPU minutes (user and system), with other simulations sharing the machine for part of the run. It passed every row and caught every planted fault (three in `signoff/ventankpll.toml`, one in `signoff/vco_core.toml`), except project row amplitude_reach at ss_cold, which stands in `signoff/pending` (`doc/failures/vco-start-ss-cold-extracted.md`). That run's output was not kept, so the figures below come from `signoff sim signoff/ventankpll.toml BENCH --corner C` on the same netlists in the working tree of 2026-12-23:

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached (range_low) | at most 3.12 GHz | 2.909 | 2.798 | 3.021 | 3.084 | 2.759 | bank |
| Highest frequency reached (range_high) | at least 3.28 GHz | 3.461 | 3.380 | 3.540 | 3.622 | 3.336 | bank |
| Margin at the low and high ends |  | 211, 180 MHz | 322, 100 MHz | 99, 260 MHz | 36, 342 MHz | 361, 56 MHz | bank |
| Least overlap of adjacent bands (band_overlap) | at least 1 MHz | 45.5 | 36.3 | 51.3 | 47.2 | 46.9 | bank |
| Kvco over 0.55 to 1.25 V, band nearest 3.2 GHz | 60 to 100 MHz/V (plan) | 73.0 to 75.4 | 65.8 to 70.6 | 63.1 to 78.5 | 63.7 to 66.5 | 81.5 to 88.2 | bank |
| Closed-loop bandwidth (bandwidth) | 1.2 to 2.8 MHz | 2.039 |  |  | 1.606 | 2.297 | model |
| Phase margin (phase_margin) | at least 50° | 59.2 |  |  | 57.4 | 56.2 | model |
| Integrated jitter, estimate (jitter) | at most 1.5 ps rms | 0.498 |  |  | 0.414 | 0.635 | model |
| Reference spur (ref_spur) | at most −45 dBc | −82.1 |  |  | −78.5 | −103.2 | model |
| Lock time (lock_time) | at most 25 µs | 21.41 |  |  | 21.45 | 21.52 | model |
| Band, amp code and lock voltage landed by the logic |  | 20, 3, 0.797 V |  |  | 8, 4, 0.918 V | 26, 6, 0.974 V | model |
| Least amp code reaching 1.0 V (amplitude_reach) | at most 15 | 3 |  |  | 16, not met (CI run) |  | vco |
| CPU time of the loop bench (settling run, transistor run), of the hold bench, in the CI run of 7f5e72b |  | 17.3 min (7.0, 6.9) | 17.2 min (6.0, 7.9) | 18.6 min (7.3, 7.4) | 10.8 min (5.9) | 8.8 min (5.1) | loop and hold |

The loop bench's transistor run on the extracted core took 6.9 to 7.9 CPU minutes a corner against 3.9 to 5.3 on the schematic, and the whole run came to about 205 CPU minutes, at the budget of about 200. No CI run has been made without other load on the machine since, so the figure may be high.

The model bench measures the pump, filter, detector, dividers and tank at the corner, fits the tuning law of the bank, runs `pll_ctrl` in Icarus against the model from reset release to lock, and computes the loop figures at the band and lock voltage that the logic landed on. The band comes from the logic's own search (`benches/logic.py search`), run against the fitted bank at vmid with the start-up's seed, so the block measurements, the start-up and the loop bench all land where the RTL lands (`doc/failures/model-two-band-searches.md`). At ss_hot band 24 counts within one count of the target on its bit step and the search keeps it, 10 MHz below the target at vmid, which is the one-code landing that the search allows. The jitter breakdown at tt is 0.373 ps from the pump, 0.290 ps from the tail's flicker noise through the oscillator's ISF, 0.116 ps from the reference (a typical crystal oscillator at −125 dBc/Hz at 1 kHz and −150 dBc/Hz far out), 0.105 ps from the filter resistor and less than 0.06 ps from each other source. Before the tail's gate filter the tail gave 1.090 ps of 1.165 ps at tt (`doc/failures/vco-tail-flicker.md`). The tail's current noise is taken from `.noise` at every held bias point of the oscillator's cycle, because the one balanced point used before left the ss_cold tail in triode, where the tail gave 0.073 ps against 0.667 ps read over the cycle on the same cell (`doc/failures/noise-ss-cold-tail.md`). The reference spur comes from the settled lock cycle of the model, whose pump carries the switching charges that the detector deck measures at zero phase offset (see `doc/failures/model-spur-gap.md`).

The loop bench makes two runs at tt, ss_hot and ff_cold, because one transistor run long enough to settle took 36 to 45 CPU minutes a corner in the CI run of commit aa2559b. The settling run keeps the corner's bias, reference inverter, detector, pump and filter as transistors, and replaces the oscillator and dividers by the stand-in `behavioural/osc_dividers.spice`, fitted to the band's tuning law from three tank runs around its lock voltage, with the loop filter on vctrl as in the core, and to the measured divider delay. It starts under preset with C1 preset to the lock voltage and the reference 0.6 ns behind the feedback, and runs 250 reference cycles. The model starts from the same C1, vctrl and phase error and is compared over the same cycles. The transistor run is the whole `pll_core` on transistors, started from the settling run's end state with the phase moved 30 ps towards zero so that a correction shows, and with every detector flip-flop started clear. It counts ten reference cycles from the divider's first whole period, and any shorter pulse that the divider gives first is met by a reference edge of its own (`doc/failures/loop-ss-cold-start.md`). It gives the lock, count, power and output-frequency figures. Before the comparison the model's band is moved to the lock voltage of the tank runs that the stand-in is fitted to, because the bank's fit can miss the landed band by a few MHz at vmid (3.36 MHz at ss_hot, `doc/failures/loop-model-agreement-landed-band.md`).

At the crossings the specification holds no row of the transistor loop, so the hold bench (`benches/loop.py --start lock`) makes the transistor run alone. It starts with C1 and vctrl at the lock voltage of the band's tuning law and with the static phase error of the model's settled loop, moved 30 ps towards zero, and row lock_frequency_crossings holds its output frequency to the limits of lock_frequency. The settling run was left out there to bring CI inside its CPU budget (`doc/failures/ci-cpu-budget.md`).

The detector and pump gain is measured in the pump bench's nominal run, with its 100 µA reference, at 0.9 V and 20 ps either side of the balance. A straight line fitted to the filter's charge against phase error over the ten transistor cycles had stood in this table before, and it was not the pump's gain (`doc/failures/loop-pump-gain-figure.md`).

The project's own rows sit beside the specification's in `signoff/ventankpll.toml`. In the same run:

| Project row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| clk_out over the ten transistor cycles (lock_frequency, lock_frequency_crossings) | 1.599 to 1.601 GHz | 1.6004 | 1.6000 | 1.6000 | 1.5994 | 1.6000 | loop and hold, transistor run |
| Overlap over half a step plus 18 MHz (overlap_target, DR1) | at least 0 MHz | 22.4 | 12.2 | 29.1 | 26.0 | 23.3 | bank |
| Window margin after warming with the band held (drift_warm) | at least 0 V | 0.185 | 0.192 | 0.187 | 0.108 | 0.274 | drift |
| Window margin after cooling with the band held (drift_cool) | at least 0 V | 0.208 | 0.033 | 0.093 | 0.239 | 0.119 | drift |
| clk_out with pd and bypass asserted (bypass_clock, bypass_swing) | 100 MHz, at least 1.5 V | 100.0, 1.85 V | 100.0, 1.74 V | 100.0, 1.93 V | 100.0, 1.75 V | 100.0, 1.74 V | buf |
| clk_out with pd alone (power_down_low) | at most 0.1 V | 0 | 0 | 0 | 0 | 0.0003 | buf |
| Recovery from the top and bottom rails (rail_recovery_top, rail_recovery_bottom) | at most 1000 ns | 40.1, 43.9 | 31.6, 44.1 | 48.5, 43.9 | 39.4, 53.1 | 31.5, 43.6 | cp_rail |
| Up and dn pulse at every offset (detector_pulses, DR6) | 1 | 1 | 1 | 1 | 1 | 1 | pfd_cp |
| wide_pulse threshold and its margin over twice the reset overlap (DR14), nominal sample |  | 1.19, 0.68 ns | 0.98, 0.26 ns | 0.87, 0.49 ns | 0.82, 0.20 ns | 1.13, 0.64 ns | pfd_cp |
| wide_pulse low at lock, high at 2 ns early and late | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | pfd_cp |
| div16 ratios and 2 GHz margin, div2 at 2.8 and 3.6 GHz | 16, 8, 1, 1 | met | met | met | met | met | div, buf |
| Least amp code reaching 1.0 V (amplitude_reach) | at most 15 | 5 | 8 | 3 | 5 | 9 | vco |
| amp_ok trip amplitude (amplitude_trip) | 0.9 to 1.1 V | 1.004 | 0.983 | 1.034 | 0.951 | 0.971 | peak |
| Bias settling after the supply ramp (bias_settling) | at most 1 µs | 0.33 | 0.39 | 0.31 | 0.30 | 0.42 | bias |

The three planted faults (`tests/faults/`) are each caught: in the run of f23e52b the reference watchdog clocked from `ref_clk` failed logic_failures (2 failed cases), and the loop filter's zero resistor drawn at half its length failed phase_margin at four corners (43.0° at tt and 33.8° at ss_cold). The non-inverting reset gate in the detector was missed in that run at ss_hot, where the pump-bench post script stopped on the gain cycles, which commit 59ed55c mended. In the CI run of commit 7f5e72b all four planted faults were caught: the three above (faults, 3 of 3) and the layout fault of `signoff/vco_core.toml`, a gate bar of every pair segment left without its via (`tests/faults/layout_pair_gate_via.patch`), which failed lvs. The block benches were also run once at the crossings outside CI (`make crossings`, `doc/crossings.md`), and every row held there. That run was made on the oscillator before its tail gate filter and has not been made again.

`signoff run signoff/vco_core.toml` holds the drawn core alone to row core_top, which it met at all five corners in the CI run of commit 7f5e72b (least 3.336 GHz, at ff_hot, on the merged extraction).

The plots below are not from that run. `make datasheet` remade them with `make plots` (`doc/plots.py`) from the `signoff run signoff/ventankpll.toml` of commit 3d3bf4b, on the extracted core, which is also the run that `doc/datasheet.md` is built from: the bands at the window ends at tt and at the two crossings, where the range ends fall, the settling run at tt with the model beside it, and the phase noise by source at tt (an estimate from the ISF and `.noise`).

![Tuning curves](doc/img/tuning.png)

![Lock transient](doc/img/lock.png)

![Phase noise by source](doc/img/phase_noise.png)

## The drawn core

`vco_core` is drawn by one Magic script, `layout/vco_core.tcl`, on the kit's own device generators. `make layout` builds its GDS in `build/layout/` (never committed), extracts it (capacitance only), checks it against its schematic and writes the netlist that every bench simulates. The cell is symmetric about the tank's axis, with outp on the left and outn on the right, and measures 38238 µm² (117.4 by 325.7 µm, layout of 2026-12-24).

![Layout of vco_core](doc/img/vco_core_layout.png)

| Part | Placement |
|---|---|
| Cross-coupled pairs | each device in four segments of six fingers, rows alternating A B A B and B A B A so that both devices' centroids sit on the axis, with a shorted dummy at each row end |
| Tank wiring | two metal4 tracks over each row's gate bars, one a node, joined to metal4 buses either side of the axis; the coil lands on metal5 ports over the buses |
| Bank | bottom of the cell, unit MIMs in columns beside the buses, each bit's switch on the axis between its two groups |
| Tail, trim and bias | middle column under the pairs, the tail units in mirrored halves at the top, the 1000 µm gate filter resistor at the bottom |
| Fixed and filter MIMs | beside the pairs and tail, outside the buses, with their bottom plates forming the vss return |
| Varactors | top of the cell, coupling MIMs under the buses, the 25-unit varactors outside them, the bias ladder on the axis |

`signoff run signoff/vco_core.toml` in the CI run of commit 7f5e72b found the layout equal to its schematic, zero errors in the kit's KLayout deck, and one rule in Magic's: licon.16 on each of the 150 varactor units, which a bare varactor from the kit's generator also gives, so the item stands in `signoff/pending` as a tool row. Row core_top holds on the extracted core at all five corners (least 3.336 GHz, at ff_hot). The extraction holds 2409 fF of wiring in all. The tank nodes carry 311 and 313 fF of it: 73 fF to vss, 36 fF to vdda and 22 fF to the other node, and the rest from the MIMs' edges to the varactor gates and the bank's switch nodes. Magic writes every finger and unit as an instance of its own, which made the benches about ten times slower, so `ventankpll/merge.py` merges parallel fingers into one instance with `m` set to their count before simulation (`doc/failures/layout-extracted-device-count.md`).

Two changes followed from the extraction. The fixed tank MIM was shortened from 30.08 to 23.46 µm, because the wiring put about 267 fF more on each node than the schematic's estimate and row range_high missed by 18 MHz at tt (`doc/failures/layout-range-recentre.md`).The loop filter's zero resistor went from 32 to 38 kΩ, so that the loop is centred on the oscillator gain measured on the extracted core (63 to 90 MHz/V against the plan's 80): with the old resistor the model gave 1.40 to 1.94 MHz of bandwidth and 53.6° of phase margin at ss_cold, and with the new one the figures of the extracted-core table above. The extracted core did not start at ss_cold in the vco bench from the starved operating point of its ideal 100 µA bias. A low-threshold NMOS pair mended that but broke drift_cool and the model's noise run at ff_cold, and pairs 12 % wider mended it but moved the tank's frequency more with temperature, so drift_cool failed at ss_hot and ff_hot. The NMOS pair alone 12 % wider (fingers of 2.8 µm, the fixed MIM 23.04 µm) starts it at amp code 10, and vmid 25 mV higher centres the drift margins, whose least is now 0.032 V against 0.003 V before (`doc/failures/vco-start-ss-cold-extracted.md`).

The extraction moves every band end down. The table compares the bank bench on the schematic as it now stands (no wire loads, the shortened fixed MIM) with the same bench on the merged extraction, both by `signoff sim` in the working tree of 2026-12-23 (the schematic through a copy of the configuration without the layout key, with each 25-unit varactor array written as one instance of `m` = 25 to keep the run short). It gives the wiring's whole effect on the range. Band 0 is the lowest frequency.

| Corner | Schematic range, GHz | Extracted range, GHz | Shift of band 0's and band 31's low end, MHz | Shift of band 0's and band 31's high end, MHz |
|---|---|---|---|---|
| tt | 3.083 to 3.796 | 2.909 to 3.461 | −174, −302 | −191, −335 |
| ss_hot | 2.955 to 3.695 | 2.798 to 3.380 | −157, −289 | −172, −315 |
| ff_cold | 3.207 to 3.886 | 3.021 to 3.539 | −186, −310 | −205, −346 |
| ff_hot | 2.905 to 3.643 | 2.759 to 3.336 | −146, −274 | −163, −307 |

The shift of every one of the 64 band ends lies between those of band 0 and band 31 at each of these corners. At ss_cold the schematic without wiring puts every band centre above the output range, so the bank bench's post script stops there and gives no band ends to compare. Before the fixed MIM was shortened, the extraction had put the tt range at 2.785 to 3.262 GHz.

## The logic's flow

`pll_ctrl` is placed and routed by the kit's stock OpenROAD flow (ORFS, platform sky130hd), which `flow/run.py` runs from the RTL to a finished block with the settings in `flow/pll_ctrl/config.mk` and the constraints in `flow/pll_ctrl/constraint.sdc`. Yosys reads the SystemVerilog through its built-in slang front end. The flow repairs timing at the slow and fast corners of the HD cells together (ss_100C_1v60 and ff_n40C_1v95) with 0.1 ns of setup and hold margin, at 40 % core utilisation. After routing the script runs the flow's KLayout DRC on the GDS, then times the routed block in OpenROAD with one corner loaded at a time, on the flow's OpenRCX extraction (the platform's nominal rules at both corners). The run folder is build/flow, or the bench's own folder under signoff, and the database and GDS are never committed. `make logic` runs the flow after the cocotb bench, and `make flow` runs it alone.

| Constraint | Value |
|---|---|
| `ref_clk`, `cnt_clk`, `fb_clk` | 10, 5 and 10 ns, 0.2 ns setup and 0.05 ns hold uncertainty |
| Derate | 0.95 early and 1.05 late, on cell and net delays |
| `reg_addr`, `reg_wdata`, `reg_we` | input delay 0.5 to 4.0 ns from `ref_clk` |
| Every output | output delay 0 to 4.0 ns to `ref_clk`, 10 fF load |
| Crossings between the three clocks | 5 ns maximum delay without clock latency, hold not checked |
| `amp_ok`, `wide_pulse`, `rst_n` | false paths into their two-flop synchronisers |
| `fb_clk` to `lock` and `lost` | false path, because the watchdog clears `lock` while `ref_clk` is stopped |

The derate is read back from the constraints as the timer wrote them (`write_sdc`), not taken from the file. The violation count adds the detailed router's last DRC count, the antenna check's violating pins after routing and the markers of the KLayout DRC, and a missing or unreadable report stops the script. The first run missed setup at the slow corner by 5.02 ns in the count arithmetic of the band search, so the decoded counts and the band search's window count are now registered (`doc/failures/logic-count-path-timing.md`).

The figures below are from `signoff sim signoff/ventankpll.toml flow --out build/sim_flow`, working tree of 2026-12-24. The run took 459 CPU seconds (about 5 minutes with the flow on 2 cores).

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack | 0.216 ns | 3.220 ns |
| Worst hold slack | 0.268 ns | 0.107 ns |
| Max slew and capacitance violations | 0, 0 | 0, 0 |

| Figure | Value |
|---|---|
| Routing DRC, antenna pins, KLayout DRC markers | 0, 0, 0 |
| Standard cells (without fill and tap cells) | 1584 |
| Block area | 40877 µm² (202 by 202 µm) |

## The delivered model

An SoC team gets `pll_core` in two forms: the edge-by-edge Python model with its fitted parameters at each sign-off corner, and a SystemVerilog behavioural model for digital simulation. Both take their figures from the model bench, which fits the model to block simulations at the corner and writes the table `parameters_CORNER.json` into its run folder. `make delivered` runs that bench at all five corners (`signoff sim signoff/ventankpll.toml model --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --out build/sim_model -j 3`), copies the tables into `ventankpll/corners/` and writes `behavioural/pll_core_corners.svh` from them. `signoff/ventankpll.toml` names the tables in a `[[rebuilt]]` entry, but signoff judges that entry before its benches run, in a folder it has just emptied, so it never finds the tables that the same run's model bench writes; the item stands in `signoff/pending` as a tool row, and `.ci/run` holds every committed table byte for byte to the run's after the run (`python3 -m ventankpll.corners check build/signoff/ventankpll/spec/model`), failing CI on any difference. Every float in a table is rounded to five significant digits, the keys are sorted, and the settling figures are fitted on the rounded parameters, so a rerun writes the same file. Two runs of the command above on the working tree of 2026-12-24 gave byte-identical tables.

In Python a corner is loaded by name:

```python
from ventankpll import corners
from ventankpll.model import Plant

parameters = corners.load("ss_hot")     # ventankpll.model.Parameters
table = corners.table("ss_hot")         # the whole table, with the behavioural model's figures
plant = Plant(parameters, seed=1)
```

The corners are `tt`, `ss_hot`, `ff_cold`, `ss_cold` and `ff_hot`, as in the sign-off section below.

### SystemVerilog model

`behavioural/pll_core.sv` (timescale 1ns/1ps) has the digital ports of `cells/pll_core.spice` and runs in Icarus with `-g2012`. A corner's parameters are given by the macro of that corner in `behavioural/pll_core_corners.svh`, as in ``pll_core #(`PLL_CORE_SS_HOT) core (...)``, with `behavioural/` on the include path.

| Port | Direction | Behaviour |
|---|---|---|
| `ref_in` | in | 100 MHz reference; the detector acts on its falling edge, because the core inverts the reference ahead of it |
| `band[4:0]` | in | bank code, 0 is the lowest frequency |
| `amp[3:0]` | in | tail code, compared with the fitted trip code for `amp_ok` |
| `preset` | in | holds vctrl at vmid, so the oscillator runs at the band's vmid frequency |
| `bypass` | in | `clk_out` becomes the inverse of `ref_in`, whatever `pd` is |
| `pd` | in | stops the oscillator and the dividers, and holds `clk_out`, `fb_clk`, `cnt_clk`, `amp_ok` and `wide_pulse` low |
| `clk_out` | out | oscillator divided by 2 (1.6 GHz in lock) |
| `cnt_clk` | out | oscillator divided by 16 |
| `fb_clk` | out | oscillator divided by 32, in lock rising LOCK_PHASE_ERROR after the falling edge of `ref_in` |
| `amp_ok` | out | high AMP_SETTLE after `amp` reaches AMP_OK_CODE with `pd` low |
| `wide_pulse` | out | high during preset and acquisition, and while the band cannot reach 32 reference periods |

| Parameter | Meaning |
|---|---|
| F_REF | reference frequency taken until the period of `ref_in` has been measured |
| VDD, VMID | supply and preset voltage, V |
| INDUCTANCE, FIXED_CAPACITANCE, BIT_CAPACITANCE_0 to 4 | tank: f = FREQUENCY_SCALE / (2π √(L C)), with a bank bit's capacitance added while its code bit is 0 |
| VARACTOR_SPAN, VARACTOR_CENTER, VARACTOR_WIDTH | varactor, −SPAN · tanh((vctrl − CENTER) / WIDTH) |
| FREQUENCY_SCALE | factor on the tuning law |
| AMP_OK_CODE, AMP_SETTLE | least `amp` code that trips the peak detector, and its settling time in s |
| WIDE_CYCLES | reference cycles after preset release with `wide_pulse` high |
| SETTLE_CYCLES | reference cycles after preset release until the feedback lies on its lock phase |
| LOCK_PHASE_ERROR | feedback minus reference in lock, s |
| SLEW_RATE | rate at which vctrl runs to a rail when the band cannot lock, V/s |

After preset release a band that reaches 32 reference periods acquires: the feedback edge that was due next is paired with the nearest detector edge, and its offset from that edge is taken linearly to LOCK_PHASE_ERROR over SETTLE_CYCLES, so no clock edge jumps. After that the oscillator runs at exactly 32 measured reference periods. A band that cannot reach the target slews vctrl to the rail nearest the target and runs at that end of its tuning law, and so does a loop whose reference stops, toward the low rail. The acquisition is a fit, not a simulation of the loop. The model gives the median settling, where the Python model's acquisition depends on the phase at release.

WIDE_CYCLES and SETTLE_CYCLES are the medians over 16 seeded start phases of the Python model, released in the band that the start-up landed on. The tables give their ranges beside them:

| Corner | Band | WIDE_CYCLES (range) | SETTLE_CYCLES (range) | LOCK_PHASE_ERROR | SLEW_RATE |
|---|---|---|---|---|---|
| tt | 20 | 18 (0 to 104) | 128 (61 to 177) | 15.6 ps | 6.38 V/µs |
| ss_hot | 23 | 51 (0 to 188) | 177 (43 to 290) | 15.2 ps | 4.53 V/µs |
| ff_cold | 15 | 20 (0 to 88) | 106 (28 to 137) | 13.3 ps | 9.05 V/µs |
| ss_cold | 9 | 83 (0 to 128) | 125 (0 to 161) | 20.7 ps | 7.94 V/µs |
| ff_hot | 26 | 22 (0 to 94) | 146 (53 to 215) | 11.4 ps | 4.48 V/µs |

### Check against the Python model

The logic bench runs two copies of `pll_ctrl` on one reference, reset and register port (`benches/logic/core_tb.sv`). One closes its loops around the Python model through the cocotb harness, and the other around the SystemVerilog model with that corner's macro. In run mode from reset both must land on the same band and amp codes, release preset in the same reference cycle, and lock within a window. Lock follows the last wide pulse by the lock detector's 128 quiet cycles, and the Python model's last wide pulse depends on its seeded start phase, so the window is the span of the corner's WIDE_CYCLES range plus one 32-cycle detector window. In lock the SystemVerilog model must give exactly 320 `clk_out`, 40 `cnt_clk` and 20 `fb_clk` cycles in 20 reference cycles, with `amp_ok` high and `wide_pulse` low. At tt the bench also checks band hold (lock in the landed code, and in a code that cannot reach the target no lock, `lost` on both and feedback counts within 2 cycles of the Python model's over 500 reference cycles), reference bypass and power-down.

The figures below are from `signoff sim signoff/ventankpll.toml logic --corner tt --out build/sim_logic`, working tree of 2026-12-24, on the committed tables. Cycles count from reset release.

| Corner | Band, amp | Preset released | Lock, Python model | Lock, SystemVerilog model | Window |
|---|---|---|---|---|---|
| tt | 20, 3 | 2018 | 2168 | 2167 | 136 |
| ss_hot | 23, 5 | 2018 | 2245 | 2200 | 220 |
| ff_cold | 15, 2 | 2018 | 2237 | 2169 | 120 |
| ss_cold | 9, 4 | 2018 | 2251 | 2232 | 160 |
| ff_hot | 26, 6 | 2018 | 2148 | 2171 | 126 |

In band hold at tt both released preset at cycle 539 and locked at cycles 753 (Python) and 688. In code 24, which cannot reach the target, the SystemVerilog model gave 501 feedback cycles in 500 reference cycles and the Python model 501.5. The whole logic bench passed its 29 cases and took 80.7 CPU seconds. `tests/test_corners.py` holds the SystemVerilog tuning law to the Python one at ss_cold in seven bands, and checks the rounding, the table's order and the loader.

## Use

On a fresh machine with the tools of this repository's CI image, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | installs the Python package, netlists every cell, and runs the loop bench outside sign-off with a 40-cycle settling run from a 0.3 ns phase error, then ten transistor cycles from its end state |
| `make model CORNER=ff` | measures the blocks at the corner, fits the model, runs the control logic's start-up against it in Icarus and prints bandwidth, phase margin, the jitter estimate by source, spur and lock time |
| `make layout` | draws the oscillator core in Magic (`layout/vco_core.tcl`), extracts it, checks it against its schematic with `signoff run signoff/vco_core.toml --only drc,lvs`, and writes the netlist that every bench simulates |
| `make logic` | runs the cocotb cases of `pll_ctrl` around the model and the Icarus reset test, then the OpenROAD flow of `pll_ctrl` (`make flow` runs the flow alone) |
| `make delivered` | runs the model bench at every corner, copies its tables into `ventankpll/corners/` and writes `behavioural/pll_core_corners.svh` |
| `make crossings` | runs every block bench once at ss_cold and ff_hot with the rows' mismatch samples and writes `doc/crossings.md` |
| `make plots` | after a sign-off run, remakes the plots in `doc/img/` |
| `make datasheet` | after a sign-off run, remakes the plots and the block diagram and writes `doc/datasheet.md` from the runs in `build/signoff/` (`RUN=` and `CORE_RUN=` name others) |
| `make layout_image` | remakes `doc/img/vco_core_layout.png` from the drawn core's GDS with KLayout |
| `make test` | installs the Python package and runs the project's tests (pytest) |

`make bench BLOCK=vco|bank|pfd_cp|div|buf|bias CORNER=ss_hot` runs one block bench at one corner. `make netlist` writes the cells' netlists to `build/netlist/`. `python3 benches/loop.py --behavioural div2,cml2cmos` runs the loop outside sign-off with the named leaves replaced by the stand-ins in `behavioural/`, which is how each block was swapped in. `python3 benches/loop.py --start lock` makes the transistor run alone, started at the lock state, as the hold bench does at the crossings.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's locked limits. `signoff run signoff/ventankpll.toml` runs every bench at the corners where its rows stand: tt (1.8 V, 27 °C), ss_hot (1.71 V, 125 °C, high R and C), ff_cold (1.89 V, −40 °C, low R and C) and the crossings ss_cold (1.71 V, −40 °C, low R and C) and ff_hot (1.71 V, 125 °C, high R and C), with ten fixed-seed mismatch samples on the pump and buffer benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. A row that is not built or not met yet stands in `signoff/pending` with its reason, which makes the verdict SIGNOFF OPEN. `.ci/run` installs what it uses, builds every netlist, runs `make layout` and `make test` and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. After each run it writes the run's command, commit and state of the working tree to `provenance.txt` in the run's folder, and when the main run has left its table it ends with `make datasheet`, whose failure fails CI. A run made by hand has no such record, so `make datasheet` then needs `RUN_COMMIT` and `RUN_COMMAND` (and `CORE_COMMIT`, `CORE_COMMAND` for `signoff/vco_core.toml`). `signoff run signoff/vco_core.toml` holds the oscillator core alone. `CORNER=ss` and `CORNER=ff` in the make targets name ss_hot and ff_cold.

## Contents

| Path | Contents |
|---|---|
| `cells/` | leaf schematics, `pll_core.spice`, the coil model |
| `layout/` | the Magic script that draws `vco_core`, and the script that pictures its GDS |
| `benches/` | block benches (ngspice decks with their post scripts) and the loop bench `loop.py` |
| `flow/` | the OpenROAD flow of `pll_ctrl`: its script, configuration, constraints and post-route timing |
| `behavioural/` | behavioural stand-ins of every leaf, with the same ports, and the SystemVerilog model of `pll_core` with its corner macros |
| `ventankpll/` | measurement code, deck assembly, the loop model and its delivered corner tables (`ventankpll/corners/`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet with its template and generator, the plots, the design review table and notes of design failures |
| `tests/` | pytest tests and their input cases |

Python 3.11 with numpy, scipy, pytest and cocotb is used, and matplotlib for the plots and the datasheet, all served by PyPI.
