# Block benches at the crossings

The specification's crossings are slow transistors with cold junctions and low passives (ss_cold, 1.71 V, -40 °C) and fast transistors with hot junctions, low supply and high passives (ff_hot, 1.71 V, 125 °C). Every block bench was run once at both, with the mismatch samples of its rows, on the schematic netlists. The table is the run's own, unedited.

Run: `signoff sim signoff/ventankpll.toml bias peak div buf pfd_cp cp_rail vco bank drift --corner ss_cold,ff_hot --out build/crossings -j 3` on revision c7badb7.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached by some band inside the control-voltage window (oscillator and bank bench, transistors) | at most 3.12 | 3.085 | GHz | ss_cold | 2.7579 | 3.085 | met on the schematic |
| highest frequency reached by some band inside the control-voltage window (oscillator and bank bench, transistors) | at least 3.28 | 3.3354 | GHz | ff_hot | 3.3354 | 3.6802 | met on the schematic |
| smallest overlap of two adjacent bands inside the control-voltage window (oscillator and bank bench, transistors) | at least 1 | 47.569 | MHz | ff_hot | 47.569 | 50.949 | met on the schematic |
| magnitude of the detector and pump static phase error before trim, over the control-voltage window, with mismatch (pump bench, transistors) | at most 40 | 40.27 | ps | ss_cold sample 10 | 7.26 | 40.27 | missed on the schematic |
| duty cycle of the 1.6 GHz output at the clock load, with mismatch (divider and buffer bench, transistors) | at least 48, at most 52 | 50.652 | % | ff_hot sample 4 | 49.76 | 50.652 | met on the schematic |
| stretch: duty cycle of the 1.6 GHz output, with mismatch (divider and buffer bench, transistors) | at least 49, at most 51 | 50.652 | % | ff_hot sample 4 | 49.76 | 50.652 | met on the schematic (stretch) |
| ratios from 12 to 20 that the multi-modulus divider divides by exactly from the 1.6 GHz clock, each counted while the ratio steps through the modulator's range (divider bench, transistors) | at least 9 | 9 |  | ss_cold | 9 | 9 | met on the schematic |
| least overlap of adjacent bands less half the largest step and 18 MHz (bank bench) | at least 0 | 19.083 | MHz | ff_hot | 19.083 | 22.197 | met on the schematic |
| window margin of a lock voltage that landed at 1.25 V at -40 C, after warming to 125 C with the band held | at least 0 | 0.0581 | V | ss_cold | 0.0581 | 0.1569 | met on the schematic |
| window margin of a lock voltage that landed at 0.55 V at 125 C, after cooling to -40 C with the band held | at least 0 | 0.0383 | V | ff_hot | 0.0383 | 0.283 | met on the schematic |
| clk_out frequency with pd and bypass both asserted and a 100 MHz reference (buffer bench) | at least 99.9, at most 100.1 | 100.01 | MHz | ss_cold | 100 | 100.01 | met on the schematic |
| clk_out swing with pd and bypass both asserted (buffer bench) | at least 1.5 | 1.735 | V | ff_hot | 1.735 | 1.754 | met on the schematic |
| highest clk_out level with pd asserted and bypass low (buffer bench) | at most 0.1 | 0.0003 | V | ff_hot | 0 | 0.0003 | met on the schematic |
| time for vctrl to come back to 1.4 V from vdda with the detector asking for down | at most 1000 | 30.2 | ns | ss_cold | 29.8 | 30.2 | met on the schematic |
| time for vctrl to come back to 0.4 V from 0 V with the detector asking for up | at most 1000 | 43.1 | ns | ss_cold | 32.9 | 43.1 | met on the schematic |
| 1 when up and dn both pulse at every phase offset of the pump bench | at least 1 | 1 |  | ss_cold | 1 | 1 | met on the schematic |
| clock cycles per fb cycle of mmd at ratio 16 and 1.6 GHz | at least 16, at most 16 | 16 |  | ss_cold | 16 | 16 | met on the schematic |
| clock cycles per cnt cycle of mmd at ratio 16 and 1.6 GHz | at least 8, at most 8 | 8 |  | ss_cold | 8 | 8 | met on the schematic |
| 1 when mmd still divides by 16 at 2.0 GHz | at least 1 | 1 |  | ss_cold | 1 | 1 | met on the schematic |
| 1 when div2 divides correctly at 2.8 and 3.6 GHz | at least 1 | 1 |  | ss_cold | 1 | 1 | met on the schematic |
| least amp code whose differential peak reaches 1.0 V (oscillator bench) | at most 15 | 6 |  | ff_hot | 2 | 6 | met |
| differential peak amplitude at which amp_ok rises (peak detector bench) | at least 0.9, at most 1.1 | 0.9509 | V | ss_cold | 0.9509 | 0.9712 | met on the schematic |
| time from the supply ramp until every bias output is within 2 % of its final value | at most 1 | 0.4169 | us | ff_hot | 0.3029 | 0.4169 | met on the schematic |
