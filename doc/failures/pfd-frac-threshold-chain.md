# Fractional wide-pulse threshold over the corners

With `frac` high the detector's `wide_pulse` comes from a second threshold. A gated replica of the reset gate (`a21oi_2` on any_b and frac) charges an RC line (rhigh 170 µm by 1 µm into a 7 µm by 7 µm MIM), an NMOS clears the line between pulses, a kit buffer squares it, and a flop clocked at the pulse's end samples it. A multiplexer on `frac` selects this flop or the integer one. With `frac` low the gated replica holds the line high and draws no current. The line replaced a chain of the integer threshold's delay cells, so that the threshold would follow a resistor and a capacitor in place of gate delays.

The threshold must lie above the lock pulse, two quanta (1.25 ns) and the up/dn overlap, about 3 ns together, and the plan asks for about 4 ns. The pump bench reads it from the start of a 6 ns pulse at the nor to the line's buffer output, on the nominal circuit:

| Corner | Integer threshold | Fractional threshold | Lock pulse | Overlap | Margin | 6 ns pulse flagged |
|---|---|---|---|---|---|---|
| tt | 1.202 ns | 4.571 ns | 1.510 ns | 0.268 ns | 1.544 ns | yes |
| ss_hot | 0.991 ns | 6.632 ns | 1.509 ns | 0.383 ns | 3.490 ns | no |
| ff_cold | 0.871 ns | 3.193 ns | 1.513 ns | 0.207 ns | 0.222 ns | yes |
| ss_cold | 0.836 ns | 4.065 ns | 1.452 ns | 0.340 ns | 1.023 ns | yes |

The runs are `signoff sim signoff/ventankpll.toml pfd_cp --corner C -j 1 --out build/sim_pfd_cp_C` on the trees of commits 9e9ce25 (tt), 3875fcf (ss_hot, ff_cold) and a1e5018 (ss_cold), read by `benches/post_pfd_cp.py` of commit 8848488 (`frac_wide_threshold_ns`, `frac_balance_ns`, `frac_overlap_ns`, `frac_wide_margin_ns`, `frac_wide_late`).

## Cause

At ss_hot both the resistor and the MIM are at their high corner and at ff_cold both at their low corner (`CORNERS` in `ventankpll/spice.py`), so the line's time constant spreads with their product. Over tt, ss_hot and ff_cold the threshold spreads from 0.70 to 1.45 times its tt value, where the integer chain of three delay cells spreads from 0.72 to 0.82. At ss_hot the 6 ns pulse ends before the line reaches the buffer's threshold, so the bench's long cycle is not flagged (`frac_wide_late` = 0).

## Status

Open. A threshold that holds the 3 ns floor at the fast corner and stays near 4 ns at the slow one needs a line whose delay does not follow both passives the same way. It stands in `signoff/pending` as `frac_wide_threshold`.
