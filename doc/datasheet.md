# ventankpll datasheet

This file is made by `make datasheet` (`doc/datasheet.py` on `doc/datasheet.in.md`), which remakes the plots with `make plots` and reads every figure from the sign-off runs below. Edit the template or the generator, never this file.

| Run | Command | Commit | Verdict |
|---|---|---|---|
| ventankpll | `signoff run signoff/ventankpll.toml` | 09437406e9a60615dafaf51d1a8c6cf02b5bc48f, finished 2026-12-26T11:39Z | OPEN |
| vco_core | `signoff run signoff/vco_core.toml` | 09437406e9a60615dafaf51d1a8c6cf02b5bc48f, finished 2026-12-26T10:07Z | OPEN |

## Description

ventankpll is a 3.2 GHz integer-N charge-pump PLL, delivered as hard IP on SKY130 (sky130A), that provides the 1.6 GHz sampling clock of a pipelined ADC. A 100 MHz reference is multiplied by 32 in a complementary cross-coupled LC oscillator. A CML divide-by-2 gives the output clock, and a TSPC multi-modulus divider at ratio 16 returns 100 MHz to a tri-state phase-frequency detector.

Reference spur and deterministic jitter come first. The charge pump steers its up and down currents between the loop filter and a dummy node that an amplifier holds at the control voltage, so its current sources never switch off and the spur is set by the residual up/down mismatch alone. A replica branch sets the down current equal to the up current. The pump current is a fixed share of vdda across a resistor of the loop filter's own type, which keeps the product of pump current and filter resistance, and with it the bandwidth, nearly independent of process and temperature.

The oscillator's band is chosen at start-up by a binary search over a 5-bit switched MIM bank, and its amplitude by a 4-bit trim of the tail current. The band search counts the oscillator against the reference, with the loop filter held at a preset voltage (vmid) that rises with temperature at the slope of the tank's own drift. A band found at one end of the temperature range therefore stays inside the control-voltage window at the other.

A fractional-N mode serves the ADC's second rate. With the `frac` bit of `CTRL` set, a MASH 1-1-1 modulator in the logic steps the divider's ratio every feedback cycle, so that `clk_out` is 100 MHz times R for R from 15.6 to 16.4 in steps of 1/65536, which gives 1.5625 GHz at R = 15.625. The pump, filter and detector then switch to their fractional settings. The integer mode is unchanged by it.

![Block diagram](img/block_diagram.png)

The IP is made of two parts, placed side by side: `pll_core`, the analog blocks joined in hand-written SPICE, and `pll_ctrl`, the control logic in SystemVerilog, synthesised and routed with the kit's HD cells. The eleven signals between them appear in the pin tables below. `ref_clk` of the logic takes the same 100 MHz reference as `ref_in`.

| Block | Contents |
|---|---|
| `bias` | beta multiplier with start-up, mirrors to every block, the pump's V/R reference on rhigh, and vmid |
| `vco_core` | NMOS and PMOS cross-coupled pairs, tail current mirror with 4-bit trim and a gate filter, accumulation-mode varactor pair, 5-bit binary MIM bank, drawn in Magic |
| `coil` | 2.0 nH differential pi model with Q = 10 at 3.2 GHz, outside the drawn core |
| `peakdet` | peak detector on the tank and comparator, which gives `amp_ok` |
| `div2` | CML master-slave divide-by-2, clocked directly by the tank |
| `cml2cmos` | differential amplifier and self-biased inverters to rail-to-rail CMOS |
| `outbuf` | bypass multiplexer, clock driver for the ADC's 250 fF input, and a duty-cycle correction loop |
| `mmd` | TSPC multi-modulus divider of ratios 8 to 31 behind its own clock buffer, the ratio latched once a cycle, and the 200 MHz stage at ratio 16 brought out for the band search |
| `pfd` | tri-state detector of two kit flip-flops with a reset delay, and the `wide_pulse` flag |
| `cp` | current-steering pump with the dummy-node amplifier, replica branch and preset path to vmid |
| `lpf` | second-order passive filter (R in series with C1, C2 across) of rhigh resistors and MIM capacitors |
| `pll_ctrl` | start-up sequencer, amplitude trim, band search, lock and loss-of-lock detection, registers |

## Pins

The pins of `pll_core` are listed below.


| Pin | Direction | Description |
|---|---|---|
| `vdda` | supply | 1.8 V analog supply of the bias, oscillator, peak detector, div2, cml2cmos and pump |
| `vddd` | supply | 1.8 V supply of the reference inverter, detector, mmd and output buffer |
| `vss` | ground | common ground |
| `ref_in` | input | 100 MHz reference at CMOS levels, into a kit inverter |
| `clk_out` | output | 1.6 GHz clock into a 250 fF load, `ref_in` inverted in reference bypass, low in power-down |
| `fb_clk` | output | 100 MHz feedback clock to `pll_ctrl` |
| `cnt_clk` | output | 200 MHz stage of mmd at ratio 16, counted by the band search |
| `amp_ok` | output | high while the tank's differential peak is above the comparator's trip level |
| `wide_pulse` | output | high for a reference cycle in which up or down stayed on for more than about 1 ns |
| `band[4:0]` | input | bank code, most significant bit first, code 0 the lowest frequency |
| `amp[3:0]` | input | tail current trim code, most significant bit first |
| `preset` | input | drives vctrl to vmid and bypasses the tail's gate filter |
| `bypass` | input | sends the inverted reference to `clk_out`: the kit inverter on `ref_in` feeds both the detector and the bypass path |
| `pd` | input | turns every analog block off |
| `ratio[4:0]` | input | division ratio of mmd, most significant bit first, 16 in the integer mode |
| `frac` | input | fractional mode: selects the detector's fractional `wide_pulse` threshold, the pump's fractional and offset currents, and the filter's fractional values with its third pole; low in the integer mode |

The pins of `pll_ctrl` are listed below. Its inputs from `pll_core` pass through two-flop synchronisers, and every output to `pll_core` comes straight from a flop.


| Pin | Direction | Description |
|---|---|---|
| `ref_clk` | input | 100 MHz reference, the clock of the logic |
| `rst_n` | input | asynchronous reset, active low, released on the second `ref_clk` edge |
| `fb_clk` | input | feedback clock from `pll_core`, counted for cycle slips and by the reference watchdog |
| `cnt_clk` | input | 200 MHz counter clock from `pll_core`, counted in Gray code |
| `amp_ok`, `wide_pulse` | input | flags from `pll_core` |
| `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_we` | input | register port, synchronous to `ref_clk` |
| `reg_rdata[7:0]` | output | read data, registered, valid the cycle after `reg_addr` |
| `band[4:0]`, `amp[3:0]`, `preset`, `bypass`, `pd` | output | controls of `pll_core` |
| `lock` | output | loop locked |
| `lost` | output | lock lost since the last clear, or the reference stopped |
| `cal_fail` | output | amplitude trim or band search failed, or the band found never locked |
| `frac` | output | fractional mode to `pll_core`, from CTRL bit 3 |
| `ratio[4:0]` | output | division ratio to mmd, RATIO_INT plus the modulator's output on `fb_clk` in the fractional mode, 16 in the integer mode and from OFF to BAND |

## Registers

The registers are written and read through the register port. Addresses 10 to 15 read as zero.


| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | `CTRL` | read and write | mode[1:0] (0 run, 1 band hold, 2 reference bypass, 3 power-down), restart[2] (write only, reads 0), frac[3], dither[4] | 0x10 |
| 1 | `BAND` | read and write | band code used in band hold [4:0] | 16 |
| 2 | `AMP` | read and write | start code of the trim [3:0], hold[4] | 8 |
| 3 | `STATUS` | read, bit 1 cleared by writing 1 | lock[0], lost[1], cal_fail[2], state[6:4] | 0 |
| 4 | `BAND_RESULT` | read | band code found by the search, or held [4:0] | 0 |
| 5 | `AMP_RESULT` | read | amplitude code found by the trim [3:0] | 0 |
| 6 | `COUNT` | read | low byte of the band search's last count | 0 |
| 7 | `RATIO_INT` | read and write | integer part of R [4:0] | 16 |
| 8 | `RATIO_FRAC_LO` | read and write | fractional part of R, bits 7 to 0 of 16 [7:0] | 0 |
| 9 | `RATIO_FRAC_HI` | read and write | fractional part of R, bits 15 to 8 of 16 [7:0] | 0 |

A write to `CTRL` that changes the mode or frac, or that sets restart, starts the sequence again from OFF. Addresses 7 to 9 and dither read back as written and are loaded only at such a restart, as described under Programming R. With hold set in `AMP`, the trim applies the start code as it is and flags `cal_fail` if `amp_ok` stays low. The `lost` bit is sticky, and a loss in the same cycle as its clear wins. The `state` field reads 0 to 6 for OFF, BIAS, AMP, BAND, TRACK, LOCKED and FAIL.

## Operating modes

| mode | Name | Sequence | `clk_out` | `frac`, `ratio[4:0]` |
|---|---|---|---|---|
| 0 | run | bias, amplitude trim, band search, then tracking and lock | 1.6 GHz, or R times 100 MHz with frac | `frac` from `CTRL`, `ratio` 16 until TRACK and then from the modulator with frac |
| 1 | band hold | bias and amplitude trim, then the `BAND` register's code with preset before tracking, and never a search | 1.6 GHz, or R times 100 MHz with frac | as in run |
| 2 | reference bypass | `pd` and `bypass` asserted, every analog block off, the sequencer held in OFF | `ref_in` inverted | `frac` from `CTRL`, `ratio` 16 |
| 3 | power-down | `pd` asserted, the sequencer held in OFF | low | `frac` from `CTRL`, `ratio` 16 |

The `frac` bit of `CTRL` selects the fractional mode in run and band hold. It is described under Fractional mode below.

## Start-up sequence

After `rst_n` is released in run mode, the sequencer steps through the states below. Times are at the 100 MHz reference and follow from the RTL's parameters. The amplitude trim takes a fifth step only when it has to try code 15.

| State | Asserted | Action | Cycles | Time (µs) | From release (µs) |
|---|---|---|---|---|---|
| reset release | pd | reset synchroniser | 2 | 0.02 | 0.02 |
| OFF (0) | pd | registers kept, analog blocks off | 8 | 0.08 | 0.10 |
| BIAS (1) | preset | bias and oscillator start at the AMP register's start code | 100 | 1.00 | 1.10 |
| AMP (2) | preset | binary search of amp[3:0] on amp_ok, 30 cycles a step | 120 | 1.20 | 2.30 |
| BAND (3) | preset | binary search of band[4:0], 16 cycles to settle and 128 to count each bit on cnt_clk, then the two codes that bracket the target counted over 512 cycles | 1783 | 17.83 | 20.13 |
| TRACK (4) |  | loop closed, lock after 4 windows of 32 cycles with no slip and 128 cycles with wide_pulse low | 128 | 1.28 | 21.41 |
| LOCKED (5) |  | lock asserted |  |  |  |

The steps add up to 21.41 µs when the loop settles within the qualification time of TRACK. With the RTL driving the model from reset release, the model bench locks in 21.61 to 22.5 µs over the five corners (row lock_time).

In TRACK the loop is closed with the band held. LOCKED is left within a few cycles when `wide_pulse`, a cycle slip or the reference watchdog is seen, which clears `lock`, sets `lost` and returns to TRACK in the same band with no preset and no search. A cycle slip is a difference of three or more between the feedback and reference counts of a 32-cycle window, or the same non-zero sign in three windows running. A TRACK that does not qualify before its timeout sets `lost`. Run mode then searches again if the loop has locked since the last search and goes to FAIL if it has not, while band hold presets its band again and never searches. FAIL asserts `pd` and `cal_fail` and is also reached when amplitude is not reached at code 15, or when the search ends at band 0 or 31 with its count out of tolerance.

| Timer | Cycles | Time (µs) |
|---|---|---|
| Preset before TRACK in band hold, and after a timeout in band hold | 300 | 3.00 |
| TRACK timeout, from its entry or from the end of its preset | 1000 | 10.00 |
| Reference watchdog, in feedback cycles with no reference edge | 8 | 0.08 |

## Operating conditions

Figures are given over the five corners below, except where a table names fewer. The supply is 1.8 V ±5 % on both rails and the junction temperature range is −40 to 125 °C. ss_cold and ff_hot are the crossings of process and passives, where the tank's frequency extremes fall.

| Corner | Transistors | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | nominal |
| ss_hot | ss | 1.71 | 125 | high |
| ff_cold | ff | 1.89 | -40 | low |
| ss_cold | ss | 1.71 | -40 | low |
| ff_hot | ff | 1.71 | 125 | high |

## Electrical characteristics

Min and Max span every corner and every mismatch sample of the row. Typ is the tt figure, or the mean of the tt samples for a row with mismatch. The source of each figure is the extracted layout (the oscillator core `vco_core`, drawn and extracted with capacitance only), the schematic (every other block, with junction areas and estimated wire loads), or the model (the edge-by-edge loop model, fitted at each corner to block simulations of those same netlists). The transistor loop runs at tt, ss_hot and ff_cold, where a settling run with a stand-in oscillator is followed by ten reference cycles of the whole `pll_core` on transistors. At ss_cold and ff_hot the ten transistor cycles are started at the lock state. Limits are the specification's, except those marked (project), which are the design targets of the project's own rows. The status is the run's, except that a row standing in `signoff/pending` is marked open, and its reason is listed under Open items.

### Frequency synthesis

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Tuning range, low end | range_low | 2.7579 | 2.9187 | 3.085 | GHz | at most 3.12 | all five | schematic, extracted vco_core | met |
| Tuning range, high end | range_high | 3.3354 | 3.5079 | 3.6802 | GHz | at least 3.28 | all five | schematic, extracted vco_core | met |
| Overlap of adjacent bands | band_overlap | 38.0361 | 49.121 | 59.5569 | MHz | at least 1 | all five | schematic, extracted vco_core | met |
| Band overlap less half a step and 18 MHz | overlap_target | 9.0269 | 20.5712 | 31.6199 | MHz | at least 0 (project) | all five | schematic, extracted vco_core | met |
| clk_out frequency in lock | lock_frequency | 1.6001 | 1.6003 | 1.6004 | GHz | at least 1.599, at most 1.601 (project) | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| clk_out frequency in lock, run started in lock | lock_frequency_crossings | 1.5997 |  | 1.6002 | GHz | at least 1.599, at most 1.601 (project) | ss_cold, ff_hot | schematic, extracted vco_core | met |
| mmd ratio to fb at 16 | feedback_ratio | 16 | 16 | 16 |  | at least 16, at most 16 (project) | all five | schematic | met |
| mmd ratio to cnt at 16 | counter_ratio | 8 | 8 | 8 |  | at least 8, at most 8 (project) | all five | schematic | met |
| mmd at 16 and 2.0 GHz | feedback_margin | 1 | 1 | 1 |  | at least 1 (project) | all five | schematic | met |
| div2 at 2.8 and 3.6 GHz | divider_margin | 1 | 1 | 1 |  | at least 1 (project) | all five | schematic | met |

### Loop dynamics

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Closed-loop bandwidth | bandwidth | 1.8984 | 2.1507 | 2.4149 | MHz | at least 1.2, at most 2.8 | all five | model | met |
| Phase margin | phase_margin | 54.51 | 58.25 | 58.6 | ° | at least 50 | all five | model | met |
| Lock time from reset release | lock_time | 21.61 | 22.5 | 22.5 | µs | at most 25 | all five | model | met |
| Phase error at the start of the settling run | lock_start | 596.35 | 601.27 | 601.27 | ps | at least 500 | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| Phase error in lock at tt, last ten transistor cycles | lock_typical | 7.23 | 7.23 | 7.23 | ps | at most 100 | tt | schematic, extracted vco_core | met |
| Phase error in lock, last ten transistor cycles | lock | 7.23 | 7.23 | 44.38 | ps | at most 100 | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| Model against transistors on the start step | model_agreement | 3.63 | 5.02 | 6.9 | % | at most 20 | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| Window margin after warming with the band held | drift_warm | 0.0415 | 0.0749 | 0.1594 | V | at least 0 (project) | all five | schematic, extracted vco_core | met |
| Window margin after cooling with the band held | drift_cool | 0.0271 | 0.1561 | 0.283 | V | at least 0 (project) | all five | schematic, extracted vco_core | met |
| vctrl recovery from vdda | rail_recovery_top | 29.8 | 38.9 | 47.9 | ns | at most 1000 (project) | all five | schematic | met |
| vctrl recovery from 0 V | rail_recovery_bottom | 32.9 | 33.1 | 43.1 | ns | at most 1000 (project) | all five | schematic | met |

### Noise, spur and phase error

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Integrated jitter, 10 kHz to 50 MHz (estimate) | jitter | 0.4203 | 0.5215 | 0.7802 | ps rms | at most 1.5 | all five | model | met |
| Reference spur | ref_spur | -103.56 | -89.94 | -75.9 | dBc | at most -45 | all five | model | met |
| Static phase error before trim | static_phase_error | 6.08 | 20.81 | 41.22 | ps | at most 40 | all five, 10 samples each | schematic | **not met**, open |
| Up and down pulses at every phase offset | detector_pulses | 1 | 1 | 1 |  | at least 1 (project) | all five | schematic | met |

### Output clock

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Output duty cycle at 1.6 GHz | duty_cycle | 49.76 | 50.257 | 50.757 | % | at least 48, at most 52 | all five, 10 samples each | schematic | met |
| Output duty cycle, stretch limit | duty_cycle_tight | 49.76 | 50.257 | 50.757 | % | at least 49, at most 51 | all five, 10 samples each | schematic | met (stretch) |
| clk_out frequency in reference bypass | bypass_clock | 100 | 100 | 100.01 | MHz | at least 99.9, at most 100.1 (project) | all five | schematic | met |
| clk_out swing in reference bypass | bypass_swing | 1.735 | 1.849 | 1.928 | V | at least 1.5 (project) | all five | schematic | met |
| clk_out level in power-down | power_down_low | 0 | 0 | 0.0003 | V | at most 0.1 (project) | all five | schematic | met |

### Supply, bias and amplitude

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Power from both supplies in lock | power | 14.736 | 14.736 | 14.736 | mW | at most 36 | tt | schematic, extracted vco_core | met |
| Bias settling after the supply ramp | bias_settling | 0.3029 | 0.327 | 0.4169 | µs | at most 1 (project) | all five | schematic | met |
| Least amp code reaching 1.0 V differential peak | amplitude_reach | 2 | 3 | 6 |  | at most 15 (project) | all five | extracted layout | met |
| amp_ok trip amplitude, differential peak | amplitude_trip | 0.9509 | 1.0036 | 1.0335 | V | at least 0.9, at most 1.1 (project) | all five | schematic | met |

### Other rows

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| highest clk_out level from one reference cycle after pd rises, after a CTRL write of mode 3 (transistors, logic through d_cosim) | pd_write_clk_out | 0 | 0 | 0.0003 | V | at most 0.1 (project) | tt, ff_hot | schematic, extracted vco_core | met |
| static current into vdda and vddd of the core held at the levels that the logic drove after a CTRL write of mode 3 (operating point) | pd_write_leakage | 0.0213 | 0.0213 | 11.3943 | uA | at most 30 (project) | tt, ff_hot | schematic, extracted vco_core | met |
| clk_out frequency after a CTRL write of mode 2 from reset, with a 100 MHz reference (transistors, logic through d_cosim) | bypass_write_clock | 99.9998 | 99.9998 | 100 | MHz | at least 99.9, at most 100.1 (project) | tt, ff_hot | schematic, extracted vco_core | met |
| clk_out swing after a CTRL write of mode 2 from reset (transistors, logic through d_cosim) | bypass_write_swing | 1.7492 | 1.8506 | 1.8506 | V | at least 1.5 (project) | tt, ff_hot | schematic, extracted vco_core | met |
| least net negative conductance across the tank at resonance over amp codes 0 to 15, small signal at the operating point under preset at band 16 (start bench) | start_conductance | 0.857767 | 4.77399 | 7.03568 | mS | at least 0 (project) | all five | schematic, extracted vco_core | met |
| amplitude at the reset amp code 300 ns after a 20 fC seed on the tank at its operating point, over that of the trim's kicked start (start bench) | start_amplitude | 0.998034 | 0.998034 | 1.00441 |  | at least 0.9 (project) | all five | schematic, extracted vco_core | met |

### Loop parameters

The model bench measures the pump, filter, detector, dividers and tank at each corner, runs `pll_ctrl` against the model from reset release to lock, and computes the loop's figures at the band and lock voltage where the logic landed. Every figure below is the model's.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Band landed by the logic | 17 | 23 | 11 | 7 | 26 |  |
| Amp code landed by the logic | 1 | 4 | 0 | 0 | 6 |  |
| Lock voltage | 1.0001 | 0.9964 | 0.8783 | 0.7321 | 0.9720 | V |
| Oscillator gain at lock | 77.25 | 87.99 | 83.54 | 76.46 | 87.82 | MHz/V |
| Pump current | 94.00 | 76.06 | 115.55 | 100.63 | 75.33 | µA |
| Up and down current mismatch | 0.156 | 0.874 | 0.170 | 0.510 | 0.705 | % |
| Filter R | 39.163 | 46.794 | 32.803 | 32.035 | 47.851 | kΩ |
| Filter C1 | 14.260 | 16.047 | 12.577 | 12.578 | 16.051 | pF |
| Filter C2 of the lpf cell | 0.1690 | 0.1916 | 0.1489 | 0.1424 | 0.1911 | pF |
| Varactor load on vctrl | 0.8291 | 0.7235 | 1.0162 | 0.8178 | 0.9356 | pF |
| Filter C2 with the varactor load | 0.9981 | 0.9151 | 1.1651 | 0.9603 | 1.1267 | pF |
| Open-loop crossover | 1.2971 | 1.4035 | 1.4251 | 1.1755 | 1.3658 | MHz |
| Closed-loop bandwidth (−3 dB) | 2.1507 | 2.3600 | 2.4149 | 1.8984 | 2.3290 | MHz |
| Closed-loop peaking | 1.536 | 1.144 | 1.933 | 2.102 | 1.284 | dB |
| Phase margin | 58.25 | 58.60 | 54.51 | 56.83 | 55.10 | ° |
| Lock time from reset release | 22.500 | 21.620 | 22.160 | 21.610 | 21.920 | µs |

### Power and lock on transistors

The transistor runs of the whole `pll_core` (every block on its schematic, `vco_core` extracted) give the power from both supplies and the output frequency in lock at every corner. The specification's power row is judged at tt.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Power from both supplies (mW) | 14.736 | 13.421 | 16.849 | 12.140 | 14.608 |
| clk_out frequency (GHz) | 1.6003 | 1.6001 | 1.6004 | 1.6002 | 1.5997 |
| Largest phase error, last ten cycles (ps) | 7.23 | 31.34 | 44.38 | 12.16 | 20.23 |

## Phase noise and jitter

Random jitter and phase noise are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The oscillator's impulse sensitivity function comes from small charge kicks in one transient, and `.noise` at the bias points of the cycle gives the device sources. The pump, filter resistor, detector, dividers and reference are shaped by the closed loop of the model at each corner, and the sources add in power. The integration runs from 10 kHz to 50 MHz.

The reference is taken as a typical crystal oscillator, with −125 dBc/Hz at 1 kHz falling as 1/f² onto a floor of −150 dBc/Hz.

| Source (ps rms) | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pump | 0.4076 | 0.7105 | 0.2736 | 0.3713 | 0.5390 |
| oscillator tail | 0.2673 | 0.2353 | 0.3456 | 0.0958 | 0.2858 |
| reference | 0.1208 | 0.1234 | 0.1305 | 0.1183 | 0.1237 |
| filter resistor | 0.1035 | 0.1400 | 0.0857 | 0.0879 | 0.1405 |
| oscillator pairs | 0.0619 | 0.0695 | 0.0533 | 0.0548 | 0.0789 |
| oscillator coil | 0.0389 | 0.0416 | 0.0331 | 0.0375 | 0.0432 |
| detector | 0.0383 | 0.0547 | 0.0343 | 0.0376 | 0.0476 |
| dividers | 0.0353 | 0.0503 | 0.0316 | 0.0346 | 0.0438 |
| oscillator varactor bias | 0.0296 | 0.0377 | 0.0259 | 0.0261 | 0.0398 |
| oscillator bank | 0.0110 | 0.0129 | 0.0073 | 0.0111 | 0.0103 |
| oscillator loads | 0.0036 | 0.0031 | 0.0035 | 0.0027 | 0.0037 |
| **total** | **0.5215** | **0.7802** | **0.4749** | **0.4203** | **0.6490** |

![Phase noise by source at tt](img/phase_noise.png)

The dashed curve is the fractional mode's total at R = 15.625 and tt, with the oscillator at 3.125 GHz. It leaves out the modulator's own noise, which the model bench takes from the modulator's sequence and adds to the jitter alone.

## Reference spur

The spur is computed by the model from the control-voltage ripple of its settled lock cycle, whose pump carries the switching charges that the detector and pump bench measures, and the oscillator gain at the lock voltage. The settling runs on transistors give a second figure at the corners where they run.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Spur at 100 MHz offset, model (dBc) | -89.94 | -80.45 | -81.97 | -75.9 | -103.56 |
| Control-voltage ripple at 100 MHz, model (µV) | 82.4513 | 215.6974 | 190.8485 | 419.6213 | 15.1181 |
| Up and down current mismatch, model bench (%) | 0.156 | 0.874 | 0.170 | 0.510 | 0.705 |
| Spur over the last ten settling cycles, schematic pump and detector with a fitted oscillator stand-in (dBc) | -94.47 | -82.73 | -80.70 | not run | not run |

## Tuning and lock

The tuning curves are the bank bench's 32 bands at the ends of the control-voltage window (0.4 and 1.4 V), at tt and at the two crossings, on the extracted core. The lock transient is the settling run at tt after the preset is released, with the model beside it.

![Tuning curves](img/tuning.png)

![Lock transient](img/lock.png)

Both plots and the phase-noise plot are made by `make plots` from the sign-off run named at the top.

## Fractional mode

In fractional mode `clk_out` is 100 MHz times R. `pll_ctrl` raises `frac`, which sets the pump to its fractional current with an offset current of about 15 % of the up current, the filter to its fractional values with a third pole, and the detector to its fractional `wide_pulse` threshold of about 4 ns. From the entry into TRACK the modulator `pll_sdm`, clocked by `fb_clk`, drives `ratio[4:0]` with `RATIO_INT` plus its output of −3 to +4, so `mmd` divides by 12 to 20. From OFF through BAND, and always in integer mode, `ratio` is 16. With dither set, the modulator adds one LSB at random to its first accumulator's input, which breaks up the idle tones of simple fractions at a mean offset of half an LSB.

The band search compares its count over W cycles with R·W/8, with W = 128 for each bit and W = 384 for the final pair of codes (512 in the integer mode, shortened because the fractional loop settles more slowly), so it lands in the band of the fractional target.

### Programming R

R is `RATIO_INT` plus the 16-bit fraction in `RATIO_FRAC_HI` and `RATIO_FRAC_LO` over 65536, so the register code is R·65536 rounded to the nearest integer. The ratio bytes and dither are staged and take effect only at the next restart, which is a `CTRL` write that sets restart or changes frac or the mode. A write of a ratio byte alone restarts nothing.

To enter fractional mode, the three ratio bytes are written in any order and then `CTRL` with frac set (0x18 in run mode with dither, 0x08 without). A retune in fractional mode writes the ratio bytes and then `CTRL` with restart also set (0x1C in run mode), which starts the sequence again from OFF, with a new band search in run mode. Dither is taken from the `CTRL` write that restarts. At that restart in run or band hold R is checked against 15.6 to 16.4, and a code outside the range sends the sequencer to FAIL with `cal_fail` and `pd` asserted and no search. In integer mode the ratio registers are ignored.

The codes below are made from the RTL's range check and the ratios at which the model bench runs.

| R | Code (R·65536) | RATIO_INT | RATIO_FRAC_HI | RATIO_FRAC_LO | clk_out (MHz) | Note |
|---|---|---|---|---|---|---|
| 15.6000061 | 1022362 | 0x0F | 0x99 | 0x9A | 1560.0006 | lowest accepted |
| 15.6250000 | 1024000 | 0x0F | 0xA0 | 0x00 | 1562.5000 |  |
| 16.0078125 | 1049088 | 0x10 | 0x02 | 0x00 | 1600.7812 |  |
| 16.3999939 | 1074790 | 0x10 | 0x66 | 0x66 | 1639.9994 | highest accepted |

### Characteristics

The model's figures come from the model bench's fractional part at each corner, on the same block measurements as the integer mode. It takes the fractional pump's charge against phase offset over ±2.5 ns from the nominal run and from ten mismatch samples, fits the fractional filter to an AC run, runs the modulator bit-exact with `pll_sdm` over 10 000 reference cycles, and starts `pll_ctrl` in Icarus against the model at R = 15.6, 15.625, 16 + 1/128 and 16.4, each held in lock for 10 000 reference cycles. Figures outside their limit are in bold. The closed-loop bandwidth has no limit of its own.

| Parameter | Row | tt | ss_hot | ff_cold | ss_cold | ff_hot | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| Ratios from 12 to 20 that mmd divides exactly | mmd_ratios | 9 | 9 | 9 | 9 | 9 |  | at least 9 | schematic | met |
| Integrated jitter at R = 15.625, 10 kHz to 50 MHz (estimate) | frac_jitter | **1.9883** | **1.925** | **2.2001** | **1.9458** | **2.0593** | ps rms | at most 1.5 | model | **not met**, open |
| Largest spur at R = 15.625 and at R = 16 + 1/128 | frac_spur | -53.6 | -55.93 | -49.93 | -50.19 | -56.58 | dBc | at most -45 | model | met |
| Phase margin, lower of R = 15.6 and R = 16.4 | frac_phase_margin | 58.03 | 53.86 | 57.26 | 60.82 | 51.55 | ° | at least 50 | model | met |
| Lock time from reset release at R = 15.625 | frac_lock_time | 19.231 | 21.191 | 20.122 | 19.02 | 20.051 | µs | at most 25 | model | met |
| Phase error in lock at R = 15.625, last twenty transistor cycles | frac_lock | **2743.34** | **2753.3** | **2763.68** |  |  | ps | at most 100 | schematic, extracted vco_core | **not met**, open |
| Closed-loop bandwidth at R = 15.625 |  | 1.2762 | 1.2850 | 1.3627 | 1.1684 | 1.3676 | MHz | none | model |  |

### Loop parameters in fractional mode

Every figure below is the model's, at the band and lock voltage where the logic landed at each ratio.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Band landed at R = 15.625 | 13 | 18 | 6 | 1 | 22 |  |
| Band landed at R = 15.6 | 13 | 18 | 5 | 1 | 21 |  |
| Band landed at R = 16.4 | 22 | 27 | 17 | 12 | 30 |  |
| Lock voltage at R = 15.625 | 0.9004 | 1.1690 | 0.7568 | 0.7666 | 0.9741 | V |
| Oscillator gain at R = 15.625 | 70.91 | 74.09 | 73.99 | 72.05 | 81.77 | MHz/V |
| Pump up current | 59.276 | 48.290 | 72.053 | 65.340 | 46.999 | µA |
| Pump down current | 54.861 | 44.128 | 70.029 | 62.271 | 43.072 | µA |
| Offset current | 8.662 | 7.029 | 10.762 | 9.408 | 7.061 | µA |
| Feedback offset of zero charge, the mean pulse in lock | 1.500 | 1.504 | 1.520 | 1.476 | 1.542 | ns |
| Filter R | 39.291 | 46.983 | 32.892 | 32.191 | 48.013 | kΩ |
| Filter C1 | 40.084 | 45.113 | 35.347 | 35.348 | 45.108 | pF |
| Filter C2 | 0.6585 | 0.7318 | 0.5832 | 0.5790 | 0.7417 | pF |
| Filter R3 | 9.934 | 11.416 | 8.508 | 8.207 | 12.002 | kΩ |
| Filter C3 with the varactor load | 1.1637 | 1.1294 | 1.2979 | 1.1101 | 1.3231 | pF |
| Third pole | 13.767 | 12.344 | 14.413 | 17.469 | 10.023 | MHz |
| Open-loop crossover at R = 15.625 | 0.7625 | 0.7568 | 0.8141 | 0.7253 | 0.7981 | MHz |
| Closed-loop bandwidth at R = 15.6 | 1.2584 | 1.3716 | 1.4235 | 1.1289 | 1.3465 | MHz |
| Closed-loop bandwidth at R = 16.4 | 1.4124 | 1.5394 | 1.5498 | 1.3066 | 1.4820 | MHz |
| Phase margin at R = 15.6 | 59.55 | 56.19 | 58.24 | 61.70 | 53.67 | ° |
| Phase margin at R = 15.625 | 59.38 | 57.35 | 58.68 | 61.53 | 53.34 | ° |
| Phase margin at R = 16 + 1/128 | 58.53 | 54.74 | 57.60 | 61.26 | 52.49 | ° |
| Phase margin at R = 16.4 | 58.03 | 53.86 | 57.26 | 60.82 | 51.55 | ° |

### Jitter in fractional mode

The modulator's noise is taken through the pump's charge against phase offset, once through the nominal curve and once through the curve of the worst mismatch sample, and the larger of the two is added in power to the device sources of the closed fractional loop. Folding is the part that the curve's bend adds to the modulator through a straight curve of the up current. The device sources are given in four groups, with the pump and filter at their fractional values and the oscillator's own noise as measured in the integer mode's band.

| Part (ps rms) | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Modulator through a straight charge curve, nominal pump | 0.9303 | 0.8027 | 1.1185 | 1.0827 | 0.7848 |
| Mismatch folding by the nominal charge curve | 0.0560 | 0.0371 | 0.0641 | 0.0959 | 0.0063 |
| Modulator through the nominal charge curve | 0.9320 | 0.8036 | 1.1203 | 1.0870 | 0.7849 |
| Mismatch folding by the worst sample's curve | 0.0574 | 0.0411 | 0.0961 | 0.1328 | 0.0156 |
| Modulator through the worst sample's curve | 0.9544 | 0.8234 | 1.1483 | 1.1193 | 0.8040 |
| Worst mismatch sample for the modulator, by its number | 5 | 5 | 5 | 5 | 5 |
| Pump | 1.6468 | 1.6497 | 1.7308 | 1.5713 | 1.7890 |
| Filter resistor | 0.1485 | 0.1965 | 0.1206 | 0.1247 | 0.2100 |
| Oscillator | 0.5465 | 0.5065 | 0.7080 | 0.1993 | 0.5816 |
| Reference, detector and dividers | 0.0983 | 0.1050 | 0.1004 | 0.0966 | 0.1063 |
| **total** | **1.9883** | **1.9250** | **2.2001** | **1.9458** | **2.0593** |

### Spurs in fractional mode

The largest spur is taken over the modulator's lines through the charge curve at R = 15.625 and R = 16 + 1/128, and the offset current's ripple at 100 MHz behind the third pole, for the nominal pump and for the worst mismatch sample.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Largest line at R = 15.625, nominal pump (dBc) | -57.46 at 1.4100 MHz | -57.51 at 1.4100 MHz | -56.64 at 1.4100 MHz | -57.91 at 1.4100 MHz | -56.84 at 1.4100 MHz |
| Largest line at R = 15.625, worst mismatch sample (dBc) | -57.24 at 1.4100 MHz | -57.29 at 1.4100 MHz | -56.31 at 1.4100 MHz | -57.54 at 1.4100 MHz | -56.58 at 1.4100 MHz |
| Offset current's ripple at 100 MHz at R = 15.625, nominal and worst sample (dBc) | -54.82, -54.38 | -57.88, -57.47 | -51.47, -51.02 | -51.27, -50.78 | -58.84, -58.44 |
| Largest line at R = 16 + 1/128, nominal pump (dBc) | -57.46 at 1.7200 MHz | -56.88 at 1.7200 MHz | -56.36 at 1.6200 MHz | -58.05 at 1.7200 MHz | -57.66 at 1.7200 MHz |
| Largest line at R = 16 + 1/128, worst mismatch sample (dBc) | -57.21 at 1.7200 MHz | -56.62 at 1.7200 MHz | -56.10 at 1.6200 MHz | -57.76 at 1.7200 MHz | -57.40 at 1.7200 MHz |
| Offset current's ripple at 100 MHz at R = 16 + 1/128, nominal and worst sample (dBc) | -54.03, -53.60 | -56.34, -55.93 | -50.38, -49.93 | -50.67, -50.19 | -58.22, -57.82 |
| Worst mismatch sample for the spur, by its number | 5 | 5 | 5 | 5 | 5 |
| **Largest spur** (dBc) | **-53.60** at 100.0000 MHz, R = 16 + 1/128 | **-55.93** at 100.0000 MHz, R = 16 + 1/128 | **-49.93** at 100.0000 MHz, R = 16 + 1/128 | **-50.19** at 100.0000 MHz, R = 16 + 1/128 | **-56.58** at 1.4100 MHz, R = 15.625 |

## Layout

The oscillator core `vco_core` is drawn by one Magic script on the kit's device generators, symmetric about the tank's axis, and is extracted with capacitance only. The coil is a pi model outside the cell, joined at two ports. Every other block is simulated from its schematic. The figures below are from the core's own sign-off run.

| Figure | Value |
|---|---|
| Area of vco_core | 38238 µm² |
| Wiring capacitance extracted | 2411 fF |
| Layout against schematic (lvs) | pass |
| Design rules (drc) | open, see the open items |
| Top band at vctrl = 1.4 V (core_top), min, typ, max | 3.33543, 3.50792, 3.68019 GHz (extracted layout, met) |

![Layout of vco_core](img/vco_core_layout.png)

The picture is made by `make layout_image` (KLayout, from the GDS that `make layout` draws), as committed in 7ae31a4 of 2026-12-24, not by the runs above.

## Control logic

The logic's rows come from the self-checking cocotb bench that closes its loops around the model, the Icarus reset test, and the kit's OpenROAD flow of `pll_ctrl` timed at the slow and fast HD corners with a 5 % derate.

| Description | Row | Figure | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|
| failed cases of the self-checking cocotb bench around the model | logic_failures | 0 |  | at most 0 | RTL | met |
| passed cases of the cocotb bench: start-up and lock, band hold, reference bypass, power-down, failed calibration, loss of lock, registers, reset in lock | logic_cases | 52 |  | at least 8 | RTL | met |
| output bits that are x or z after reset in Icarus | reset_unknown | 0 |  | at most 0 | RTL | met |
| output bits that the Icarus reset test examines | reset_checked | 29 |  | at least 16 | RTL | met |
| worst setup slack at the slow standard-cell corner with a 5 % derate, after routing | setup_slow | 0.3573 | ns | at least 0 | routed netlist | met |
| worst hold slack at the slow standard-cell corner with a 5 % derate, after routing | hold_slow | 0.3035 | ns | at least 0 | routed netlist | met |
| worst setup slack at the fast standard-cell corner with a 5 % derate, after routing | setup_fast | 3.0972 | ns | at least 0 | routed netlist | met |
| worst hold slack at the fast standard-cell corner with a 5 % derate, after routing | hold_fast | 0.1266 | ns | at least 0 | routed netlist | met |
| early and late derate that the flow's timing applied | derate | 5 | % | at least 5 | routed netlist | met |
| routing, antenna and DRC violations left in the routed logic | route_violations | 0 |  | at most 0 | routed netlist | met |

## Open items

Rows that the sign-off runs did not meet or did not measure, and rows that stand in `signoff/pending`, are listed with their figure and reason, and after them the parts of the IP that `signoff/pending` lists as not built.

| Row or part | Limit | Figure in the run | Reason |
|---|---|---|---|
| Static phase error before trim (`ventankpll:spec:static_phase_error`) | at most 40 | 41.22 ps at ss_hot sample 8, 6.08 to 41.22 over the run | unmet at ss_hot (41.22 ps, sample 8) and ss_cold (40.27 ps, sample 10), met at tt (31.53), ff_cold (33.16) and ff_hot (30.35) (the clean-clone .ci/run of commit dfe59c9, equal to signoff sim signoff/ventankpll.toml pfd_cp --corner C -j 1 on the trees of commits 007cff5 and 2296405); the detector's three-bit counter has fewer devices than the chains, so each sample's pump draws new mismatch values, while on the same draws the two detectors agree to 0.04 ps; the chains' draws gave 38.49 and 38.75 ps, and the ten samples at ss_hot spread with a sigma of 9.2 ps about a nominal 27.5 ps at 1.4 V; no design change made yet (doc/failures/pfd-cp-mismatch-draws.md) |
| Integrated jitter at R = 15.625, 10 kHz to 50 MHz (estimate) (`ventankpll:spec:frac_jitter`) | at most 1.5 | 2.2001 ps rms at ff_cold, 1.925 to 2.2001 over the run | unmet at every corner: the model's estimate at R = 15.625 is 1.9691 ps rms at tt, 2.0161 at ss_hot, 2.2110 at ff_cold, 2.0566 at ss_cold and 2.0416 at ff_hot (the model bench of make delivered on commit 4160c44, with the fractional third pole's resistor shortened; 1.9151 to 2.1324 in the clean-clone .ci/run of commit dfe59c9 before it), of which the pump's flicker noise is 1.64 to 1.78 ps, because the offset current source conducts into vctrl at all times and the up mirror for 1.6 ns a cycle; the modulator through the worse of the nominal and the worst of ten mismatch charge curves gives about 0.8 to 1.2 ps; no design change made for it yet (doc/failures/frac-pump-noise.md) |
| Phase error in lock at R = 15.625, last twenty transistor cycles (`ventankpll:spec:frac_lock`) | at most 100 | 2763.7 ps at ff_cold, 2743.3 to 2763.7 over the run | unmet at tt (2737.3 ps), ss_hot (2750.0) and ff_cold (2757.8) in the loop bench of the clean-clone .ci/run of commit dfe59c9, where every integer loop row was met, because the figure keeps the fractional pump's designed offset of about 1.5 ns and the mean of the modulator's accumulated phase (-1.15 ns); over the last twenty cycles the error less the accumulated phase lies within 10.7 ps of its mean (frac_lock_spread_ps), so the loop holds a steady fractional lock; no design change made (doc/failures/frac-lock-offset.md) |
| `ventankpll:rebuilt:run` |  | rebuilt.built: there is no file build/signoff/ventankpll/spec/model/*/parameters_*.json | tool: signoff judges [[rebuilt]] before the benches run, in a folder it has just emptied, so the tables that this run's model bench writes are never there when it looks; .ci/run holds them to the committed ones after the run (python3 -m ventankpll.corners check) |
| `vco_core:drc:vco_core/licon.16` |  | Magic: 150 of 'All taps must be contacted (licon.16)' at (-36.925, 287.005), (-34.075, 287.005), (-31.225, 287.005) and 147 more | tool: Magic's full rules report licon.16 (every tap contacted) on each cap_var_lvt unit that the kit's own generator draws, and a bare generated varactor gives the same error; the kit's KLayout deck finds no error in the drawn core (signoff run signoff/vco_core.toml --only drc) |
| `ci_cpu_minutes` |  | not judged by the run | the clean-clone .ci/run of commit dfe59c9 with an empty HOME took 327.6 CPU minutes (69.4 minutes on 8 cores), against the 160 that the fractional mode was to fit in and the 200 ceiling; its benches took 260.6 CPU minutes by their own cpu_s (loop 72.1, model 55.1, pump 34.5, hold 27.9) and the planted faults about 60, of which 49.4 are the model bench rerun at every corner under the filter fault; the detector's counter of three flip-flops, the fractional pump decks on KLU and the clock held low in the fractional settling run cut 270 CPU minutes from the run of commit 94409b4 (598.2) with every figure held, and what is left is mostly the loop and hold benches' transistor runs and the model bench's ten fractional pump samples at every corner (doc/failures/ci-cpu-budget.md) |
| `frac_pump_memory` |  | not judged by the run | the fractional pump's charge at one phase offset moves with the pulses before it, by 5.4 to 42.2 ps of phase (38.8 at tt, 42.2 at ff_cold) between two on-time cycles of the pump bench's fractional sweep (frac_repeat_ps in the clean-clone .ci/run of commit dfe59c9), while long pulses leave the dummy node up to 106 mV off vctrl, and the path that carries the charge is not yet isolated (doc/failures/frac-pump-memory.md) |
