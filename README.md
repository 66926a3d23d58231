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

Every figure below is from the `signoff run signoff/ventankpll.toml` that `.ci/run` made on a clean clone of commit 739d6d4, on the schematic netlists (no layout is drawn yet), with ten fixed-seed mismatch samples where the row asks for them. A range is the spread over those samples. The rows of the model and the logic are not built yet and stand in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest frequency reached (range_low) | at most 3.12 GHz | 2.984 | 2.871 | 3.096 | bank |
| Highest frequency reached (range_high) | at least 3.28 GHz | 3.409 | 3.303 | 3.508 | bank |
| Least overlap of adjacent bands (band_overlap) | at least 1 MHz | 51.95 | 40.77 | 58.52 | bank |
| Kvco over 0.55 to 1.25 V, band nearest 3.2 GHz | 60 to 100 MHz/V (plan) | 80.9 to 85.6 | 76.1 to 80.3 | 70.4 to 89.3 | bank |
| Static phase error, 10 samples (static_phase_error) | at most 40 ps | 16.8 to 47.3, and 463 in one sample whose pump charge has not settled | 22.9 to 66.2 | 16.8 to 49.3 | pfd_cp, unmet |
| Duty cycle at 1.6 GHz, 10 samples (duty_cycle) | 48 to 52 % | 49.62 to 50.90 | 49.67 to 51.45 | 48.74 to 49.75 | buf |
| Duty cycle, stretch (duty_cycle_tight) | 49 to 51 % | met | 51.45 high | 48.74 low | buf, stretch |
| Phase error at the start of the lock run (lock_start) | at least 500 ps | 605.1 | 599.1 | 603.6 | loop |
| Largest phase error over the last ten cycles (lock_typical, lock) | at most 100 ps | 27.0 | 45.0 | 17.3 | loop |
| Power from both supplies in lock (power) | at most 36 mW | 14.8 | 13.3 | 16.7 | loop, judged at tt |
| Calibrated band, its lock voltage and Kvco | | 8, 1.018 V, 80.6 MHz/V | 13, 0.802 V, 78.3 MHz/V | 3, 1.009 V, 87.4 MHz/V | loop |
| CPU time of the loop bench (lock run alone) | | 28.8 min (25.6) | 27.2 min (24.2) | 31.1 min (27.9) | loop |

The loop bench runs the whole `pll_core` on transistors with trap and a 6.25 ps step limit. It first searches the band at vmid with short runs of the tank, using the bracketing rule of the control logic, estimates the lock voltage from the band's gain, holds the loop under preset while C1 is preset to that voltage, and releases preset with the reference 0.6 ns behind the feedback. The loop then runs 150 reference cycles. The residual error at the end (26 ps at tt) is a static offset of the detector path. At ff_cold the bench takes 31 CPU minutes, over the 30-minute mark at which the architecture's two-run scheme takes over, and that scheme is not built yet.

`make loop CORNER=tt` is a plain run of the same bench for 40 cycles from a 0.3 ns error, which the design review found short enough to settle as a phase step. Run on the schematic netlists of the tree of this README, it started at 305 ps and ended at 90.5 ps over its last ten cycles, with 14.8 mW, in 11.4 CPU minutes.

The project's own rows sit beside the specification's in `signoff/ventankpll.toml`. In the same run:

| Project row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Overlap over half a step plus 18 MHz (overlap_target, DR1) | at least 0 MHz | 21.06 | 9.09 | 28.46 | bank |
| Window margin after warming with the band held (drift_warm) | at least 0 V | −0.203 | −0.143 | −0.152 | drift, unmet |
| Window margin after cooling with the band held (drift_cool) | at least 0 V | −0.206 | −0.152 | −0.196 | drift, unmet |
| clk_out with pd and bypass asserted (bypass_clock, bypass_swing) | 100 MHz, at least 1.5 V | 100.0, 1.85 V | 100.0, 1.74 V | 99.99, 1.94 V | buf |
| clk_out with pd alone (power_down_low) | at most 0.1 V | 0 | 0 | 0 | buf |
| Recovery from the top and bottom rails (rail_recovery_top, rail_recovery_bottom) | at most 1000 ns | 40.2, 44.0 | 39.2, 44.0 | 48.5, 43.9 | cp_rail |
| Up and dn pulse at every offset (detector_pulses, DR6) | 1 | 1 | 1 | 1 | pfd_cp |
| div16 ratios and 2 GHz margin, div2 at 2.8 and 3.6 GHz | 16, 8, 1, 1 | met | met | met | div, buf |
| Least amp code reaching 1.0 V (amplitude_reach) | at most 15 | 4 | 7 | 3 | vco |
| amp_ok trip amplitude (amplitude_trip) | 0.9 to 1.1 V | 1.004 | 0.983 | 1.034 | peak |
| Bias settling after the supply ramp (bias_settling) | at most 1 us | 0.38 | 0.40 | 0.46 | bias |
| clk_out in lock (lock_frequency) | 1.599 to 1.601 GHz | 1.600 | 1.600 | 1.600 | loop |

The plots below were made by `make plots` (`doc/plots.py`) from the same run.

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
