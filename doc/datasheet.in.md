# ventankpll datasheet

{{provenance}}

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

{{ports pll_core}}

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

{{ports pll_ctrl}}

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

{{registers}}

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

{{startup}}

{{lock_time}}

In TRACK the loop is closed with the band held. LOCKED is left within a few cycles when `wide_pulse`, a cycle slip or the reference watchdog is seen, which clears `lock`, sets `lost` and returns to TRACK in the same band with no preset and no search. A cycle slip is a difference of three or more between the feedback and reference counts of a 32-cycle window, or the same non-zero sign in three windows running. A TRACK that does not qualify before its timeout sets `lost`. Run mode then searches again if the loop has locked since the last search and goes to FAIL if it has not, while band hold presets its band again and never searches. FAIL asserts `pd` and `cal_fail` and is also reached when amplitude is not reached at code 15, or when the search ends at band 0 or 31 with its count out of tolerance.

{{timers}}

## Operating conditions

Figures are given over the five corners below, except where a table names fewer. The supply is 1.8 V ±5 % on both rails and the junction temperature range is −40 to 125 °C. ss_cold and ff_hot are the crossings of process and passives, where the tank's frequency extremes fall.

{{corners}}

## Electrical characteristics

Min and Max span every corner and every mismatch sample of the row. Typ is the tt figure, or the mean of the tt samples for a row with mismatch. The source of each figure is the extracted layout (the oscillator core `vco_core`, drawn and extracted with capacitance only), the schematic (every other block, with junction areas and estimated wire loads), or the model (the edge-by-edge loop model, fitted at each corner to block simulations of those same netlists). The transistor loop runs at tt, ss_hot and ff_cold, where a settling run with a stand-in oscillator is followed by ten reference cycles of the whole `pll_core` on transistors. At ss_cold and ff_hot the ten transistor cycles are started at the lock state. Limits are the specification's, except those marked (project), which are the design targets of the project's own rows. The status is the run's, except that a row standing in `signoff/pending` is marked open, and its reason is listed under Open items.

{{characteristics}}

### Loop parameters

The model bench measures the pump, filter, detector, dividers and tank at each corner, runs `pll_ctrl` against the model from reset release to lock, and computes the loop's figures at the band and lock voltage where the logic landed. Every figure below is the model's.

{{loop}}

### Power and lock on transistors

The transistor runs of the whole `pll_core` (every block on its schematic, `vco_core` extracted) give the power from both supplies and the output frequency in lock at every corner. The specification's power row is judged at tt.

{{power}}

## Phase noise and jitter

Random jitter and phase noise are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The oscillator's impulse sensitivity function comes from small charge kicks in one transient, and `.noise` at the bias points of the cycle gives the device sources. The pump, filter resistor, detector, dividers and reference are shaped by the closed loop of the model at each corner, and the sources add in power. The integration runs from 10 kHz to 50 MHz.

{{reference}}

{{jitter}}

![Phase noise by source at tt](img/phase_noise.png)

{{phase_noise}}

## Reference spur

The spur is computed by the model from the control-voltage ripple of its settled lock cycle, whose pump carries the switching charges that the detector and pump bench measures, and the oscillator gain at the lock voltage. The settling runs on transistors give a second figure at the corners where they run.

{{spur}}

## Tuning and lock

The tuning curves are the bank bench's 32 bands at the ends of the control-voltage window (0.4 and 1.4 V), at tt and at the two crossings, on the extracted core. The lock transient is the settling run at tt after the preset is released, with the model beside it.

![Tuning curves](img/tuning.png)

![Lock transient](img/lock.png)

Both plots and the phase-noise plot are made by `make plots` from the sign-off run named at the top.

## Fractional mode

In fractional mode `clk_out` is 100 MHz times R. `pll_ctrl` raises `frac`, which sets the pump to its fractional current with an offset current of about 15 % of the up current, the filter to its fractional values with a third pole, and the detector to its fractional `wide_pulse` threshold of about 4 ns. From the entry into TRACK the modulator `pll_sdm`, clocked by `fb_clk`, drives `ratio[4:0]` with `RATIO_INT` plus its output of −3 to +4, so `mmd` divides by 12 to 20. From OFF through BAND, and always in integer mode, `ratio` is 16. With dither set, the modulator adds one LSB at random to its first accumulator's input, which breaks up the idle tones of simple fractions at a mean offset of half an LSB.

{{frac_search}}

### Programming R

R is `RATIO_INT` plus the 16-bit fraction in `RATIO_FRAC_HI` and `RATIO_FRAC_LO` over 65536, so the register code is R·65536 rounded to the nearest integer. The ratio bytes and dither are staged and take effect only at the next restart, which is a `CTRL` write that sets restart or changes frac or the mode. A write of a ratio byte alone restarts nothing.

To enter fractional mode, the three ratio bytes are written in any order and then `CTRL` with frac set (0x18 in run mode with dither, 0x08 without). A retune in fractional mode writes the ratio bytes and then `CTRL` with restart also set (0x1C in run mode), which starts the sequence again from OFF, with a new band search in run mode. Dither is taken from the `CTRL` write that restarts. At that restart in run or band hold R is checked against 15.6 to 16.4, and a code outside the range sends the sequencer to FAIL with `cal_fail` and `pd` asserted and no search. In integer mode the ratio registers are ignored.

The codes below are made from the RTL's range check and the ratios at which the model bench runs.

{{frac_ratios}}

### Characteristics

The model's figures come from the model bench's fractional part at each corner, on the same block measurements as the integer mode. It takes the fractional pump's charge against phase offset over ±2.5 ns from the nominal run and from ten mismatch samples, fits the fractional filter to an AC run, runs the modulator bit-exact with `pll_sdm` over 10 000 reference cycles, and starts `pll_ctrl` in Icarus against the model at R = 15.6, 15.625, 16 + 1/128 and 16.4, each held in lock for 10 000 reference cycles. Figures outside their limit are in bold. The closed-loop bandwidth has no limit of its own.

{{frac_rows}}

### Loop parameters in fractional mode

Every figure below is the model's, at the band and lock voltage where the logic landed at each ratio.

{{frac_loop}}

### Jitter in fractional mode

The modulator's noise is taken through the pump's charge against phase offset, once through the nominal curve and once through the curve of the worst mismatch sample, and the larger of the two is added in power to the device sources of the closed fractional loop. Folding is the part that the curve's bend adds to the modulator through a straight curve of the up current. The device sources are given in four groups, with the pump and filter at their fractional values and the oscillator's own noise as measured in the integer mode's band.

{{frac_jitter}}

### Spurs in fractional mode

The largest spur is taken over the modulator's lines through the charge curve at R = 15.625 and R = 16 + 1/128, and the offset current's ripple at 100 MHz behind the third pole, for the nominal pump and for the worst mismatch sample.

{{frac_spur}}

## Layout

The oscillator core `vco_core` is drawn by one Magic script on the kit's device generators, symmetric about the tank's axis, and is extracted with capacitance only. The coil is a pi model outside the cell, joined at two ports. Every other block is simulated from its schematic. The figures below are from the core's own sign-off run.

{{layout}}

![Layout of vco_core](img/vco_core_layout.png)

{{layout_picture}}

## Control logic

The logic's rows come from the self-checking cocotb bench that closes its loops around the model, the Icarus reset test, and the kit's OpenROAD flow of `pll_ctrl` timed at the slow and fast HD corners with a 5 % derate.

{{logic}}

## Open items

Rows that the sign-off runs did not meet or did not measure, and rows that stand in `signoff/pending`, are listed with their figure and reason, and after them the parts of the IP that `signoff/pending` lists as not built.

{{open}}
