# Fractional wide-pulse threshold over the corners

With `frac` high the detector's `wide_pulse` comes from a second threshold, which must lie above the lock pulse, two quanta (1.25 ns) and the up/dn overlap, about 3 ns together. The plan asks for about 4 ns. A flop clocked at the pulse's end samples the threshold's output, and a multiplexer on `frac` selects this flop or the integer one.

The threshold now counts periods of the 1.6 GHz clock (`clk`, which is `clk1g6` in `pll_core`). A nand2_1 of `clk` and `frac` is the clock's only load, and two inv_2 give the gated clock and its complement. Two shift chains of seven kit flops (dfrtp_1), one on each edge of the clock, shift a 1 in while a pulse is high and are held clear by `any_b` in between. An or2_1 of the two chains' last stages is the flag. The chain whose edge comes first after the pulse starts fills first, so the flag sets between 6 and 6.5 periods (3.84 to 4.16 ns) after the start, plus the clock-to-output delay of the gate, the inverter and the last flop. With `frac` low the gate holds the chains' clocks still.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 1.6 GHz clock, counted only while `frac` is high (new, last on the pin list) |

## Attempt 1: RC line

A gated replica of the reset gate (`a21oi_2` on any_b and frac) charged an RC line (rhigh 170 µm by 1 µm into a 7 µm by 7 µm MIM), an NMOS cleared the line between pulses, and a kit buffer squared it. The pump bench read, on the nominal circuit:

| Corner | Integer threshold | Fractional threshold | Lock pulse | Overlap | Margin | 6 ns pulse flagged |
|---|---|---|---|---|---|---|
| tt | 1.202 ns | 4.571 ns | 1.510 ns | 0.268 ns | 1.544 ns | yes |
| ss_hot | 0.991 ns | 6.632 ns | 1.509 ns | 0.383 ns | 3.490 ns | no |
| ff_cold | 0.871 ns | 3.193 ns | 1.513 ns | 0.207 ns | 0.222 ns | yes |
| ss_cold | 0.836 ns | 4.065 ns | 1.452 ns | 0.340 ns | 1.023 ns | yes |

The runs are `signoff sim signoff/ventankpll.toml pfd_cp --corner C -j 1 --out build/sim_pfd_cp_C` on the trees of commits 9e9ce25 (tt), 3875fcf (ss_hot, ff_cold) and a1e5018 (ss_cold), read by `benches/post_pfd_cp.py` of commit 8848488 (`frac_wide_threshold_ns`, `frac_balance_ns`, `frac_overlap_ns`, `frac_wide_margin_ns`, `frac_wide_late`). The margin is the threshold less the lock pulse, two quanta and the overlap.

At ss_hot both the resistor and the MIM are at their high corner and at ff_cold both at their low corner (`CORNERS` in `ventankpll/spice.py`), so the line's time constant spread with their product. Over tt, ss_hot and ff_cold the threshold spread from 0.70 to 1.45 times its tt value. At ss_hot the 6 ns pulse ended before the line reached the buffer's threshold, so the long cycle was not flagged.

## Attempt 2: counted clock periods

The pump bench drives `clk` from a pulse source of 0.64 ns period and 60 ps edges through a kit inv_2 with 15 fF of wire. The clock rests through the integer runs and starts for the fractional run. On the nominal circuit:

RESULTS_TABLE

The bench reads one phase of the clock against the 6 ns pulse. `benches/pfd_phase.py C` runs the detector alone with the same clock at 16 phases 40 ps apart and prints the least and greatest threshold:

PHASE_TABLE

## Status

STATUS
