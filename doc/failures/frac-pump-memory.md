# Fractional pump charge depends on the pulses before it

In the pump bench's fractional sweep the charge of a cycle depends on the cycles before it. Cycles 0 and 9 both have the feedback on time, but cycle 9 comes after eight cycles of offsets between −2.5 and +2.5 ns, and its charge differs from that of cycle 0 by the figure that the bench prints as `frac_repeat_ps` (the difference taken as phase at the fractional up current).

| Corner | Cycle 0 | Cycle 9 | frac_repeat_ps |
|---|---|---|---|
| tt | −89.39 fC | −87.27 fC | 36.7 |
| ss_hot | −91.67 fC | −90.70 fC | 16.0 |
| ff_cold | −87.53 fC | −85.32 fC | 38.9 |
| ss_cold | −84.20 fC | −84.04 fC | 2.8 |

The figures are from `signoff sim signoff/ventankpll.toml pfd_cp --corner C -j 1 --out build/sim_pfd_cp_C` (nominal circuit) on the trees of commits 9e9ce25 (tt), 3875fcf (ss_hot, ff_cold) and a1e5018 (ss_cold), read by `benches/post_pfd_cp.py` of commit 8848488. The detector, pump and deck are the same in all four commits. The integer cycles show no such change: cycles 1 and 3 at the same offset agree within the bench's settling check (2 % of the charge step between ±50 ps), because their pulses are a few hundred picoseconds long.

## Cause

The dummy node is left far from vctrl (0.9 V) by the long pulses. This was seen in a probe run of the tt deck that signoff wrote for the run above, cut to its fractional transient and with the pump's internal nodes saved (`ngspice -b run.sp`, 25 CPU seconds). The dummy node fell to 0.794 V during cycle 2's up pulse of about 2.8 ns and was still 34 mV low at the end of that cycle's window, and it rose to 0.995 V during cycle 1's down pulse. Before the first edge of the cycle it stood at 0.8988 V in cycle 0 and 0.9029 V in cycle 9, and the replica's vbn at 0.6778 V and 0.6784 V. Either offset moves charge through the switches and the offset current's source, but the share of each in the 2.1 fC at tt has not been isolated.

## Status

Open. With the detector's counted threshold the figure reads 38.2 ps at tt (`signoff sim signoff/ventankpll.toml pfd_cp --corner tt -j 1` on the tree of commit c0bb166). Where the time steps fall under the 50 ps step limit moves it by a few picoseconds, because the same deck with 10 ps steps gives charges that agree to 0.006 fC whether the detector's clock runs or rests. The model bench runs its own fractional pump sweep, which shows the same memory (frac_repeat_ps 34.6 ps at tt, model bench of commit 9110905), and it stands in `signoff/pending` as `frac_pump_memory`.
