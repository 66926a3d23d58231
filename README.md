# ventankpll

ventankpll is a 3.2 GHz integer-N charge-pump PLL, delivered as hard IP on SKY130 (sky130A), that gives the 1.6 GHz sampling clock of a pipelined ADC. A 100 MHz reference is multiplied by 32 in an LC oscillator. A CML divide-by-2 gives the output clock, and a TSPC multi-modulus divider (`mmd`), at ratio 16 in the integer mode, returns 100 MHz to the detector. Reference spur and deterministic jitter come first, so the pump never switches its current sources off: its up and down currents are steered between the loop filter and a dummy node that an amplifier holds at the control voltage, and a replica branch sets the down current equal to the up current.

```
ref_in ─► inv ─┬─► pfd ─► cp ─► lpf ──vctrl──► vco_core ══ coil ─► div2 ─► cml2cmos ─┬─► outbuf ─► clk_out 1.6 GHz
               │    ▲     ▲                     ▲    ▲    │                            │     ▲
               │    │   preset, vmid          band  amp   └─► peakdet ─► amp_ok         │   bypass
               │    └──── fb 100 MHz ◄── mmd (TSPC) ◄────────────────────────────────────┘     │
               └────────────────────────────────────────────────────────────────────────────────┘
```

Every analog block is an xschem leaf cell in `cells/`, with the reasons for its sizes beside the devices. `cells/pll_core.spice` joins the leaves, the coil model and the wire loads between blocks. The tail mirror of the oscillator drives its units through a 16 kHz RC on the gate line, which keeps the mirror's flicker noise out of the tail, and a switch on port `settle` (the logic's `preset`) bypasses the resistor while the amplitude trim steps. The control logic is SystemVerilog in `rtl/`. After its amplitude and band calibration it reads cycle slips window by window, each 32-cycle window on its own, and a `wide_pulse`, a slip or a stopped reference drops `lock` and returns the loop to tracking in the same band with no search. A 10 µs timer in tracking then searches again, presets the held band again, or flags `cal_fail` when the band that a search found never locked. In fractional mode the logic holds its modulator `pll_sdm` at ratio 16 through the band search, which compares its counts with 16·R, and runs it from the entry into tracking. The ratio registers and dither are staged and loaded only at a restart, which checks R against 15.6 to 16.4, so a retune can be written a byte at a time (`doc/modes.md`). `ventankpll/` holds the edge-by-edge loop model, the block measurements it is fitted to and the phase-noise estimate. The oscillator core is drawn in Magic (`layout/vco_core.tcl`), and every bench simulates its extracted netlist; the other leaves are simulated from their schematics.

## Results

The datasheet, `doc/datasheet.md`, gives the pins, registers, modes and start-up sequence, and every row of one sign-off run over the five corners with the source of each figure. `make datasheet` builds it, and its first lines name the run.

The table is from the `.ci/run` of commit 0943740 on a clean clone with an empty HOME (both `signoff run` configurations), which exited 0 after 95.2 minutes on 8 cores and 426.7 CPU minutes (user 422.5, system 4.2), with nothing else running. Its sign-off of `signoff/ventankpll.toml` was OPEN: every row that failed stands in `signoff/pending`, namely static_phase_error at ss_hot and ss_cold, frac_jitter and frac_lock, beside the tool row of `[[rebuilt]]`. All four planted faults of `signoff/ventankpll.toml` were caught (the filter fault by phase_margin at tt, ff_cold and ss_cold) and the layout fault too, and the committed delivered tables equalled the run's. `doc/datasheet.md` and the plots below were made by `make datasheet` from this run. `vco_core` is simulated from its extracted layout and every other leaf from its schematic. The `model` rows are the model's, fitted at the corner, and jitter is an estimate. A range is the spread over the row's ten fixed-seed mismatch samples. The table is written by `python3 doc/results_table.py build/signoff/ventankpll signoff/ventankpll.toml build/signoff/vco_core signoff/vco_core.toml` from that run.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| range_low | at most 3.12 GHz | 2.919 | 2.802 | 3.035 | 3.085 | 2.758 | bank |
| range_high | at least 3.28 GHz | 3.508 | 3.393 | 3.601 | 3.68 | 3.335 | bank |
| band_overlap | at least 1 MHz | 49.12 | 38.04 | 59.56 | 50.95 | 47.57 | bank |
| ref_spur | at most -45 dBc | -89.94 | -80.45 | -81.97 | -75.9 | -103.6 | model |
| static_phase_error | at most 40 ps | 7.07 to 31.53 | 12.64 to 41.22 | 6.08 to 33.16 | 7.26 to 40.27 | 9.16 to 30.35 | pfd_cp |
| jitter | at most 1.5 ps rms | 0.5215 | 0.7802 | 0.4749 | 0.4203 | 0.649 | model |
| bandwidth | 1.2 to 2.8 MHz | 2.151 | 2.36 | 2.415 | 1.898 | 2.329 | model |
| phase_margin | at least 50 deg | 58.25 | 58.6 | 54.51 | 56.83 | 55.1 | model |
| lock_time | at most 25 us | 22.5 | 21.62 | 22.16 | 21.61 | 21.92 | model |
| duty_cycle | 48 to 52 % | 49.88 to 50.64 | 49.91 to 50.76 | 49.82 to 50.35 | 49.76 to 50.34 | 49.9 to 50.65 | buf |
| duty_cycle_tight | 49 to 51 % | 49.88 to 50.64 | 49.91 to 50.76 | 49.82 to 50.35 | 49.76 to 50.34 | 49.9 to 50.65 | buf |
| power | at most 36 mW | 14.74 |  |  |  |  | loop |
| lock_start | at least 500 ps | 601.3 | 596.4 | 600.6 |  |  | loop |
| lock_typical | at most 100 ps | 7.23 |  |  |  |  | loop |
| lock | at most 100 ps | 7.23 | 31.34 | 44.38 |  |  | loop |
| model_agreement | at most 20 % | 5.02 | 6.9 | 3.63 |  |  | loop |
| logic_failures | at most 0 | 0 |  |  |  |  | logic |
| logic_cases | at least 8 | 52 |  |  |  |  | logic |
| reset_unknown | at most 0 | 0 |  |  |  |  | logic |
| reset_checked | at least 16 | 29 |  |  |  |  | logic |
| setup_slow | at least 0 ns | 0.3573 |  |  |  |  | flow |
| hold_slow | at least 0 ns | 0.3035 |  |  |  |  | flow |
| setup_fast | at least 0 ns | 3.097 |  |  |  |  | flow |
| hold_fast | at least 0 ns | 0.1266 |  |  |  |  | flow |
| derate | at least 5 % | 5 |  |  |  |  | flow |
| route_violations | at most 0 | 0 |  |  |  |  | flow |
| mmd_ratios | at least 9 | 9 | 9 | 9 | 9 | 9 | div |
| frac_jitter | at most 1.5 ps rms | 1.988 | 1.925 | 2.2 | 1.946 | 2.059 | model |
| frac_spur | at most -45 dBc | -53.6 | -55.93 | -49.93 | -50.19 | -56.58 | model |
| frac_phase_margin | at least 50 deg | 58.03 | 53.86 | 57.26 | 60.82 | 51.55 | model |
| frac_lock_time | at most 25 us | 19.23 | 21.19 | 20.12 | 19.02 | 20.05 | model |
| frac_lock | at most 100 ps | 2743 | 2753 | 2764 |  |  | loop |
| overlap_target | at least 0 MHz | 20.57 | 9.027 | 31.62 | 22.2 | 19.08 | bank |
| drift_warm | at least 0 V | 0.0749 | 0.1594 | 0.0415 | 0.0581 | 0.1569 | drift |
| drift_cool | at least 0 V | 0.1561 | 0.0271 | 0.1407 | 0.283 | 0.0383 | drift |
| bypass_clock | 99.9 to 100.1 MHz | 100 | 100 | 100 | 100 | 100 | buf |
| bypass_swing | at least 1.5 V | 1.849 | 1.741 | 1.928 | 1.754 | 1.735 | buf |
| power_down_low | at most 0.1 V | 0 | 0 | 0 | 0 | 0.0003 | buf |
| rail_recovery_top | at most 1000 ns | 38.9 | 30 | 47.9 | 30.2 | 29.8 | cp_rail |
| rail_recovery_bottom | at most 1000 ns | 33.1 | 33.2 | 42.6 | 43.1 | 32.9 | cp_rail |
| detector_pulses | at least 1 | 1 | 1 | 1 | 1 | 1 | pfd_cp |
| feedback_ratio | 16 to 16 | 16 | 16 | 16 | 16 | 16 | div |
| counter_ratio | 8 to 8 | 8 | 8 | 8 | 8 | 8 | div |
| feedback_margin | at least 1 | 1 | 1 | 1 | 1 | 1 | div |
| divider_margin | at least 1 | 1 | 1 | 1 | 1 | 1 | buf |
| amplitude_reach | at most 15 | 3 | 4 | 2 | 2 | 6 | vco |
| amplitude_trip | 0.9 to 1.1 V | 1.004 | 0.9829 | 1.034 | 0.9509 | 0.9712 | peak |
| bias_settling | at most 1.0 us | 0.327 | 0.3905 | 0.3099 | 0.3029 | 0.4169 | bias |
| lock_frequency | 1.599 to 1.601 GHz | 1.6 | 1.6 | 1.6 |  |  | loop |
| lock_frequency_crossings | 1.599 to 1.601 GHz |  |  |  | 1.6 | 1.6 | hold |
| pd_write_clk_out | at most 0.1 V | 0 |  |  |  | 0.0003 | modes |
| pd_write_leakage | at most 30 uA | 0.0213 |  |  |  | 11.39 | modes |
| bypass_write_clock | 99.9 to 100.1 MHz | 100 |  |  |  | 100 | modes |
| bypass_write_swing | at least 1.5 V | 1.851 |  |  |  | 1.749 | modes |
| start_conductance | at least 0 mS | 4.774 | 2.76 | 7.036 | 0.8578 | 2.642 | start |
| start_amplitude | at least 0.9 | 0.998 | 1.001 | 1.001 | 1.004 | 1.004 | start |
| core_top | at least 3.28 GHz | 3.508 | 3.393 | 3.601 | 3.68 | 3.335 | core |

Every figure that depends on the oscillator is taken at the amp code on which the logic's trim lands at that corner. Each such bench finds the code itself with `ventankpll/trim.py`, the binary search of `pll_amp_trim` on transistor runs of the tank and the peak detector under preset at band 16, and prints it (`doc/failures/vco-trim-operating-point.md`). The band is where the RTL's own search lands on the model's tuning law at that code. In the same run:

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Amp code of the model, loop, hold, bank and core benches | 1 | 4 | 0 | 0 | 6 |
| Amp code of a calibration at −40 °C and at 125 °C (drift) | 1, 2 | 3, 4 | 0, 1 | 0, 0 | 4, 6 |
| Band of the model's start-up (and the loop or hold bench) | 17 | 23 | 11 | 7 | 26 |
| Lock voltage of the model, V | 1.000 | 0.996 | 0.878 | 0.732 | 0.972 |
| C2 of the lpf cell and the varactors' load on vctrl, pF | 0.169, 0.829 | 0.192, 0.724 | 0.149, 1.016 | 0.142, 0.818 | 0.191, 0.936 |
| Tail pushing, MHz/mA | −27.02 | −24.68 | −33.61 | −9.98 | −25.85 |
| Tail current noise at 10 kHz and 1 MHz, pA/√Hz | 4562, 145 | 4467, 141 | 5097, 170 | 3728, 119 | 5434, 156 |
| Tail's share of the jitter, ps | 0.267 | 0.235 | 0.346 | 0.096 | 0.286 |

The oscillator's benches start the tank from a kick, so the start bench (`benches/start.py`) starts it from rest, as the logic does. It runs the trim's tank deck at band 16 with vctrl held at vmid under preset and no initial condition on the tank. An ac run at the operating point gives the net negative conductance across the tank at resonance at every amp code (row start_conductance), and a transient at the reset code 8, seeded only by the 2 fF route imbalance and 20 fC, gives the amplitude at the end of the trim's 300 ns step over that of the trim's kicked start (row start_amplitude). Half of each NMOS pair device is low-threshold (`nfet_01v8_lvt` at l = 0.18), because with standard devices the stack needed nearly the whole supply at ss_cold and the core did not start from rest there (`doc/failures/vco-start-from-rest.md`). The least conductance falls at amp code 0 at every corner, and it is smallest at ss_cold, where the envelope then grows with a time constant of about 3 ns.

At ss_cold the trim lands on code 0, where the tail's pushing and its share of the jitter are the smallest of the five corners (`doc/failures/noise-ss-cold-tail.md` on the tail's noise there). The jitter breakdown at tt is 0.408 ps from the pump, 0.267 ps from the tail's flicker noise through the oscillator's ISF, 0.121 ps from the reference (a typical crystal oscillator at −125 dBc/Hz at 1 kHz and −150 dBc/Hz far out), 0.104 ps from the filter resistor, 0.062 ps from the pairs and less than 0.04 ps from each other source, 0.522 ps in all. The model's C2 is the lpf cell's C2 with the varactors' capacitance on vctrl, which the model bench measures at its landed band and lock voltage (`doc/failures/vctrl-varactor-load.md`).

The benches of that run took 340.6 CPU minutes, summed from the `cpu_s` that each prints, and the model bench under the planted filter fault 70.9 more. Its spec phase took 3097 s and its planted faults 2418 s: signoff gives each of the four faults two of the eight cores, and the filter fault reruns the model bench at all five corners on its two. The whole run is over the CI budget of about 200 CPU minutes and stands in `signoff/pending` as ci_cpu_minutes (`doc/failures/ci-cpu-budget.md`). The unchanged pump and divider benches took 32 and 54 % more CPU than in the CI run of commit dfe59c9 (34.5 and 13.1 minutes), so this machine ran slower than the one of that run, which accounts for much of the rise. The figures below are from the same run.

| Bench | loop | model | pfd_cp | hold | div | drift | bank | flow | modes | cp_rail | vco | buf | peak | start | logic | bias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CPU minutes | 99.0 | 68.3 | 45.4 | 35.8 | 20.2 | 14.8 | 12.4 | 11.2 | 10.3 | 5.5 | 5.0 | 4.7 | 2.8 | 2.6 | 2.4 | 0.2 |

The model bench measures the pump, filter, detector, dividers and tank at the corner, fits the tuning law of the bank, runs `pll_ctrl` in Icarus against the model from reset release to lock, and computes the loop figures at the band and lock voltage that the logic landed on. The band comes from the logic's own search (`benches/logic.py search`), run against the fitted bank at vmid with the start-up's seed, so the block measurements, the start-up and the loop bench all land where the RTL lands (`doc/failures/model-two-band-searches.md`). Before the tail's gate filter the tail gave 1.090 ps of 1.165 ps at tt (`doc/failures/vco-tail-flicker.md`). The tail's current noise is taken from `.noise` at every held bias point of the oscillator's cycle, because the one balanced point used before left the ss_cold tail in triode, where the tail gave 0.073 ps against 0.667 ps read over the cycle on the same cell (`doc/failures/noise-ss-cold-tail.md`). The reference spur comes from the settled lock cycle of the model, whose pump carries the switching charges that the detector deck measures at zero phase offset (see `doc/failures/model-spur-gap.md`).

The loop bench makes two runs at tt, ss_hot and ff_cold, because one transistor run long enough to settle took 36 to 45 CPU minutes a corner in the CI run of commit aa2559b. The settling run keeps the corner's bias, reference inverter, detector, pump and filter as transistors, and replaces the oscillator and dividers by the stand-in `behavioural/osc_dividers.spice`, fitted to the band's tuning law from three tank runs around its lock voltage, with the loop filter on vctrl as in the core, and to the measured divider delay. It starts under preset with C1 preset to the lock voltage and the reference 0.6 ns behind the feedback, and runs 250 reference cycles. The model starts from the same C1, vctrl and phase error and is compared over the same cycles. The transistor run is the whole `pll_core` on transistors, started from the settling run's end state with the phase moved 30 ps towards zero so that a correction shows, and with every detector flip-flop started clear. It counts ten reference cycles from the divider's first whole period, and any shorter pulse that the divider gives first is met by a reference edge of its own (`doc/failures/loop-ss-cold-start.md`). It gives the lock, count, power and output-frequency figures. Before the comparison the model's band is moved to the lock voltage of the tank runs that the stand-in is fitted to, because the bank's fit can miss the landed band by a few MHz at vmid (3.36 MHz at ss_hot, `doc/failures/loop-model-agreement-landed-band.md`).

At the crossings the specification holds no row of the transistor loop, so the hold bench (`benches/loop.py --start lock`) makes the transistor run alone. It starts with C1 and vctrl at the lock voltage of the band's tuning law and with the static phase error of the model's settled loop, moved 30 ps towards zero, and row lock_frequency_crossings holds its output frequency to the limits of lock_frequency. The settling run was left out there to bring CI inside its CPU budget (`doc/failures/ci-cpu-budget.md`).

`make loop CORNER=tt` runs the whole `pll_core` on transistors for 40 reference cycles, in the band and at the amp code where the logic lands, with C1 and vctrl at the lock voltage of the band's law and the reference 0.3 ns behind the feedback. On commit 8e9c724 it measured the blocks, trimmed to amp code 1, searched band 17, and started at 0.8515 V. The phase error crossed zero at cycle 19 and then stayed near −143 ps over the last six cycles (−142.5 ps at cycle 40), with clk_out at 1.6018 GHz over the last ten cycles and 14.40 mW. It took 1178 CPU seconds, of which the 40 cycles with their pre-runs took 918. The model from the same start crosses zero at cycle 24 and turns at −33 ps. The flat error is not an overshoot but the loop tracking an oscillator whose frequency still rises by about 7 kHz/ns, because the transistor runs start from the operating point of a still tank and let preset, which bypasses the tail's gate filter, go after 1 ns (`doc/failures/loop-tail-filter-start.md`). An earlier run, before the lpf cell's C2 counted the varactors on vctrl, reached −180 ps (`doc/failures/vctrl-varactor-load.md`).

The detector and pump gain is measured in the pump bench's nominal run, with its 100 µA reference, at 0.9 V and 20 ps either side of the balance. A straight line fitted to the filter's charge against phase error over the ten transistor cycles had stood in this table before, and it was not the pump's gain (`doc/failures/loop-pump-gain-figure.md`).

The planted faults (`tests/faults/`) were each caught in that run: the reference watchdog clocked from `ref_clk` fails logic_failures, the modulator's third-stage differentiator taking the present carry in place of the registered one fails logic_failures, the detector's reset made non-inverting fails detector_pulses, the loop filter's zero resistor drawn at half its length fails phase_margin (48.03 deg at tt, 42.89 at ff_cold and 39.69 at ss_cold under it), and the pair gate via left out of the layout script fails the core's LVS.

The plots below are those that `make datasheet` remade (`doc/plots.py`) from the sign-off run of commit 0943740.

![Tuning curves](doc/img/tuning.png)

![Lock transient](doc/img/lock.png)

![Phase noise by source](doc/img/phase_noise.png)

### The multi-modulus divider

The divider bench runs `mmd` from the 1.6 GHz clock and from a 2.0 GHz one. The ratio is held at 16 for the first two cycles and then stepped on every fb rise through 12, 20, 12, 19, 13, 14, 15, 16, 17 and 18, as `pll_sdm` would drive it through kit buffers, and every cycle is counted against the ratio set for it. A second clock driver carries a fixed copy of the divider's clock input, so the spread of the time between the falling edges of the two outbuf input gates shows how far the divider's changing state moves the edges that reach clk_out. The figures below are from `signoff sim signoff/ventankpll.toml div --corner CORNER -j 1` on commit 90b8aa9, one corner at a time.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Ratios of 12 to 20 divided exactly at both clocks (mmd_ratios) | 9 | 9 | 9 | 9 | 9 |
| Clock cycles per fb cycle at ratio 16 | 16 | 16 | 16 | 16 | 16 |
| Clock cycles per cnt cycle at ratio 16 | 8 | 8 | 8 | 8 | 8 |
| clk_out edge movement while the ratio steps, ps | 0.020 | 0.076 | 0.189 | 0.052 | 0.061 |
| Spread of fb's delay from its clock edge, ps | 0.43 | 0.39 | 0.08 | 0.69 | 0.39 |
| Ratio latch closing before fb rises, ps (at least) | 119.8 | 147.1 | 105.5 | 182.1 | 100.3 |
| fb rise to latch closing at ratio 12 and 2.0 GHz, ns | 5.874 | 5.841 | 5.890 | 5.802 | 5.895 |
| Supply current at ratio 16, mA | 0.332 | 0.325 | 0.341 | 0.300 | 0.334 |
| Clock input load, fF | 8.12 | 8.18 | 8.12 | 7.81 | 8.40 |
| CPU seconds | 288 | 288 | 322 | 274 | 278 |

The divider bench took 20.2 CPU minutes over its five corners in the CI run of commit 0943740 (13.1 in that of dfe59c9), against 1.7 minutes for all five corners of the divide-by-16 bench in the CI run of commit 2206872, so it adds about 11 CPU minutes to CI where the plan allowed one.

The ratio latch closes on the clock edge that launches fb, so a new ratio registered on one fb rise must be at the pins some time before the next. `python3 benches/latch_setup.py --corner CORNER` steps the ratio between 12 and 19, which differ in every bit, and places each change nearer the latch's closing edge than the one before (every corner on commit 012755f, and at ss_cold a second run with the script of commit c942bf2 and `--offsets-ps 800 500 300 290 280 270 260 250 240 230 220 210`). Each run takes about 3.5 CPU minutes.

| Corner | Taken, ps before the latch closes | Missed | Latch closing before fb rises, ps | New ratio needed at the pins, ns after fb (ratio 12, 1.6 GHz) |
|---|---|---|---|---|
| ss_hot | 117 | 100 | 147 to 158 | 7.22 |
| ff_cold | 107, 75 | 62 | 106 to 112 | 7.28 |
| ss_cold | 146, 135, 111 | 112, 89 | 182 to 194 | 7.17 |

At each corner the miss that left the most time before the latch's edge was a change from 19 to 12, and every miss gave a ratio that mixes bits of the two values. A new ratio must therefore reach the pins about 0.33 ns before the fb rise that ends the cycle at ss_cold, and 0.28 ns at ss_hot.

With mmd in the core at ratio 16, the integer rows of the model and loop benches were met at tt. The model bench (`signoff sim signoff/ventankpll.toml model --corner tt -j 1` on commit 0a51884, 326 CPU seconds) trimmed to amp code 1 and landed in band 17, as before, with 0.497 ps of jitter, 57.3° of phase margin, 2.15 MHz of bandwidth and a lock time of 21.6 µs. The loop bench (`signoff sim signoff/ventankpll.toml loop --corner tt -j 1` on commit 53a7c5d, 1515 CPU seconds) gave a lock error of 9.8 ps, clk_out at 1.6002 GHz, 14.69 mW and a model agreement of 4.24 %.

### The fractional mode

With `frac` set, `pll_sdm` drives `mmd`'s ratio on every fb cycle, the pump runs at its fractional current with an offset current, the filter switches in its fractional values and third pole, and the detector's `wide_pulse` counts periods of the 1.6 GHz clock. The model bench computes the mode at each corner from its own block measurements: the fractional pump's charge against phase offset over ±2.5 ns (nominal and ten mismatch samples, the worse of the two taken), the fractional filter fitted from an AC run, the Python modulator (bit-exact with `pll_sdm`, as the logic bench's bit-exact case holds) over 10 000 reference cycles, and four start-ups of `pll_ctrl` in Icarus at R = 15.6, 15.625, 16 + 1/128 and 16.4, each held in lock for 10 000 reference cycles. The jitter is an estimate. The figures are from the model bench of the CI run named above.

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| frac_jitter, ps rms at R = 15.625 | at most 1.5 | 1.9883 | 1.9250 | 2.2001 | 1.9458 | 2.0593 |
| from the pump, ps | | 1.647 | 1.650 | 1.731 | 1.571 | 1.789 |
| from the modulator through the worse charge curve, ps | | 0.954 | 0.823 | 1.148 | 1.119 | 0.804 |
| from the oscillator, ps | | 0.546 | 0.506 | 0.708 | 0.199 | 0.582 |
| from the filter resistor, ps | | 0.148 | 0.197 | 0.121 | 0.125 | 0.210 |
| from the reference, ps | | 0.098 | 0.105 | 0.100 | 0.097 | 0.106 |
| frac_spur, dBc | at most −45 | −53.60 | −55.93 | −49.93 | −50.19 | −56.58 |
| frac_phase_margin, deg (lower of R = 15.6 and 16.4) | at least 50 | 58.03 | 53.86 | 57.26 | 60.82 | 51.55 |
| frac_bandwidth, MHz at R = 15.625 | | 1.276 | 1.285 | 1.363 | 1.168 | 1.368 |
| frac_lock_time, µs | at most 25 | 19.23 | 21.19 | 20.12 | 19.02 | 20.05 |
| Band at R = 15.625 | | 13 | 18 | 6 | 1 | 22 |
| Third pole of the fractional filter, MHz | | 13.77 | 12.34 | 14.41 | 17.47 | 10.02 |

The largest spur is the reference line at 100 MHz at R = 16 + 1/128, except at ff_hot, where it is the line at 1.41 MHz at R = 15.625. frac_jitter misses at every corner, because the pump's flicker noise dominates: the offset current's source conducts into vctrl at all times and the up mirror for about 1.6 ns a cycle, at 0.6 of the integer pump current (`doc/failures/frac-pump-noise.md`). frac_jitter stands in `signoff/pending`. The fractional third pole's resistor is 31 squares (about 12 kOhm), which puts the third pole well above the filter's second pole; at 78.5 squares the high passives had put it at 4.1 to 5.0 MHz, and frac_phase_margin had missed at R = 16.4 at ss_hot and ff_hot (`doc/failures/frac-phase-margin-high-passives.md`). The wider filter passes more of the offset current's ripple at 100 MHz, so frac_spur's least margin is 4.9 dB (ff_cold).

The loop bench's fractional settling run holds the detector, pump and filter on transistors with `frac` high, and a behavioural oscillator and divider, the divider taking `ventankpll/sdm.py`'s ratios at R = 15.625. The detector's 1.6 GHz clock rests low there, because the run reads no `wide_pulse` and the clock tripled its time points. It starts from the model's lock after 400 cycles of the modulator and runs 40 reference cycles. In the CI run named above:

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| frac_lock, ps (largest error less the accumulated phase, last twenty cycles) | at most 100 | 2743.3 | 2753.3 | 2763.7 |
| Mean of the error less the accumulated phase, ps | | 2735.1 | 2746.6 | 2759.6 |
| Spread about that mean, ps | | 8.3 | 7.5 | 4.1 |
| Largest difference from the model, ps | | 10.0 | 6.7 | 38.2 |
| Band at R = 15.625 | | 13 | 18 | 6 |
| CPU seconds of the fractional run | | 185 | 190 | 219 |

The loop holds a steady fractional lock, but the mean is the pump offset's 1.5 ns less the accumulated phase's own mean of −1.15 ns, and the row's figure keeps both constants, so frac_lock misses and stands in `signoff/pending` (`doc/failures/frac-lock-offset.md`). The model keeps its tt values of the fractional pump and filter at every corner, which is most of the 38 ps at ff_cold.

The detector's fractional threshold is counted by a three-bit ripple counter on the rising edges of the 1.6 GHz clock. In the pump bench of the same run it reads 4.143 to 4.810 ns, at least 1.068 ns (ss_hot) above the lock pulse, two quanta and the overlap, with the 6 ns pulse flagged and the lock pulses not at every corner. Over 16 phases of the clock `benches/pfd_phase.py` gives 4.05 to 4.81 ns (runs in `doc/failures/pfd-frac-threshold-chain.md`). With the counter's fewer devices every pump mismatch sample draws new values, and static_phase_error now misses at ss_hot (41.22 ps) and ss_cold (40.27 ps) against 40 ps (`doc/failures/pfd-cp-mismatch-draws.md`).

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

`signoff run signoff/vco_core.toml` finds the layout equal to its schematic and no error in the kit's KLayout deck. Magic's rules report licon.16 on each of the 150 varactor units, which a bare varactor from the kit's generator also gives, so the item stands in `signoff/pending` as a tool row. Row core_top holds on the extracted core at every corner, in the results above. Magic writes every finger and unit as an instance of its own, which made the benches about ten times slower, so `ventankpll/merge.py` merges parallel fingers into one instance with `m` set to their count before simulation (`doc/failures/layout-extracted-device-count.md`). The extraction moved every band end down and made two changes to the schematic: a shorter fixed tank MIM and a larger zero resistor in the loop filter. The figures of that step, taken on the core as it was then, are in `doc/failures/layout-range-recentre.md`.

## The logic's flow

`pll_ctrl` is placed and routed by the kit's stock OpenROAD flow (ORFS, platform sky130hd), which `flow/run.py` runs from the RTL to a finished block with the settings in `flow/pll_ctrl/config.mk` and the constraints in `flow/pll_ctrl/constraint.sdc`. Yosys reads the SystemVerilog through its built-in slang front end. The flow repairs timing at the slow and fast corners of the HD cells together (ss_100C_1v60 and ff_n40C_1v95) with 0.1 ns of setup and hold margin, at 40 % core utilisation. After routing the script runs the flow's KLayout DRC on the GDS, then times the routed block in OpenROAD with one corner loaded at a time, on the flow's OpenRCX extraction (the platform's nominal rules at both corners). The run folder is build/flow, or the bench's own folder under signoff, and the database and GDS are never committed. `make logic` runs the flow after the cocotb bench, and `make flow` runs it alone.

| Constraint | Value |
|---|---|
| `ref_clk`, `cnt_clk`, `fb_clk` | 10, 4.4 and 6.6 ns, 0.2 ns setup and 0.05 ns hold uncertainty |
| Derate | 0.95 early and 1.05 late, on cell and net delays |
| `reg_addr`, `reg_wdata`, `reg_we` | input delay 0.5 to 4.0 ns from `ref_clk` |
| Every output but `ratio` | output delay 0 to 4.0 ns to `ref_clk`, 10 fF load |
| `ratio` | output delay 0 to 1.95 ns to `fb_clk`, 10 fF load |
| Crossings between the three clocks | 4.4 ns from `cnt_clk` and 5 ns otherwise, maximum delay without clock latency, hold not checked |
| `amp_ok`, `wide_pulse`, `rst_n` | false paths into their two-flop synchronisers |
| `fb_clk` to `lock` and `lost` | false path, because the watchdog clears `lock` while `ref_clk` is stopped |

The derate is read back from the constraints as the timer wrote them (`write_sdc`), not taken from the file. The violation count adds the detailed router's last DRC count, the antenna check's violating pins after routing and the markers of the KLayout DRC, and a missing or unreadable report stops the script. The first run missed setup at the slow corner by 5.02 ns in the count arithmetic of the band search, so the decoded counts and the band search's window count are now registered (`doc/failures/logic-count-path-timing.md`).

The figures below are from `signoff sim signoff/ventankpll.toml flow -j 1 --out build/sim_flow` on commit 36c9a09, at the fractional mode's clock periods. At those periods the Gray counter, the modulator's sums and the search's targets were restructured to meet setup at the slow corner (`doc/failures/logic-fractional-clock-timing.md`). The run took 1797 CPU seconds while two cocotb runs shared the machine, against 459 for the integer logic alone on 2026-12-24.

| Figure | Slow corner | Fast corner |
|---|---|---|
| Worst setup slack | 0.357 ns | 3.097 ns |
| Worst hold slack | 0.304 ns | 0.127 ns |
| Max slew and capacitance violations | 0, 0 | 0, 0 |

| Figure | Value |
|---|---|
| Routing DRC, antenna pins, KLayout DRC markers | 0, 0, 0 |
| Standard cells (without fill and tap cells) | 2741 |
| Block area | 74115 µm² (272.2 by 272.2 µm) |

## The delivered model

An SoC team gets `pll_core` in two forms: the edge-by-edge Python model with its fitted parameters at each sign-off corner, and a SystemVerilog behavioural model for digital simulation. Both take their figures from the model bench, which fits the model to block simulations at the corner and writes the table `parameters_CORNER.json` into its run folder. `make delivered` runs that bench at all five corners (`signoff sim signoff/ventankpll.toml model --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --out build/sim_model -j 3`), copies the tables into `ventankpll/corners/` and writes `behavioural/pll_core_corners.svh` from them. `signoff/ventankpll.toml` names the tables in a `[[rebuilt]]` entry, but signoff judges that entry before its benches run, in a folder it has just emptied, so it never finds the tables that the same run's model bench writes. The item stands in `signoff/pending` as a tool row, and `.ci/run` holds every committed table byte for byte to the run's after the run (`python3 -m ventankpll.corners check build/signoff/ventankpll/spec/model`), failing CI on any difference. Every float in a table is rounded to five significant digits, the keys are sorted, and the settling figures are fitted on the rounded parameters, so a rerun writes the same file. Two runs of the command above on the working tree of 2026-12-24 gave byte-identical tables.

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
| `frac` | in | fractional mode: the loop is simulated with the fractional pump, offset and filter |
| `ratio[4:0]` | in | divider ratio, taken at each rising edge of `fb_clk` for the period that starts at the next one (16 from the logic in integer mode) |
| `clk_out` | out | oscillator divided by 2 (1.6 GHz in integer lock) |
| `cnt_clk` | out | oscillator divided by `ratio` |
| `fb_clk` | out | oscillator divided by 2·`ratio`, in integer lock rising LOCK_PHASE_ERROR after the falling edge of `ref_in` |
| `amp_ok` | out | high AMP_SETTLE after `amp` reaches AMP_OK_CODE with `pd` low |
| `wide_pulse` | out | high during preset and acquisition, and while the band cannot reach 32 reference periods; in fractional mode high for a reference cycle in which a detector pulse passed FRAC_WIDE_THRESHOLD |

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
| FRAC_UP_CURRENT, FRAC_DOWN_CURRENT | fractional pump currents, A |
| FRAC_OFFSET_CURRENT | offset current sunk by the fractional pump at all times, A |
| FRAC_R, FRAC_C1, FRAC_C2 | fractional filter, R in series with C1, and C2, at vctrl |
| FRAC_R3, FRAC_C3 | third pole from vctrl to the oscillator's input |
| FRAC_WIDE_THRESHOLD | `wide_pulse` threshold in fractional mode, s |

After preset release a band that reaches 32 reference periods acquires: the feedback edge that was due next is paired with the nearest detector edge, and its offset from that edge is taken linearly to LOCK_PHASE_ERROR over SETTLE_CYCLES, so no clock edge jumps. After that the oscillator runs at exactly 32 measured reference periods. A band that cannot reach the target slews vctrl to the rail nearest the target and runs at that end of its tuning law, and so does a loop whose reference stops, toward the low rail. The acquisition is a fit, not a simulation of the loop. The model gives the median settling, where the Python model's acquisition depends on the phase at release.

In fractional mode the loop is simulated instead, so its bandwidth, lock time and phase offset follow from the fractional values. A tri-state detector compares the falling edge of `ref_in` with the rising edge of `fb_clk`. The pump drives FRAC_UP_CURRENT or FRAC_DOWN_CURRENT while up or dn is high and sinks FRAC_OFFSET_CURRENT at all times, so in lock the up pulse is about 15 % of a reference period (1.47 ns at tt). The third-order filter is solved exactly in its modes for each constant current, and the oscillator follows the tuning law at the C3 voltage, updated at every detector edge and every eighth oscillator cycle. The pump currents are taken at vmid. The detector and divider delays, the reset overlap, charge injection and leakage are left out, although the Python model keeps them. At preset release, and when `frac` rises while the integer model tracks, C1 and C3 start from vctrl. When `frac` falls, the integer acquisition starts as it does at preset release. The divider takes `ratio` at the rising edge of `fb_clk` ahead of the logic's update on that edge, as the `mmd` latch does at its reload point.

The tables hold the fractional filter but no fractional pump currents, so `python3 -m ventankpll.corners svh` derives them. The up and down curves are interpolated at vmid and scaled by frac_pump_share, the offset is frac_offset times the up value, and each is rounded to five significant digits.

| Corner | FRAC_UP_CURRENT, FRAC_DOWN_CURRENT | FRAC_OFFSET_CURRENT | FRAC_R, FRAC_C1, FRAC_C2 | FRAC_R3, FRAC_C3 |
|---|---|---|---|---|
| tt | 58.84, 55.27 µA | 8.68 µA | 39.3 kΩ, 40.1 pF, 0.671 pF | 24.8 kΩ, 1.23 pF |
| ss_hot | 48.29, 46.30 µA | 7.02 µA | 47.0 kΩ, 45.1 pF, 0.751 pF | 28.7 kΩ, 1.11 pF |
| ff_cold | 71.43, 64.02 µA | 10.76 µA | 32.9 kΩ, 35.3 pF, 0.591 pF | 21.1 kΩ, 1.32 pF |
| ss_cold | 65.90, 58.04 µA | 9.40 µA | 32.2 kΩ, 35.3 pF, 0.589 pF | 20.3 kΩ, 1.07 pF |
| ff_hot | 47.00, 45.26 µA | 7.05 µA | 48.0 kΩ, 45.1 pF, 0.755 pF | 30.0 kΩ, 1.30 pF |

WIDE_CYCLES and SETTLE_CYCLES are the medians over 16 seeded start phases of the Python model, released in the band that the start-up landed on. The tables give their ranges beside them:

| Corner | Band | WIDE_CYCLES (range) | SETTLE_CYCLES (range) | LOCK_PHASE_ERROR | SLEW_RATE |
|---|---|---|---|---|---|
| tt | 17 | 20 (5 to 95) | 123 (60 to 170) | 17.1 ps | 6.39 V/µs |
| ss_hot | 22 | 47 (0 to 158) | 182 (28 to 265) | 16.3 ps | 4.53 V/µs |
| ff_cold | 11 | 48 (0 to 103) | 108 (52 to 150) | 9.5 ps | 9.07 V/µs |
| ss_cold | 6 | 83 (0 to 130) | 126 (26 to 166) | 20.7 ps | 7.97 V/µs |
| ff_hot | 25 | 23 (4 to 92) | 144 (51 to 213) | 10.6 ps | 4.48 V/µs |

### Check against the Python model

The logic bench runs two copies of `pll_ctrl` on one reference, reset and register port (`benches/logic/core_tb.sv`). One closes its loops around the Python model through the cocotb harness, and the other around the SystemVerilog model with that corner's macro. In run mode from reset both must land on the same band and amp codes, release preset in the same reference cycle, and lock within a window. Lock follows the last wide pulse by the lock detector's 128 quiet cycles, and the Python model's last wide pulse depends on its seeded start phase, so the window is the span of the corner's WIDE_CYCLES range plus one 32-cycle detector window. In lock the SystemVerilog model must give exactly 320 `clk_out`, 40 `cnt_clk` and 20 `fb_clk` cycles in 20 reference cycles, with `amp_ok` high and `wide_pulse` low. At tt the bench also checks band hold (lock in the landed code, and in a code that cannot reach the target no lock, `lost` on both and feedback counts within 2 cycles of the Python model's over 500 reference cycles), reference bypass and power-down.

The figures below are from the logic bench of the CI run of commit 0943740, on the committed tables. Cycles count from reset release.

| Corner | Band, amp | Lock, Python model | Lock, SystemVerilog model |
|---|---|---|---|
| tt | 17, 1 | 2250 | 2176 |
| ss_hot | 23, 4 | 2161 | 2209 |
| ff_cold | 11, 0 | 2216 | 2210 |
| ss_cold | 7, 0 | 2161 | 2223 |
| ff_hot | 26, 6 | 2203 | 2168 |

Case `core_startup_ss_cold` stands as a listed miss in `benches/logic.py`, because on the tables of the core before its NMOS pairs were made half low-threshold bands 6 and 7 read 255.5 and 256.4 counts in a 128-cycle window of the band search at ss_cold, so the start phase decided between them. On the present tables both models landed on band 7 there and the case passed, and the bench printed that it can leave the list.

In the band hold case at tt of the same run both models released preset at cycle 539 and locked at cycle 697, and in code 22, which cannot reach the target, the SystemVerilog model gave 501 feedback cycles in 500 reference cycles and the Python model 501.7. The fractional cases of `pll_ctrl`, the ratio registers and the fractional search's shorter final comparison are described in `doc/modes.md`. They close their loops around the Python model alone. In the same run the logic bench passed 52 of its 53 cases with one listed miss (below), checked 29 reset bits with none unknown, and took 145.8 CPU seconds. `tests/test_corners.py` holds the SystemVerilog tuning law to the Python one at ss_cold in seven bands, holds the SystemVerilog fractional loop at tt with a fixed ratio of 15 and 17 to that ratio's `clk_out` count within 2 cycles in 1000 reference cycles, and checks the rounding, the table's order and the loader.

In the fractional cases `core_frac_startup_` both copies get R and then CTRL with frac and dither, as in the model bench's fractional start-up, with the same plant seed. They run at R = 15.625 and R = 16 + 1/128 at tt and ff_cold, and at R = 15.625 at ss_hot. Both sides must land on the same band and amp codes and release preset in the same reference cycle. They must lock within 128 cycles of each other, one lock detector count, because each loop pulls in from its own start phase. The Python side then stops, and a free 100 MHz clock drives the reference for 10 000 cycles of the SystemVerilog model alone. Over those cycles `lock` must not fall, `lost`, `cal_fail` and `wide_pulse` must not rise, `clk_out` must give R·10 000 cycles within 4, and `fb_clk` 10 000 within 1. The Python model's own 10 000-cycle hold is the model bench's.

The figures below are from the logic bench of the same CI run, on the committed tables. Cycles count from reset release, and the phase error is `fb_clk` minus the falling edge of `ref_in` over the 10 000 cycles.

| Corner, R | Band, amp | Preset release | Lock, Python model | Lock, SystemVerilog model | `clk_out` cycles | Phase error |
|---|---|---|---|---|---|---|
| tt, 15.625 | 13, 1 | 1772 | 1902 | 1904 | 156 250 | 0.22 to 2.95 ns |
| tt, 16 + 1/128 | 17, 1 | 1772 | 2002 | 1904 | 160 078 | 0.22 to 2.62 ns |
| ff_cold, 15.625 | 6, 0 | 1772 | 1920 | 1921 | 156 251 | 0.25 to 3.15 ns |
| ff_cold, 16 + 1/128 | 11, 0 | 1772 | 1923 | 1911 | 160 078 | 0.26 to 2.66 ns |
| ss_hot, 15.625 | 18 (Python), 19 (SystemVerilog), 4 | | | | | |

At ss_hot and R = 15.625 the target lies 5.6 MHz above band 18 and 1.7 MHz below band 19 at vmid on the present tables, so the start phase decides between the two bands. The Python model landed on band 18 and the SystemVerilog model on band 19, the case stopped at its first check, and `core_frac_startup_15_625_ss_hot` stands as a listed miss in `benches/logic.py`. In the four other cases both models landed on the same band and held lock over the 10 000 cycles, and at the end of each hold the SystemVerilog model's oscillator input lay within 11 mV of the tuning law's voltage for 2·R·100 MHz in the landed band (10.6 mV at tt and R = 15.625).

## Modes on transistors

`pll_ctrl` also runs in Icarus inside ngspice through the XSPICE `d_cosim` model and drives the whole `pll_core` on transistors (the extracted `vco_core` and the schematics of the other leaves) through kit buffers, while it reads ref_in, fb_clk, cnt_clk, amp_ok and wide_pulse from the core. `doc/modes.md` describes the connection, the start states and the runs. Bench `modes` writes CTRL with mode 3 (power-down) on a running core and with mode 2 (reference bypass) after reset, at tt and ff_hot, in three to four CPU minutes a corner. Its rows (pd_write_clk_out, pd_write_leakage, bypass_write_clock, bypass_write_swing) are in the results table above.

The start-up and the lock are too long for CI and are recorded in `doc/modes.md`. In `make cosim_startup CORNER=tt` on the core before its NMOS pairs were made half low-threshold, the logic came out of reset, lowered pd at 130.7 ns, and amp_ok rose 329 ns later. The amplitude trim on the real amp_ok tried codes 7, 3, 1 and 0 and chose code 1, as the model bench's own trim does at tt, and the band search's first two steps counted 255 in band 16 and 266 in band 24, the counts of the model's tuning law, on whose search the model bench lands in band 17 (6466 and 6762 CPU seconds). The lock run of `make cosim_lock` was made on an earlier core at amp code 8 and is kept there with that caveat.

## Use

On a fresh machine with the tools of this repository's CI image, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | installs the Python package, netlists every cell, measures the blocks at the corner, and runs the whole `pll_core` on transistors for 40 reference cycles in the band and at the amp code where the logic lands, started at the lock voltage with a 0.3 ns phase error; it prints its progress every two cycles and reports the largest phase error over the last ten |
| `make model CORNER=ff` | measures the blocks at the corner, fits the model, runs the control logic's start-up against it in Icarus and prints bandwidth, phase margin, the jitter estimate by source, spur and lock time |
| `make layout` | draws the oscillator core in Magic (`layout/vco_core.tcl`), extracts it, checks it against its schematic with `signoff run signoff/vco_core.toml --only drc,lvs`, and writes the netlist that every bench simulates |
| `make logic` | runs the cocotb cases of `pll_ctrl` around the model and the Icarus reset test, then the OpenROAD flow of `pll_ctrl` (`make flow` runs the flow alone) |
| `make cosim_startup CORNER=tt` | runs the start-up on transistors with `pll_ctrl` through `d_cosim`, as two runs side by side (reset through the amplitude trim, and the band search's first two steps at amp code `COSIM_AMP`), and prints the amp code, the rise of amp_ok and the counts of each band step; about two hours |
| `make cosim_lock CORNER=tt` | starts the loop in lock on transistors with `pll_ctrl` in TRACK and runs 160 reference cycles, until the logic raises lock; about 75 minutes |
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
| `benches/` | block benches (ngspice decks with their post scripts), the loop bench `loop.py`, and the modes bench `modes.py` with its `d_cosim` wrapper of `pll_ctrl` in `benches/modes/` |
| `flow/` | the OpenROAD flow of `pll_ctrl`: its script, configuration, constraints and post-route timing |
| `behavioural/` | behavioural stand-ins of every leaf, with the same ports, and the SystemVerilog model of `pll_core` with its corner macros |
| `ventankpll/` | measurement code, deck assembly, the loop model and its delivered corner tables (`ventankpll/corners/`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet with its template and generator, the plots, the design review table and notes of design failures |
| `tests/` | pytest tests and their input cases |

Python 3.11 with numpy, scipy, pytest and cocotb is used, and matplotlib for the plots and the datasheet, all served by PyPI.
