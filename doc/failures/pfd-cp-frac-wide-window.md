# Pump bench missed the fractional pulses at ss_hot

At ss_hot the pump bench printed `frac_pulses_ok = 0` and no fractional charges, although every cycle of the sweep pulsed. The bench judged every fractional cycle, the 6 ns wide-pulse cycle too, and each cycle's window ends 9 ns after its reference edge. In that cycle the feedback edge comes 6 ns after the reference, and at ss_hot the up pulse ended 7.04 ns after the reference edge at 102 ns, outside the window (`signoff sim signoff/ventankpll.toml pfd_cp --corner ss_hot -j 1 --out build/sim_pfd_cp_ss_hot` on the tree of commit 3875fcf).

## Fix

The pulses and the overlap are judged over the sweep's cycles alone, and the wide-pulse cycle serves only the threshold (commit 8848488). The post script of that commit, run again on the same data, printed `frac_pulses_ok = 1` and the whole charge table.
