# ventankpll

ventankpll is a 3.2 GHz integer-N charge-pump PLL, delivered as hard IP on SKY130 (sky130A), that gives the 1.6 GHz sampling clock of a pipelined ADC. A 100 MHz reference is multiplied by 32 in an LC oscillator. A CML divide-by-2 gives the output clock, and a TSPC divide-by-16 returns 100 MHz to the detector. Reference spur and deterministic jitter come first, so the pump never switches its current sources off: its up and down currents are steered between the loop filter and a dummy node that an amplifier holds at the control voltage, and a replica branch sets the down current equal to the up current.

```
ref_in ─► inv ─┬─► pfd ─► cp ─► lpf ──vctrl──► vco_core ══ coil ─► div2 ─► cml2cmos ─┬─► outbuf ─► clk_out 1.6 GHz
               │    ▲     ▲                     ▲    ▲    │                            │     ▲
               │    │   preset, vmid          band  amp   └─► peakdet ─► amp_ok         │   bypass
               │    └──── fb 100 MHz ◄── div16 (TSPC) ◄──────────────────────────────────┘     │
               └────────────────────────────────────────────────────────────────────────────────┘
```

Every analog block is an xschem leaf cell in `cells/`, with the reasons for its sizes beside the devices. `cells/pll_core.spice` joins the leaves, the coil model and the wire loads between blocks. The control logic is SystemVerilog in `rtl/`, and `ventankpll/` holds the edge-by-edge loop model, the block measurements it is fitted to and the phase-noise estimate. The layout of the oscillator core is not drawn yet (see `signoff/pending`).

## Results

Every figure below is from the `signoff run signoff/ventankpll.toml` that `.ci/run` made on a clean clone of commit aa2559b with an empty HOME, on the schematic netlists (no layout is drawn yet), with ten fixed-seed mismatch samples where the row asks for them. A range is the spread over those samples. Figures of the `model` bench come from the edge-by-edge model fitted to block simulations at each corner, and jitter is an estimate.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Lowest frequency reached (range_low) | at most 3.12 GHz | 2.895 | 2.770 | 3.018 | 3.079 | 2.728 | bank |
| Highest frequency reached (range_high) | at least 3.28 GHz | 3.463 | 3.358 | 3.561 | 3.635 | 3.319 | bank |
| Margin at the low and high ends | | 225, 183 MHz | 350, 78 MHz | 102, 281 MHz | 42, 355 MHz | 392, 39 MHz | bank |
| Least overlap of adjacent bands (band_overlap) | at least 1 MHz | 50.3 | 40.4 | 56.6 | 52.2 | 51.5 | bank |
| Kvco over 0.55 to 1.25 V, band nearest 3.2 GHz | 60 to 100 MHz/V (plan) | 78.0 to 83.2 | 73.1 to 76.4 | 68.1 to 86.2 | 69.6 to 73.8 | 87.0 to 97.1 | bank |
| Static phase error, 10 samples (static_phase_error) | at most 40 ps | 19.2 to 28.2 | 22.0 to 41.8 | 13.9 to 25.3 | 23.2 to 51.3 | 20.3 to 27.1 | pfd_cp, unmet |
| Duty cycle at 1.6 GHz, 10 samples (duty_cycle) | 48 to 52 % | 49.62 to 50.90 | 49.67 to 51.45 | 48.74 to 49.75 | 44.27 to 48.15 | 50.23 to 51.62 | buf, unmet at ss_cold |
| Duty cycle, stretch (duty_cycle_tight) | 49 to 51 % | met | 51.45 high | 48.74 low | 44.27 low | 51.62 high | buf, stretch |
| Closed-loop bandwidth at the landed lock voltage (bandwidth) | 1.2 to 2.8 MHz | 1.880 | 1.555 | 2.005 | 1.622 | 2.187 | model |
| Phase margin (phase_margin) | at least 50° | 59.1 | 59.7 | 57.7 | 55.4 | 58.2 | model |
| Integrated jitter, 10 kHz to 50 MHz, estimate (jitter) | at most 1.5 ps rms | 1.145 | 1.116 | 1.181 | 0.370 | 1.213 | model |
| Reference spur (ref_spur) | at most −45 dBc | −152.6 | −147.7 | −150.5 | −140.5 | −149.0 | model |
| Lock time from reset release, RTL against the model (lock_time) | at most 25 µs | 21.62 | 21.41 | 22.44 | 22.73 | 21.62 | model |
| CPU time of the model bench | | 8.7 min | 7.9 min | 9.5 min | 10.6 min | 8.0 min | model |
| Phase error at the start of the lock run (lock_start) | at least 500 ps | 598.9 | 597.5 | 602.2 | | | loop |
| Largest phase error over the last ten cycles (lock_typical, lock) | at most 100 ps | 49.8 | 77.8 | 20.2 | | | loop |
| Power from both supplies in lock (power) | at most 36 mW | 15.8 | 13.1 | 19.0 | | | loop, judged at tt |
| Model against transistors on the start step (model_agreement) | at most 20 % | 9.65 | 23.24 | 9.32 | | | loop, unmet at ss_hot |
| Reference spur from the last ten transistor cycles | | −74.1 dBc | −68.0 dBc | −81.1 dBc | | | loop |
| Calibrated band, its lock voltage and Kvco | | 20, 0.844 V, 80.2 MHz/V | 25, 0.880 V, 79.5 MHz/V | 14, 0.852 V, 82.8 MHz/V | | | loop |
| CPU time of the loop bench (lock run alone) | | 42.0 min (31.5) | 36.0 min (26.0) | 44.6 min (32.8) | | | loop |
| cocotb cases passed and failed (logic_cases, logic_failures) | at least 8, none failed | 16, 0 | | | | | logic |
| Output bits checked after reset, unknown among them (reset_checked, reset_unknown) | at least 16, none unknown | 23, 0 | | | | | logic |

The model bench measures the pump, filter, detector, dividers and tank at the corner, fits the tuning law of the bank, runs `pll_ctrl` in Icarus against the model from reset release to lock, and computes the loop figures at the band and lock voltage that the logic landed on. The jitter breakdown at tt is 1.076 ps from the tail's flicker noise through the oscillator's ISF, 0.349 ps from the pump, 0.116 ps from the reference (a typical crystal oscillator at −125 dBc/Hz at 1 kHz and −150 dBc/Hz far out), 0.105 ps from the filter resistor and less than 0.06 ps from each other source.

The loop bench runs the whole `pll_core` on transistors with trap and a 6.25 ps step limit. It searches the band at vmid with short runs of the tank, using the bracketing rule of the control logic, holds the loop under preset while C1 is preset to the lock voltage, and releases preset with the reference 0.6 ns behind the feedback for 100 reference cycles. The model is then started from the transistor run's vctrl, C1 and phase error at release and run over the same cycles. The bench also runs at ss_cold and ff_hot for the project row lock_frequency, and those two runs had not ended when this table was written. Every corner took more than the 30 CPU minutes at which the two-run scheme takes over, and the transistor spur differs from the model's by far more than 6 dB (see `doc/failures/model-spur-gap.md`). Both stand in `signoff/pending`.

The project's own rows sit beside the specification's in `signoff/ventankpll.toml`. In the same run:

| Project row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| Overlap over half a step plus 18 MHz (overlap_target, DR1) | at least 0 MHz | 22.5 | 12.0 | 29.6 | 24.8 | 23.2 | bank |
| Window margin after warming with the band held (drift_warm) | at least 0 V | 0.197 | 0.270 | 0.188 | 0.139 | 0.283 | drift |
| Window margin after cooling with the band held (drift_cool) | at least 0 V | 0.221 | 0.116 | 0.107 | 0.270 | 0.128 | drift |
| clk_out with pd and bypass asserted (bypass_clock, bypass_swing) | 100 MHz, at least 1.5 V | 100.0, 1.85 V | 100.0, 1.74 V | 99.99, 1.95 V | 100.0, 1.76 V | 100.0, 1.73 V | buf |
| clk_out with pd alone (power_down_low) | at most 0.1 V | 0 | 0 | 0 | 0 | 0.0003 | buf |
| Recovery from the top and bottom rails (rail_recovery_top, rail_recovery_bottom) | at most 1000 ns | 40.2, 43.9 | 39.1, 44.0 | 48.4, 43.9 | 39.4, 53.1 | 38.9, 43.6 | cp_rail |
| Up and dn pulse at every offset (detector_pulses, DR6) | 1 | 1 | 1 | 1 | 1 | 1 | pfd_cp |
| wide_pulse threshold and its margin over twice the reset overlap (DR14) | | 1.19, 0.74 ns | 0.98, 0.34 ns | 0.87, 0.53 ns | 0.82, 0.26 ns | 1.13, 0.70 ns | pfd_cp |
| wide_pulse low at lock, high at 2 ns early and late | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | pfd_cp |
| div16 ratios and 2 GHz margin, div2 at 2.8 and 3.6 GHz | 16, 8, 1, 1 | met | met | met | met | met | div, buf |
| Least amp code reaching 1.0 V (amplitude_reach) | at most 15 | 5 | 8 | 3 | 5 | 9 | vco |
| amp_ok trip amplitude (amplitude_trip) | 0.9 to 1.1 V | 1.004 | 0.983 | 1.034 | 0.951 | 0.971 | peak |
| Bias settling after the supply ramp (bias_settling) | at most 1 µs | 0.33 | 0.39 | 0.31 | 0.30 | 0.42 | bias |

`signoff run signoff/vco_core.toml` holds the oscillator core alone to row core_top. On the schematic its top band reaches 3.463, 3.358, 3.561, 3.635 and 3.319 GHz at tt, ss_hot, ff_cold, ss_cold and ff_hot. The row stays pending until the core is drawn and extracted.

The plots below were made by `make plots` (`doc/plots.py`) from the CI run of commit 739d6d4, before the bank became 5 bits, and have not been remade from this run because matplotlib is not installed on the machine that made it. The phase-noise plot is not committed yet for the same reason.

![Tuning curves](doc/img/tuning.png)

![Lock transient](doc/img/lock.png)

## Use

On a fresh machine with the tools of this repository's CI image, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | installs the Python package, netlists every cell, and runs the whole loop on transistors for 40 reference cycles from a 0.3 ns phase error in the calibrated band, printing the lock figures |
| `make test` | installs the Python package and runs the project's tests (pytest) |

`make bench BLOCK=vco|bank|pfd_cp|div|buf|bias CORNER=ss_hot` runs one block bench at one corner. `make netlist` writes the cells' netlists to `build/netlist/`. `python3 benches/loop.py --behavioural div2,cml2cmos` runs the loop outside sign-off with the named leaves replaced by the stand-ins in `behavioural/`, which is how each block was swapped in.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's locked limits. `signoff run signoff/ventankpll.toml` runs every bench at the corners tt (1.8 V, 27 °C), ss_hot (1.71 V, 125 °C, high R and C) and ff_cold (1.89 V, −40 °C, low R and C), with ten fixed-seed mismatch samples on the pump and buffer benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. A row that is not built or not met yet stands in `signoff/pending` with its reason, which makes the verdict SIGNOFF OPEN. `.ci/run` installs what it uses, builds every netlist, runs `make test` and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Contents

| Path | Contents |
|---|---|
| `cells/` | leaf schematics, `pll_core.spice`, the coil model |
| `benches/` | block benches (ngspice decks with their post scripts) and the loop bench `loop.py` |
| `behavioural/` | behavioural stand-ins of every leaf, with the same ports |
| `ventankpll/` | measurement code and deck assembly |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and notes of design failures |
| `tests/` | pytest tests and their input cases |

Python 3.11 with numpy, scipy, pytest and cocotb is used, all served by PyPI.
