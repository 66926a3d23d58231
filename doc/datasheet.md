# ventankpll datasheet

This file is made by `make datasheet` (`doc/datasheet.py` on `doc/datasheet.in.md`), which remakes the plots with `make plots` and reads every figure from the sign-off runs below. Edit the template or the generator, never this file.

| Run | Command | Commit | Verdict |
|---|---|---|---|
| ventankpll | `signoff run signoff/ventankpll.toml` | 35e5af727595803a46c5911b73bd8a917a0537bd, finished 2026-12-24T16:09Z | OPEN |
| vco_core | `signoff run signoff/vco_core.toml` | 35e5af727595803a46c5911b73bd8a917a0537bd, finished 2026-12-24T15:10Z | OPEN |

## Description

ventankpll is a 3.2 GHz integer-N charge-pump PLL, delivered as hard IP on SKY130 (sky130A), that provides the 1.6 GHz sampling clock of a pipelined ADC. A 100 MHz reference is multiplied by 32 in a complementary cross-coupled LC oscillator. A CML divide-by-2 gives the output clock, and a TSPC divide-by-16 returns 100 MHz to a tri-state phase-frequency detector.

Reference spur and deterministic jitter come first. The charge pump steers its up and down currents between the loop filter and a dummy node that an amplifier holds at the control voltage, so its current sources never switch off and the spur is set by the residual up/down mismatch alone. A replica branch sets the down current equal to the up current. The pump current is a fixed share of vdda across a resistor of the loop filter's own type, which keeps the product of pump current and filter resistance, and with it the bandwidth, nearly independent of process and temperature.

The oscillator's band is chosen at start-up by a binary search over a 5-bit switched MIM bank, and its amplitude by a 4-bit trim of the tail current. The band search counts the oscillator against the reference, with the loop filter held at a preset voltage (vmid) that rises with temperature at the slope of the tank's own drift. A band found at one end of the temperature range therefore stays inside the control-voltage window at the other.

![Block diagram](img/block_diagram.png)

The IP is made of two parts, placed side by side: `pll_core`, the analog blocks joined in hand-written SPICE, and `pll_ctrl`, the control logic in SystemVerilog, synthesised and routed with the kit's HD cells. The nine signals between them appear in the pin tables below. `ref_clk` of the logic takes the same 100 MHz reference as `ref_in`.

| Block | Contents |
|---|---|
| `bias` | beta multiplier with start-up, mirrors to every block, the pump's V/R reference on rhigh, and vmid |
| `vco_core` | NMOS and PMOS cross-coupled pairs, tail current mirror with 4-bit trim and a gate filter, accumulation-mode varactor pair, 5-bit binary MIM bank, drawn in Magic |
| `coil` | 2.0 nH differential pi model with Q = 10 at 3.2 GHz, outside the drawn core |
| `peakdet` | peak detector on the tank and comparator, which gives `amp_ok` |
| `div2` | CML master-slave divide-by-2, clocked directly by the tank |
| `cml2cmos` | differential amplifier and self-biased inverters to rail-to-rail CMOS |
| `outbuf` | bypass multiplexer, clock driver for the ADC's 250 fF input, and a duty-cycle correction loop |
| `div16` | four TSPC divide-by-2 stages with a retimed output, and the 200 MHz stage brought out for the band search |
| `pfd` | tri-state detector of two kit flip-flops with a reset delay, and the `wide_pulse` flag |
| `cp` | current-steering pump with the dummy-node amplifier, replica branch and preset path to vmid |
| `lpf` | second-order passive filter (R in series with C1, C2 across) of rhigh resistors and MIM capacitors |
| `pll_ctrl` | start-up sequencer, amplitude trim, band search, lock and loss-of-lock detection, registers |

## Pins

The pins of `pll_core` are listed below.


| Pin | Direction | Description |
|---|---|---|
| `vdda` | supply | 1.8 V analog supply of the bias, oscillator, peak detector, div2, cml2cmos and pump |
| `vddd` | supply | 1.8 V supply of the reference inverter, detector, div16 and output buffer |
| `vss` | ground | common ground |
| `ref_in` | input | 100 MHz reference at CMOS levels, into a kit inverter |
| `clk_out` | output | 1.6 GHz clock into a 250 fF load, `ref_in` inverted in reference bypass, low in power-down |
| `fb_clk` | output | 100 MHz feedback clock to `pll_ctrl` |
| `cnt_clk` | output | 200 MHz stage of div16, counted by the band search |
| `amp_ok` | output | high while the tank's differential peak is above the comparator's trip level |
| `wide_pulse` | output | high for a reference cycle in which up or down stayed on for more than about 1 ns |
| `band[4:0]` | input | bank code, most significant bit first, code 0 the lowest frequency |
| `amp[3:0]` | input | tail current trim code, most significant bit first |
| `preset` | input | drives vctrl to vmid and bypasses the tail's gate filter |
| `bypass` | input | sends the inverted reference to `clk_out`: the kit inverter on `ref_in` feeds both the detector and the bypass path |
| `pd` | input | turns every analog block off |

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

## Registers

The registers are written and read through the register port. Addresses 7 to 15 read as zero.


| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | `CTRL` | read and write | mode[1:0] (0 run, 1 band hold, 2 reference bypass, 3 power-down), restart[2] (write only, reads 0) | 0 |
| 1 | `BAND` | read and write | band code used in band hold [4:0] | 16 |
| 2 | `AMP` | read and write | start code of the trim [3:0], hold[4] | 8 |
| 3 | `STATUS` | read, bit 1 cleared by writing 1 | lock[0], lost[1], cal_fail[2], state[6:4] | 0 |
| 4 | `BAND_RESULT` | read | band code found by the search, or held [4:0] | 0 |
| 5 | `AMP_RESULT` | read | amplitude code found by the trim [3:0] | 0 |
| 6 | `COUNT` | read | low byte of the band search's last count | 0 |

A write to `CTRL` that changes the mode, or that sets restart, starts the sequence again from OFF. With hold set in `AMP`, the trim applies the start code as it is and flags `cal_fail` if `amp_ok` stays low. The `lost` bit is sticky, and a loss in the same cycle as its clear wins. The `state` field reads 0 to 6 for OFF, BIAS, AMP, BAND, TRACK, LOCKED and FAIL.

## Operating modes

| mode | Name | Sequence | `clk_out` |
|---|---|---|---|
| 0 | run | bias, amplitude trim, band search, then tracking and lock | 1.6 GHz |
| 1 | band hold | bias and amplitude trim, then the `BAND` register's code with preset before tracking, and never a search | 1.6 GHz |
| 2 | reference bypass | `pd` and `bypass` asserted, every analog block off, the sequencer held in OFF | `ref_in` inverted |
| 3 | power-down | `pd` asserted, the sequencer held in OFF | low |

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

The steps add up to 21.41 µs when the loop settles within the qualification time of TRACK. With the RTL driving the model from reset release, the model bench locks in 21.48 to 23.05 µs over the five corners (row lock_time).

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

Min and Max span every corner and every mismatch sample of the row. Typ is the tt figure, or the mean of the tt samples for a row with mismatch. The source of each figure is the extracted layout (the oscillator core `vco_core`, drawn and extracted with capacitance only), the schematic (every other block, with junction areas and estimated wire loads), or the model (the edge-by-edge loop model, fitted at each corner to block simulations of those same netlists). The transistor loop runs at tt, ss_hot and ff_cold, where a settling run with a stand-in oscillator is followed by ten reference cycles of the whole `pll_core` on transistors. At ss_cold and ff_hot the ten transistor cycles are started at the lock state. Limits are the specification's, except those marked (project), which are the design targets of the project's own rows. The status is the run's.

### Frequency synthesis

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Tuning range, low end | range_low | 2.7664 | 2.9212 | 3.07 | GHz | at most 3.12 | all five | schematic, extracted vco_core | met |
| Tuning range, high end | range_high | 3.3543 | 3.5177 | 3.687 | GHz | at least 3.28 | all five | schematic, extracted vco_core | met |
| Overlap of adjacent bands | band_overlap | 38.5473 | 49.575 | 60.1447 | MHz | at least 1 | all five | schematic, extracted vco_core | met |
| Band overlap less half a step and 18 MHz | overlap_target | 9.4594 | 20.8692 | 32.0195 | MHz | at least 0 (project) | all five | schematic, extracted vco_core | met |
| clk_out frequency in lock | lock_frequency | 1.6 | 1.6003 | 1.6003 | GHz | at least 1.599, at most 1.601 (project) | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| clk_out frequency in lock, run started in lock | lock_frequency_crossings | 1.5998 |  | 1.6 | GHz | at least 1.599, at most 1.601 (project) | ss_cold, ff_hot | schematic, extracted vco_core | met |
| div16 ratio to fb | feedback_ratio | 16 | 16 | 16 |  | at least 16, at most 16 (project) | all five | schematic | met |
| div16 ratio to cnt | counter_ratio | 8 | 8 | 8 |  | at least 8, at most 8 (project) | all five | schematic | met |
| div16 at 2.0 GHz | feedback_margin | 1 | 1 | 1 |  | at least 1 (project) | all five | schematic | met |
| div2 at 2.8 and 3.6 GHz | divider_margin | 1 | 1 | 1 |  | at least 1 (project) | all five | schematic | met |

### Loop dynamics

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Closed-loop bandwidth | bandwidth | 2.0497 | 2.153 | 2.3398 | MHz | at least 1.2, at most 2.8 | all five | model | met |
| Phase margin | phase_margin | 55.95 | 58.89 | 58.89 | ° | at least 50 | all five | model | met |
| Lock time from reset release | lock_time | 21.48 | 21.48 | 23.05 | µs | at most 25 | all five | model | met |
| Phase error at the start of the settling run | lock_start | 597.82 | 600.06 | 600.06 | ps | at least 500 | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| Phase error in lock at tt, last ten transistor cycles | lock_typical | 14.21 | 14.21 | 14.21 | ps | at most 100 | tt | schematic, extracted vco_core | met |
| Phase error in lock, last ten transistor cycles | lock | 14.21 | 14.21 | 26.86 | ps | at most 100 | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| Model against transistors on the start step | model_agreement | 3.95 | 4.25 | 8.16 | % | at most 20 | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| Window margin after warming with the band held | drift_warm | 0.0566 | 0.0966 | 0.1799 | V | at least 0 (project) | all five | schematic, extracted vco_core | met |
| Window margin after cooling with the band held | drift_cool | 0.055 | 0.1712 | 0.2526 | V | at least 0 (project) | all five | schematic, extracted vco_core | met |
| vctrl recovery from vdda | rail_recovery_top | 31.4 | 39.9 | 48 | ns | at most 1000 (project) | all five | schematic | met |
| vctrl recovery from 0 V | rail_recovery_bottom | 43.4 | 43.7 | 44.4 | ns | at most 1000 (project) | all five | schematic | met |

### Noise, spur and phase error

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Integrated jitter, 10 kHz to 50 MHz (estimate) | jitter | 0.4114 | 0.5005 | 0.7427 | ps rms | at most 1.5 | all five | model | met |
| Reference spur | ref_spur | -102.3 | -93.13 | -73.34 | dBc | at most -45 | all five | model | met |
| Static phase error before trim | static_phase_error | 8.22 | 16.33 | 32.35 | ps | at most 40 | all five, 10 samples each | schematic | met |
| Up and down pulses at every phase offset | detector_pulses | 1 | 1 | 1 |  | at least 1 (project) | all five | schematic | met |

### Output clock

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Output duty cycle at 1.6 GHz | duty_cycle | 49.761 | 50.257 | 50.756 | % | at least 48, at most 52 | all five, 10 samples each | schematic | met |
| Output duty cycle, stretch limit | duty_cycle_tight | 49.761 | 50.257 | 50.756 | % | at least 49, at most 51 | all five, 10 samples each | schematic | met (stretch) |
| clk_out frequency in reference bypass | bypass_clock | 100 | 100 | 100.01 | MHz | at least 99.9, at most 100.1 (project) | all five | schematic | met |
| clk_out swing in reference bypass | bypass_swing | 1.735 | 1.849 | 1.928 | V | at least 1.5 (project) | all five | schematic | met |
| clk_out level in power-down | power_down_low | 0 | 0 | 0.0003 | V | at most 0.1 (project) | all five | schematic | met |

### Supply, bias and amplitude

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Power from both supplies in lock | power | 14.401 | 14.401 | 14.401 | mW | at most 36 | tt | schematic, extracted vco_core | met |
| Bias settling after the supply ramp | bias_settling | 0.3029 | 0.327 | 0.4169 | µs | at most 1 (project) | all five | schematic | met |
| Least amp code reaching 1.0 V differential peak | amplitude_reach | 2 | 3 | 10 |  | at most 15 (project) | all five | extracted layout | met |
| amp_ok trip amplitude, differential peak | amplitude_trip | 0.9509 | 1.0036 | 1.0335 | V | at least 0.9, at most 1.1 (project) | all five | schematic | met |

### Other rows

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| ratios from 12 to 20 that the multi-modulus divider divides by exactly from the 1.6 GHz clock, each counted while the ratio steps through the modulator's range (divider bench, transistors) | mmd_ratios |  |  |  |  | at least 9 |  | schematic | not measured |
| integrated jitter 10 kHz to 50 MHz in fractional mode at R = 15.625, the modulator's noise taken through the pump's measured charge against phase offset; an estimate from the impulse sensitivity function, .noise and the modulator's sequence (model) | frac_jitter |  |  |  | ps rms | at most 1.5 |  | model | not measured |
| largest spur, fractional or reference, in fractional mode at R = 15.625 and at R = 16 + 1/128, with the pump's measured charge against phase offset (model) | frac_spur |  |  |  | dBc | at most -45 |  | model | not measured |
| open-loop phase margin in fractional mode in the calibrated band (model) | frac_phase_margin |  |  |  | ° | at least 50 |  | model | not measured |
| reset release to lock in fractional mode at R = 15.625, band search included, with the logic's RTL and its modulator driving the model | frac_lock_time |  |  |  | µs | at most 25 |  | model | not measured |
| largest detector phase error over the last twenty reference cycles of the fractional settling run at R = 15.625, less the modulator's own accumulated phase at each feedback edge (transistor detector, pump and filter) | frac_lock |  |  |  | ps | at most 100 |  | schematic, extracted vco_core | not measured |
| highest clk_out level from one reference cycle after pd rises, after a CTRL write of mode 3 (transistors, logic through d_cosim) | pd_write_clk_out | 0 | 0 | 0.0003 | V | at most 0.1 (project) | tt, ff_hot | schematic, extracted vco_core | met |
| static current into vdda and vddd of the core held at the levels that the logic drove after a CTRL write of mode 3 (operating point) | pd_write_leakage | 0.0175 | 0.0175 | 9.9449 | uA | at most 30 (project) | tt, ff_hot | schematic, extracted vco_core | met |
| clk_out frequency after a CTRL write of mode 2 from reset, with a 100 MHz reference (transistors, logic through d_cosim) | bypass_write_clock | 100 | 100 | 100 | MHz | at least 99.9, at most 100.1 (project) | tt, ff_hot | schematic, extracted vco_core | met |
| clk_out swing after a CTRL write of mode 2 from reset (transistors, logic through d_cosim) | bypass_write_swing | 1.7461 | 1.8539 | 1.8539 | V | at least 1.5 (project) | tt, ff_hot | schematic, extracted vco_core | met |

### Loop parameters

The model bench measures the pump, filter, detector, dividers and tank at each corner, runs `pll_ctrl` against the model from reset release to lock, and computes the loop's figures at the band and lock voltage where the logic landed. Every figure below is the model's.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Band landed by the logic | 17 | 22 | 11 | 6 | 25 |  |
| Amp code landed by the logic | 1 | 4 | 0 | 0 | 5 |  |
| Lock voltage | 0.8830 | 1.0900 | 0.7747 | 0.8359 | 1.0121 | V |
| Oscillator gain at lock | 77.15 | 88.01 | 80.51 | 83.34 | 87.75 | MHz/V |
| Pump current | 94.19 | 75.75 | 115.27 | 100.06 | 75.26 | µA |
| Up and down current mismatch | 0.156 | 0.874 | 0.170 | 0.510 | 0.705 | % |
| Filter R | 39.197 | 46.827 | 32.830 | 32.116 | 47.868 | kΩ |
| Filter C1 | 14.253 | 16.036 | 12.571 | 12.571 | 16.036 | pF |
| Filter C2 | 0.9526 | 1.0719 | 0.8399 | 0.8400 | 1.0717 | pF |
| Open-loop crossover | 1.3062 | 1.3657 | 1.4328 | 1.2802 | 1.3762 | MHz |
| Closed-loop bandwidth (−3 dB) | 2.1530 | 2.3245 | 2.3223 | 2.0497 | 2.3398 | MHz |
| Closed-loop peaking | 1.508 | 1.253 | 1.751 | 1.927 | 1.236 | dB |
| Phase margin | 58.89 | 56.14 | 58.89 | 58.49 | 55.95 | ° |
| Lock time from reset release | 21.480 | 23.050 | 21.480 | 21.480 | 21.650 | µs |

### Power and lock on transistors

The transistor runs of the whole `pll_core` (every block on its schematic, `vco_core` extracted) give the power from both supplies and the output frequency in lock at every corner. The specification's power row is judged at tt.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Power from both supplies (mW) | 14.401 | 13.115 | 16.500 | 11.729 | 14.000 |
| clk_out frequency (GHz) | 1.6003 | 1.6000 | 1.6003 | 1.6000 | 1.5998 |
| Largest phase error, last ten cycles (ps) | 14.21 | 20.47 | 26.86 | 17.97 | 19.51 |

## Phase noise and jitter

Random jitter and phase noise are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The oscillator's impulse sensitivity function comes from small charge kicks in one transient, and `.noise` at the bias points of the cycle gives the device sources. The pump, filter resistor, detector, dividers and reference are shaped by the closed loop of the model at each corner, and the sources add in power. The integration runs from 10 kHz to 50 MHz.

The reference is taken as a typical crystal oscillator, with −125 dBc/Hz at 1 kHz falling as 1/f² onto a floor of −150 dBc/Hz.

| Source (ps rms) | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pump | 0.4074 | 0.6743 | 0.2699 | 0.3705 | 0.5462 |
| oscillator tail | 0.2266 | 0.2219 | 0.3082 | 0.0421 | 0.2611 |
| reference | 0.1208 | 0.1233 | 0.1280 | 0.1221 | 0.1236 |
| filter resistor | 0.1023 | 0.1395 | 0.0838 | 0.0915 | 0.1400 |
| oscillator pairs | 0.0574 | 0.0688 | 0.0467 | 0.0485 | 0.0753 |
| detector | 0.0383 | 0.0547 | 0.0337 | 0.0389 | 0.0476 |
| oscillator coil | 0.0378 | 0.0424 | 0.0305 | 0.0365 | 0.0437 |
| dividers | 0.0301 | 0.0429 | 0.0264 | 0.0305 | 0.0373 |
| oscillator varactor bias | 0.0291 | 0.0391 | 0.0239 | 0.0266 | 0.0394 |
| oscillator bank | 0.0107 | 0.0139 | 0.0067 | 0.0109 | 0.0111 |
| oscillator loads | 0.0034 | 0.0032 | 0.0032 | 0.0026 | 0.0037 |
| **total** | **0.5005** | **0.7427** | **0.4437** | **0.4114** | **0.6437** |

![Phase noise by source at tt](img/phase_noise.png)

## Reference spur

The spur is computed by the model from the control-voltage ripple of its settled lock cycle, whose pump carries the switching charges that the detector and pump bench measures, and the oscillator gain at the lock voltage. The settling runs on transistors give a second figure at the corners where they run.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Spur at 100 MHz offset, model (dBc) | -93.13 | -76.74 | -73.34 | -75.09 | -102.3 |
| Control-voltage ripple at 100 MHz, model (µV) | 57.1599 | 330.7547 | 534.7662 | 422.5702 | 17.4958 |
| Up and down current mismatch, model bench (%) | 0.156 | 0.874 | 0.170 | 0.510 | 0.705 |
| Spur over the last ten settling cycles, schematic pump and detector with a fitted oscillator stand-in (dBc) | -90.82 | -78.33 | -73.58 | not run | not run |

## Tuning and lock

The tuning curves are the bank bench's 32 bands at the ends of the control-voltage window (0.4 and 1.4 V), at tt and at the two crossings, on the extracted core. The lock transient is the settling run at tt after the preset is released, with the model beside it.

![Tuning curves](img/tuning.png)

![Lock transient](img/lock.png)

Both plots and the phase-noise plot are made by `make plots` from the sign-off run named at the top.

## Layout

The oscillator core `vco_core` is drawn by one Magic script on the kit's device generators, symmetric about the tank's axis, and is extracted with capacitance only. The coil is a pi model outside the cell, joined at two ports. Every other block is simulated from its schematic. The figures below are from the core's own sign-off run.

| Figure | Value |
|---|---|
| Area of vco_core | 38238 µm² |
| Wiring capacitance extracted | 2411 fF |
| Layout against schematic (lvs) | pass |
| Design rules (drc) | open, see the open items |
| Top band at vctrl = 1.4 V (core_top), min, typ, max | 3.35425, 3.51774, 3.68704 GHz (extracted layout, met) |

![Layout of vco_core](img/vco_core_layout.png)

The picture is made by `make layout_image` (KLayout, from the GDS that `make layout` draws), as committed in 7ae31a4 of 2026-12-24, not by the runs above.

## Control logic

The logic's rows come from the self-checking cocotb bench that closes its loops around the model, the Icarus reset test, and the kit's OpenROAD flow of `pll_ctrl` timed at the slow and fast HD corners with a 5 % derate.

| Description | Row | Figure | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|
| failed cases of the self-checking cocotb bench around the model | logic_failures | 0 |  | at most 0 | RTL | met |
| passed cases of the cocotb bench: start-up and lock, band hold, reference bypass, power-down, failed calibration, loss of lock, registers, reset in lock | logic_cases | 29 |  | at least 8 | RTL | met |
| output bits that are x or z after reset in Icarus | reset_unknown | 0 |  | at most 0 | RTL | met |
| output bits that the Icarus reset test examines | reset_checked | 23 |  | at least 16 | RTL | met |
| worst setup slack at the slow standard-cell corner with a 5 % derate, after routing | setup_slow | 0.2261 | ns | at least 0 | routed netlist | met |
| worst hold slack at the slow standard-cell corner with a 5 % derate, after routing | hold_slow | 0.2698 | ns | at least 0 | routed netlist | met |
| worst setup slack at the fast standard-cell corner with a 5 % derate, after routing | setup_fast | 3.2233 | ns | at least 0 | routed netlist | met |
| worst hold slack at the fast standard-cell corner with a 5 % derate, after routing | hold_fast | 0.0993 | ns | at least 0 | routed netlist | met |
| early and late derate that the flow's timing applied | derate | 5 | % | at least 5 | routed netlist | met |
| routing, antenna and DRC violations left in the routed logic | route_violations | 0 |  | at most 0 | routed netlist | met |

## Open items

Rows that the sign-off runs did not meet or did not measure are listed with their figure and reason, and after them the parts of the IP that `signoff/pending` lists as not built.

| Row or part | Limit | Figure in the run | Reason |
|---|---|---|---|
| ratios from 12 to 20 that the multi-modulus divider divides by exactly from the 1.6 GHz clock, each counted while the ratio steps through the modulator's range (divider bench, transistors) (`ventankpll:spec:mmd_ratios`) | at least 9 | not measured | not built: the multi-modulus divider of the fractional mode does not exist yet, so the divider bench has no ratio sweep |
| integrated jitter 10 kHz to 50 MHz in fractional mode at R = 15.625, the modulator's noise taken through the pump's measured charge against phase offset; an estimate from the impulse sensitivity function, .noise and the modulator's sequence (model) (`ventankpll:spec:frac_jitter`) | at most 1.5 | not measured | not built: the fractional mode (modulator, divider, pump and filter settings) does not exist yet |
| largest spur, fractional or reference, in fractional mode at R = 15.625 and at R = 16 + 1/128, with the pump's measured charge against phase offset (model) (`ventankpll:spec:frac_spur`) | at most -45 | not measured | not built: the fractional mode does not exist yet |
| open-loop phase margin in fractional mode in the calibrated band (model) (`ventankpll:spec:frac_phase_margin`) | at least 50 | not measured | not built: the fractional mode does not exist yet |
| reset release to lock in fractional mode at R = 15.625, band search included, with the logic's RTL and its modulator driving the model (`ventankpll:spec:frac_lock_time`) | at most 25 | not measured | not built: the fractional mode and its modulator in the logic do not exist yet |
| largest detector phase error over the last twenty reference cycles of the fractional settling run at R = 15.625, less the modulator's own accumulated phase at each feedback edge (transistor detector, pump and filter) (`ventankpll:spec:frac_lock`) | at most 100 | not measured | not built: the fractional mode does not exist yet, so the loop bench has no fractional settling run |
| `ventankpll:rebuilt:run` |  | rebuilt.built: there is no file build/signoff/ventankpll/spec/model/*/parameters_*.json | tool: signoff judges [[rebuilt]] before the benches run, in a folder it has just emptied, so the tables that this run's model bench writes are never there when it looks; .ci/run holds them to the committed ones after the run (python3 -m ventankpll.corners check) |
| `vco_core:drc:vco_core/licon.16` |  | Magic: 150 of 'All taps must be contacted (licon.16)' at (-36.925, 287.005), (-34.075, 287.005), (-31.225, 287.005) and 147 more | tool: Magic's full rules report licon.16 (every tap contacted) on each cap_var_lvt unit that the kit's own generator draws, and a bare generated varactor gives the same error; the kit's KLayout deck finds no error in the drawn core (signoff run signoff/vco_core.toml --only drc) |
| `mmd` |  | not built | not built: the multi-modulus divider cell of the fractional mode, which replaces div16 |
| `pll_sdm` |  | not built | not built: the MASH 1-1-1 modulator and the ratio registers of the fractional mode in the logic |
| `sdm_differentiator_fault` |  | not built | not built: the planted modulator fault (third-stage differentiator without its delay) comes with pll_sdm |
| `vctrl_varactor_load` |  | not built | the model and the loop bench's stand-in take C2 from the lpf cell alone (0.95 pF at tt), but the core's varactors put about 0.9 pF more on vctrl (ac admittance of the tank deck at band 17, amp code 1 and 0.882 V, 1 to 10 MHz, against the same deck without vco_core); with C2 at 1.87 pF the model's phase margin at tt falls from 58.9 to 50.0 deg, and make loop CORNER=tt, the whole core on transistors for 40 cycles from 300 ps, crossed zero at cycle 19 and reached -180 ps at cycle 40 where the model gives -30 ps (-52 ps with the larger C2); not yet repaired |
