# ventankpll datasheet

This file is made by `make datasheet` (`doc/datasheet.py` on `doc/datasheet.in.md`), which remakes the plots with `make plots` and reads every figure from the sign-off runs below. Edit the template or the generator, never this file.

| Run | Command | Commit | Verdict |
|---|---|---|---|
| ventankpll | `signoff run signoff/ventankpll.toml` | dfe59c98c036e78483849f4f0349d08a35745bf4, finished 2026-12-25T13:53Z | OPEN |
| vco_core | `signoff run signoff/vco_core.toml` | dfe59c98c036e78483849f4f0349d08a35745bf4, finished 2026-12-25T12:46Z | OPEN |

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

The steps add up to 21.41 µs when the loop settles within the qualification time of TRACK. With the RTL driving the model from reset release, the model bench locks in 21.48 to 22.67 µs over the five corners (row lock_time).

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
| Tuning range, low end | range_low | 2.7664 | 2.9212 | 3.07 | GHz | at most 3.12 | all five | schematic, extracted vco_core | met |
| Tuning range, high end | range_high | 3.3543 | 3.5177 | 3.687 | GHz | at least 3.28 | all five | schematic, extracted vco_core | met |
| Overlap of adjacent bands | band_overlap | 38.5473 | 49.575 | 60.1447 | MHz | at least 1 | all five | schematic, extracted vco_core | met |
| Band overlap less half a step and 18 MHz | overlap_target | 9.4594 | 20.8692 | 32.0195 | MHz | at least 0 (project) | all five | schematic, extracted vco_core | met |
| clk_out frequency in lock | lock_frequency | 1.6001 | 1.6003 | 1.6003 | GHz | at least 1.599, at most 1.601 (project) | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| clk_out frequency in lock, run started in lock | lock_frequency_crossings | 1.5997 |  | 1.6001 | GHz | at least 1.599, at most 1.601 (project) | ss_cold, ff_hot | schematic, extracted vco_core | met |
| mmd ratio to fb at 16 | feedback_ratio | 16 | 16 | 16 |  | at least 16, at most 16 (project) | all five | schematic | met |
| mmd ratio to cnt at 16 | counter_ratio | 8 | 8 | 8 |  | at least 8, at most 8 (project) | all five | schematic | met |
| mmd at 16 and 2.0 GHz | feedback_margin | 1 | 1 | 1 |  | at least 1 (project) | all five | schematic | met |
| div2 at 2.8 and 3.6 GHz | divider_margin | 1 | 1 | 1 |  | at least 1 (project) | all five | schematic | met |

### Loop dynamics

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Closed-loop bandwidth | bandwidth | 2.0697 | 2.1397 | 2.3588 | MHz | at least 1.2, at most 2.8 | all five | model | met |
| Phase margin | phase_margin | 54.42 | 57.36 | 58.74 | ° | at least 50 | all five | model | met |
| Lock time from reset release | lock_time | 21.48 | 22.39 | 22.67 | µs | at most 25 | all five | model | met |
| Phase error at the start of the settling run | lock_start | 597.04 | 599.49 | 599.49 | ps | at least 500 | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| Phase error in lock at tt, last ten transistor cycles | lock_typical | 7.36 | 7.36 | 7.36 | ps | at most 100 | tt | schematic, extracted vco_core | met |
| Phase error in lock, last ten transistor cycles | lock | 7.36 | 7.36 | 45.06 | ps | at most 100 | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| Model against transistors on the start step | model_agreement | 4.44 | 4.99 | 8.04 | % | at most 20 | tt, ss_hot, ff_cold | schematic, extracted vco_core | met |
| Window margin after warming with the band held | drift_warm | 0.0566 | 0.0966 | 0.1799 | V | at least 0 (project) | all five | schematic, extracted vco_core | met |
| Window margin after cooling with the band held | drift_cool | 0.055 | 0.1712 | 0.2526 | V | at least 0 (project) | all five | schematic, extracted vco_core | met |
| vctrl recovery from vdda | rail_recovery_top | 29.8 | 38.9 | 47.9 | ns | at most 1000 (project) | all five | schematic | met |
| vctrl recovery from 0 V | rail_recovery_bottom | 32.9 | 33.1 | 43.1 | ns | at most 1000 (project) | all five | schematic | met |

### Noise, spur and phase error

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| Integrated jitter, 10 kHz to 50 MHz (estimate) | jitter | 0.4132 | 0.4942 | 0.7665 | ps rms | at most 1.5 | all five | model | met |
| Reference spur | ref_spur | -102.89 | -93.56 | -75.51 | dBc | at most -45 | all five | model | met |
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
| Power from both supplies in lock | power | 14.705 | 14.705 | 14.705 | mW | at most 36 | tt | schematic, extracted vco_core | met |
| Bias settling after the supply ramp | bias_settling | 0.3029 | 0.327 | 0.4169 | µs | at most 1 (project) | all five | schematic | met |
| Least amp code reaching 1.0 V differential peak | amplitude_reach | 2 | 3 | 10 |  | at most 15 (project) | all five | extracted layout | met |
| amp_ok trip amplitude, differential peak | amplitude_trip | 0.9509 | 1.0036 | 1.0335 | V | at least 0.9, at most 1.1 (project) | all five | schematic | met |

### Other rows

| Parameter | Row | Min | Typ | Max | Unit | Limit | Corners | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| highest clk_out level from one reference cycle after pd rises, after a CTRL write of mode 3 (transistors, logic through d_cosim) | pd_write_clk_out | 0 | 0 | 0.0003 | V | at most 0.1 (project) | tt, ff_hot | schematic, extracted vco_core | met |
| static current into vdda and vddd of the core held at the levels that the logic drove after a CTRL write of mode 3 (operating point) | pd_write_leakage | 0.0212 | 0.0212 | 11.394 | uA | at most 30 (project) | tt, ff_hot | schematic, extracted vco_core | met |
| clk_out frequency after a CTRL write of mode 2 from reset, with a 100 MHz reference (transistors, logic through d_cosim) | bypass_write_clock | 99.9998 | 99.9998 | 100 | MHz | at least 99.9, at most 100.1 (project) | tt, ff_hot | schematic, extracted vco_core | met |
| clk_out swing after a CTRL write of mode 2 from reset (transistors, logic through d_cosim) | bypass_write_swing | 1.7492 | 1.8506 | 1.8506 | V | at least 1.5 (project) | tt, ff_hot | schematic, extracted vco_core | met |

### Loop parameters

The model bench measures the pump, filter, detector, dividers and tank at each corner, runs `pll_ctrl` against the model from reset release to lock, and computes the loop's figures at the band and lock voltage where the logic landed. Every figure below is the model's.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Band landed by the logic | 17 | 22 | 11 | 6 | 25 |  |
| Amp code landed by the logic | 1 | 4 | 0 | 0 | 5 |  |
| Lock voltage | 0.8795 | 1.0854 | 0.7705 | 0.8327 | 1.0065 | V |
| Oscillator gain at lock | 76.77 | 88.27 | 80.39 | 84.08 | 88.12 | MHz/V |
| Pump current | 94.19 | 75.77 | 115.26 | 100.08 | 75.28 | µA |
| Up and down current mismatch | 0.156 | 0.874 | 0.170 | 0.510 | 0.705 | % |
| Filter R | 39.159 | 46.789 | 32.805 | 31.997 | 47.850 | kΩ |
| Filter C1 | 14.260 | 16.046 | 12.577 | 12.578 | 16.051 | pF |
| Filter C2 of the lpf cell | 0.1740 | 0.1976 | 0.1529 | 0.1456 | 0.1970 | pF |
| Varactor load on vctrl | 0.8916 | 0.7098 | 1.0326 | 0.7708 | 0.9146 | pF |
| Filter C2 with the varactor load | 1.0656 | 0.9074 | 1.1855 | 0.9165 | 1.1117 | pF |
| Open-loop crossover | 1.2812 | 1.4041 | 1.3722 | 1.2765 | 1.3722 | MHz |
| Closed-loop bandwidth (−3 dB) | 2.1397 | 2.3588 | 2.3191 | 2.0697 | 2.3389 | MHz |
| Closed-loop peaking | 1.580 | 1.140 | 1.985 | 1.972 | 1.270 | dB |
| Phase margin | 57.36 | 58.74 | 54.42 | 57.52 | 55.29 | ° |
| Lock time from reset release | 22.390 | 22.670 | 21.640 | 21.690 | 21.480 | µs |

### Power and lock on transistors

The transistor runs of the whole `pll_core` (every block on its schematic, `vco_core` extracted) give the power from both supplies and the output frequency in lock at every corner. The specification's power row is judged at tt.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Power from both supplies (mW) | 14.705 | 13.400 | 16.804 | 11.989 | 14.297 |
| clk_out frequency (GHz) | 1.6003 | 1.6001 | 1.6003 | 1.6001 | 1.5997 |
| Largest phase error, last ten cycles (ps) | 7.36 | 26.63 | 45.06 | 17.94 | 19.09 |

## Phase noise and jitter

Random jitter and phase noise are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The oscillator's impulse sensitivity function comes from small charge kicks in one transient, and `.noise` at the bias points of the cycle gives the device sources. The pump, filter resistor, detector, dividers and reference are shaped by the closed loop of the model at each corner, and the sources add in power. The integration runs from 10 kHz to 50 MHz.

The reference is taken as a typical crystal oscillator, with −125 dBc/Hz at 1 kHz falling as 1/f² onto a floor of −150 dBc/Hz.

| Source (ps rms) | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pump | 0.3989 | 0.7025 | 0.2651 | 0.3708 | 0.5412 |
| oscillator tail | 0.2268 | 0.2140 | 0.3269 | 0.0421 | 0.2646 |
| reference | 0.1206 | 0.1234 | 0.1283 | 0.1225 | 0.1239 |
| filter resistor | 0.1028 | 0.1402 | 0.0841 | 0.0956 | 0.1408 |
| oscillator pairs | 0.0584 | 0.0665 | 0.0495 | 0.0486 | 0.0758 |
| oscillator coil | 0.0385 | 0.0410 | 0.0324 | 0.0366 | 0.0440 |
| detector | 0.0383 | 0.0547 | 0.0338 | 0.0390 | 0.0477 |
| dividers | 0.0352 | 0.0503 | 0.0311 | 0.0359 | 0.0439 |
| oscillator varactor bias | 0.0296 | 0.0378 | 0.0255 | 0.0270 | 0.0398 |
| oscillator bank | 0.0109 | 0.0134 | 0.0072 | 0.0109 | 0.0112 |
| oscillator loads | 0.0035 | 0.0031 | 0.0034 | 0.0026 | 0.0037 |
| **total** | **0.4942** | **0.7665** | **0.4550** | **0.4132** | **0.6416** |

![Phase noise by source at tt](img/phase_noise.png)

The dashed curve is the fractional mode's total at R = 15.625 and tt, with the oscillator at 3.125 GHz. It leaves out the modulator's own noise, which the model bench takes from the modulator's sequence and adds to the jitter alone.

## Reference spur

The spur is computed by the model from the control-voltage ripple of its settled lock cycle, whose pump carries the switching charges that the detector and pump bench measures, and the oscillator gain at the lock voltage. The settling runs on transistors give a second figure at the corners where they run.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Spur at 100 MHz offset, model (dBc) | -93.56 | -75.51 | -76.43 | -75.73 | -102.89 |
| Control-voltage ripple at 100 MHz, model (µV) | 54.6640 | 379.8331 | 375.3893 | 388.6955 | 16.2716 |
| Up and down current mismatch, model bench (%) | 0.156 | 0.874 | 0.170 | 0.510 | 0.705 |
| Spur over the last ten settling cycles, schematic pump and detector with a fitted oscillator stand-in (dBc) | -91.08 | -77.37 | -76.02 | not run | not run |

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
| Integrated jitter at R = 15.625, 10 kHz to 50 MHz (estimate) | frac_jitter | **1.9151** | **1.9772** | **2.1324** | **1.9672** | **2.0263** | ps rms | at most 1.5 | model | **not met**, open |
| Largest spur at R = 15.625 and at R = 16 + 1/128 | frac_spur | -57.11 | -56.16 | -55.56 | -56.19 | -56.78 | dBc | at most -45 | model | met |
| Phase margin, lower of R = 15.6 and R = 16.4 | frac_phase_margin | 52.66 | **49.72** | 52.63 | 57.26 | **46.78** | ° | at least 50 | model | **not met**, open |
| Lock time from reset release at R = 15.625 | frac_lock_time | 20.872 | 21.321 | 19.711 | 19.942 | 20.062 | µs | at most 25 | model | met |
| Phase error in lock at R = 15.625, last twenty transistor cycles | frac_lock | **2737.29** | **2749.96** | **2757.77** |  |  | ps | at most 100 | schematic, extracted vco_core | **not met**, open |
| Closed-loop bandwidth at R = 15.625 |  | 1.3095 | 1.4123 | 1.4179 | 1.2870 | 1.3527 | MHz | none | model |  |

### Loop parameters in fractional mode

Every figure below is the model's, at the band and lock voltage where the logic landed at each ratio.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Band landed at R = 15.625 | 12 | 18 | 5 | 1 | 21 |  |
| Band landed at R = 15.6 | 12 | 18 | 5 | 0 | 21 |  |
| Band landed at R = 16.4 | 21 | 26 | 16 | 12 | 29 |  |
| Lock voltage at R = 15.625 | 0.9751 | 1.0775 | 0.8191 | 0.7433 | 1.0266 | V |
| Oscillator gain at R = 15.625 | 72.77 | 82.58 | 76.86 | 76.22 | 81.99 | MHz/V |
| Pump up current | 58.839 | 48.185 | 71.431 | 65.887 | 47.026 | µA |
| Pump down current | 55.695 | 43.717 | 70.513 | 62.664 | 42.929 | µA |
| Offset current | 8.676 | 7.008 | 10.760 | 9.400 | 7.052 | µA |
| Feedback offset of zero charge, the mean pulse in lock | 1.512 | 1.501 | 1.523 | 1.465 | 1.538 | ns |
| Filter R | 39.317 | 47.016 | 32.912 | 32.213 | 48.040 | kΩ |
| Filter C1 | 40.081 | 45.110 | 35.345 | 35.347 | 45.105 | pF |
| Filter C2 | 0.6707 | 0.7513 | 0.5907 | 0.5893 | 0.7554 | pF |
| Filter R3 | 24.769 | 28.680 | 21.068 | 20.329 | 29.978 | kΩ |
| Filter C3 with the varactor load | 1.2282 | 1.1103 | 1.3190 | 1.0656 | 1.3008 | pF |
| Third pole | 5.231 | 4.998 | 5.727 | 7.347 | 4.082 | MHz |
| Open-loop crossover at R = 15.625 | 0.7555 | 0.8097 | 0.8182 | 0.7625 | 0.7784 | MHz |
| Closed-loop bandwidth at R = 15.6 | 1.2908 | 1.4218 | 1.3639 | 1.3168 | 1.3524 | MHz |
| Closed-loop bandwidth at R = 16.4 | 1.4425 | 1.5116 | 1.5655 | 1.4293 | 1.4575 | MHz |
| Phase margin at R = 15.6 | 54.63 | 51.22 | 54.63 | 58.09 | 48.75 | ° |
| Phase margin at R = 15.625 | 54.39 | 51.37 | 54.12 | 58.29 | 48.74 | ° |
| Phase margin at R = 16 + 1/128 | 53.86 | 50.77 | 53.68 | 57.56 | 47.78 | ° |
| Phase margin at R = 16.4 | 52.66 | 49.72 | 52.63 | 57.26 | 46.78 | ° |

### Jitter in fractional mode

The modulator's noise is taken through the pump's charge against phase offset, once through the nominal curve and once through the curve of the worst mismatch sample, and the larger of the two is added in power to the device sources of the closed fractional loop. Folding is the part that the curve's bend adds to the modulator through a straight curve of the up current. The device sources are given in four groups, with the pump and filter at their fractional values and the oscillator's own noise as measured in the integer mode's band.

| Part (ps rms) | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Modulator through a straight charge curve, nominal pump | 0.7375 | 0.7265 | 0.9167 | 0.9654 | 0.6395 |
| Mismatch folding by the nominal charge curve | 0.0325 | 0.0357 | 0.1431 | 0.1837 | 0.0156 |
| Modulator through the nominal charge curve | 0.7382 | 0.7273 | 0.9278 | 0.9827 | 0.6397 |
| Mismatch folding by the worst sample's curve | 0.0266 | 0.0415 | 0.1927 | 0.1954 | 0.0118 |
| Modulator through the worst sample's curve | 0.7562 | 0.7457 | 0.9588 | 1.0108 | 0.6552 |
| Worst mismatch sample for the modulator, by its number | 5 | 5 | 5 | 5 | 5 |
| Pump | 1.6842 | 1.7567 | 1.7808 | 1.6745 | 1.8145 |
| Filter resistor | 0.1771 | 0.2451 | 0.1447 | 0.1493 | 0.2475 |
| Oscillator | 0.4664 | 0.4407 | 0.6521 | 0.1082 | 0.5576 |
| Reference, detector and dividers | 0.1010 | 0.1129 | 0.1035 | 0.1007 | 0.1089 |
| **total** | **1.9151** | **1.9772** | **2.1324** | **1.9672** | **2.0263** |

### Spurs in fractional mode

The largest spur is taken over the modulator's lines through the charge curve at R = 15.625 and R = 16 + 1/128, and the offset current's ripple at 100 MHz behind the third pole, for the nominal pump and for the worst mismatch sample.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Largest line at R = 15.625, nominal pump (dBc) | -57.35 at 1.4100 MHz | -56.41 at 1.4100 MHz | -56.02 at 1.4100 MHz | -56.81 at 1.4100 MHz | -57.05 at 1.4100 MHz |
| Largest line at R = 15.625, worst mismatch sample (dBc) | -57.11 at 1.4100 MHz | -56.16 at 1.4100 MHz | -55.56 at 1.4100 MHz | -56.56 at 1.4100 MHz | -56.78 at 1.4100 MHz |
| Offset current's ripple at 100 MHz at R = 15.625, nominal and worst sample (dBc) | -62.59, -62.60 | -64.66, -64.25 | -58.47, -58.02 | -57.54, -57.05 | -66.48, -66.08 |
| Largest line at R = 16 + 1/128, nominal pump (dBc) | -58.12 at 1.6200 MHz | -57.44 at 1.6200 MHz | -56.62 at 1.6200 MHz | -56.97 at 1.7200 MHz | -58.16 at 1.6200 MHz |
| Largest line at R = 16 + 1/128, worst mismatch sample (dBc) | -57.94 at 1.6200 MHz | -57.15 at 1.6200 MHz | -56.26 at 1.6200 MHz | -56.69 at 1.7200 MHz | -57.87 at 1.6200 MHz |
| Offset current's ripple at 100 MHz at R = 16 + 1/128, nominal and worst sample (dBc) | -62.08, -62.09 | -64.18, -63.77 | -57.97, -57.52 | -56.68, -56.19 | -65.85, -65.44 |
| Worst mismatch sample for the spur, by its number | 10 | 5 | 5 | 5 | 5 |
| **Largest spur** (dBc) | **-57.11** at 1.4100 MHz, R = 15.625 | **-56.16** at 1.4100 MHz, R = 15.625 | **-55.56** at 1.4100 MHz, R = 15.625 | **-56.19** at 100.0000 MHz, R = 16 + 1/128 | **-56.78** at 1.4100 MHz, R = 15.625 |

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
| passed cases of the cocotb bench: start-up and lock, band hold, reference bypass, power-down, failed calibration, loss of lock, registers, reset in lock | logic_cases | 53 |  | at least 8 | RTL | met |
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
| Static phase error before trim (`ventankpll:spec:static_phase_error`) | at most 40 | 41.22 ps at ss_hot sample 8, 6.08 to 41.22 over the run | unmet at ss_hot (41.22 ps, sample 8) and ss_cold (40.27 ps, sample 10), met at tt (31.53), ff_cold (33.16) and ff_hot (30.35) (signoff sim signoff/ventankpll.toml pfd_cp --corner C -j 1 --out /work/runs/pfd-lean/pfd_cp_C on the trees of commits 007cff5 and 2296405); the detector's three-bit counter has fewer devices than the chains, so each sample's pump draws new mismatch values, while on the same draws the two detectors agree to 0.04 ps; the chains' draws gave 38.49 and 38.75 ps; no design change made yet (doc/failures/pfd-cp-mismatch-draws.md) |
| Integrated jitter at R = 15.625, 10 kHz to 50 MHz (estimate) (`ventankpll:spec:frac_jitter`) | at most 1.5 | 2.1324 ps rms at ff_cold, 1.9151 to 2.1324 over the run | unmet at every corner: the model's estimate at R = 15.625 is 1.9144 ps rms at tt, 1.976 at ss_hot, 2.1274 at ff_cold, 1.9638 at ss_cold and 2.0257 at ff_hot (signoff sim model of commit 9110905 at each corner), of which the pump's flicker noise is 1.67 to 1.81 ps, because the offset current source conducts into vctrl at all times and the up mirror for 1.6 ns a cycle; the modulator through the worst of ten mismatch samples gives 0.65 to 1.00 ps; no design change made yet (doc/failures/frac-pump-noise.md) |
| Phase margin, lower of R = 15.6 and R = 16.4 (`ventankpll:spec:frac_phase_margin`) | at least 50 | 46.78 ° at ff_hot, 46.78 to 57.26 over the run | unmet at ff_hot (46.78 deg) and ss_hot (49.72 deg) at R = 16.4, met at tt (52.66), ff_cold (52.63) and ss_cold (57.26) (signoff sim model of commit 9110905 at each corner); at the high passives R3 and the varactors put the third pole at 4.1 to 5.0 MHz beside the filter's second pole; no design change made yet (doc/failures/frac-phase-margin-high-passives.md) |
| Phase error in lock at R = 15.625, last twenty transistor cycles (`ventankpll:spec:frac_lock`) | at most 100 | 2757.8 ps at ff_cold, 2737.3 to 2757.8 over the run | unmet at tt (2738.13 ps in signoff sim signoff/ventankpll.toml loop --corner tt -j 1 on commit e62e107, every integer loop row met), and at ss_hot (2745.99) and ff_cold (2754.37) in the fractional settling run alone (benches/loop_frac.py's call of benches/loop.py on commit e62e107, on the block measurements of the model bench in the CI run of commit 94409b4), because the figure keeps the fractional pump's designed offset of about 1.5 ns and the mean of the modulator's accumulated phase (-1.15 ns); the error less the accumulated phase lies within 9.18 ps of its mean over the twenty cycles (frac_lock_spread_ps) with wide_pulse low; no design change made (doc/failures/frac-lock-offset.md) |
| `ventankpll:rebuilt:run` |  | rebuilt.built: there is no file build/signoff/ventankpll/spec/model/*/parameters_*.json | tool: signoff judges [[rebuilt]] before the benches run, in a folder it has just emptied, so the tables that this run's model bench writes are never there when it looks; .ci/run holds them to the committed ones after the run (python3 -m ventankpll.corners check) |
| `vco_core:drc:vco_core/licon.16` |  | Magic: 150 of 'All taps must be contacted (licon.16)' at (-36.925, 287.005), (-34.075, 287.005), (-31.225, 287.005) and 147 more | tool: Magic's full rules report licon.16 (every tap contacted) on each cap_var_lvt unit that the kit's own generator draws, and a bare generated varactor gives the same error; the kit's KLayout deck finds no error in the drawn core (signoff run signoff/vco_core.toml --only drc) |
| `ci_cpu_minutes` |  | not judged by the run | the clean-clone .ci/run of commit 2206872 with an empty HOME took 243.5 CPU minutes (51.1 minutes on 8 cores), against 306.5 for 35e5af7 and the 160 that the fractional mode needs before its runs are added; the amplitude trim, the pump, rail, peak, buffer and modes benches and the pre-runs were cut (doc/failures/ci-cpu-budget.md), and what is left is mostly the loop and hold benches' transistor runs, the block measurements that the model, loop and hold benches and the planted filter fault each make, and the pump bench's 50 mismatch samples; the model bench's fractional part, with ten mismatch samples of the fractional pump and four start-ups held for 10 000 cycles, brings that bench to 963 to 1155 CPU seconds a corner on commit 9110905, against 367 to 447 on commit 43e93dd without the samples; in the clean-clone .ci/run of commit 94409b4 the benches alone took 477.6 CPU minutes by their own cpu_s (model 145.4, loop 117.2, pump 91.0), before the planted faults, with the fractional mode's runs added and the detector's counting flip-flops (doc/failures/ci-cpu-budget.md) |
| `frac_pump_memory` |  | not judged by the run | the fractional pump's charge at one phase offset moves with the pulses before it, by 38.2 ps of phase at tt between two on-time cycles of the pump bench's fractional sweep (frac_repeat_ps of signoff sim signoff/ventankpll.toml pfd_cp --corner tt -j 1 --out /work/runs/wide2/pfd_cp_tt on the tree of commit c0bb166), while long pulses leave the dummy node up to 106 mV off vctrl, and the path that carries the charge is not yet isolated (doc/failures/frac-pump-memory.md) |
