# Fractional wide-pulse threshold over the corners

With `frac` high the detector's `wide_pulse` comes from a second threshold, which must lie above the lock pulse, two quanta (1.25 ns) and the up/dn overlap, about 3 ns together. The plan asks for about 4 ns. A flop clocked at the pulse's end samples the threshold's output, and a multiplexer on `frac` selects this flop or the integer one.

The threshold counts rising edges of the 1.6 GHz clock (`clk`, which is `clk1g6` in `pll_core`). A nand3_1 of `clk`, `frac` and the count's `full_n` is the clock's only load, and an inv_1 gives the gated clock. Three kit flops with both outputs (dfrbp_1) form a ripple counter: each toggles on its own Q_N and clocks the next, and `any` holds all three clear between pulses. A nand3_1 of the three outputs gives `full_n`, and an inv_1 after it gives the flag `wide_long`. The count reaches seven at the seventh rising edge after the pulse starts, which moves the first stage alone, so the flag sees no ripple. Once the count is full, `full_n` stops the gated clock, so the flag holds until the pulse ends. The flag therefore sets between 6 and 7 periods (3.84 to 4.48 ns with the benches' 0.64 ns clock) after the start, plus the delays of the gate, the inverter, the first flop, the nand3_1 and the inverter. With `frac` low the gate holds the counter's clock still.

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

## Attempt 2: two shift chains

A nand2_1 of `clk` and `frac` took the clock, and two inv_2 gave the gated clock and its complement. Two shift chains of seven dfrtp_1, one on each edge of the clock, shifted a 1 in while a pulse was high and were held clear by `any` in between. An or2_1 of the two chains' last stages was the flag. The chain whose edge came first after the pulse started filled first, so the flag set between 6 and 6.5 periods (3.84 to 4.16 ns) after the start, plus the delays of the gate, the inverter and the last flop.

The pump bench drives `clk` from a pulse source of 0.64 ns period and 60 ps edges through a kit inv_2 with 15 fF of wire. The clock rests through the integer runs, and in these runs it ran over the whole fractional run. On the nominal circuit:

| Corner | Integer threshold | Fractional threshold | Lock pulse | Overlap | Margin | 6 ns pulse flagged | Lock pulse flagged |
|---|---|---|---|---|---|---|---|
| tt | 1.205 ns | 4.165 ns | 1.501 ns | 0.266 ns | 1.149 ns | yes | no |
| ss_hot | 0.992 ns | 4.175 ns | 1.516 ns | 0.380 ns | 1.029 ns | yes | no |
| ff_cold | 0.872 ns | 4.144 ns | 1.515 ns | 0.196 ns | 1.182 ns | yes | no |
| ss_cold | 0.836 ns | 4.414 ns | 1.457 ns | 0.347 ns | 1.360 ns | yes | no |
| ff_hot | 1.141 ns | 4.163 ns | 1.551 ns | 0.251 ns | 1.111 ns | yes | no |

The runs are `signoff sim signoff/ventankpll.toml pfd_cp --corner C -j 1 --out /work/runs/wide/pfd_cp_C` on the tree of commit 170a54b, one process per corner (`frac_wide_threshold_ns`, `frac_balance_ns`, `frac_overlap_ns`, `frac_wide_margin_ns`, `frac_wide_late`, `frac_wide_at_lock`). The integer rows of the same runs were met at every corner. `detector_pulses` is 1, and the worst static phase error over the ten mismatch samples is 24.03, 38.49, 19.5, 38.75 and 26.61 ps at tt, ss_hot, ff_cold, ss_cold and ff_hot against 40 ps. Main's tree (commit 7c5d0d9) gives 36.19 ps at ss_cold on the same seeds, worst at the same sample, so the chains move that figure by 2.56 ps.

The bench reads one phase of the clock against the 6 ns pulse. `benches/pfd_phase.py C` runs the detector alone with the same clock at 16 phases 40 ps apart and prints the least and greatest threshold:

| Corner | Least threshold | Greatest threshold | 6 ns pulse flagged at every phase |
|---|---|---|---|
| tt | 4.069 ns | 4.389 ns | yes |
| ss_hot | 4.134 ns | 4.451 ns | yes |
| ff_cold | 4.016 ns | 4.337 ns | yes |
| ss_cold | 4.163 ns | 4.521 ns | yes |
| ff_hot | 4.068 ns | 4.388 ns | yes |

The runs are `python3 benches/pfd_phase.py C --out /work/runs/wide/pfd_phase_C` on the trees of commits 0536c75 (tt, ss_hot) and 0cf600d (ff_cold, ss_cold, ff_hot), which hold the same detector and phase bench. The spread is half a clock period (0.32 ns) at every corner but ss_cold, where it is 0.36 ns, and the delays of the gate, the inverters and the last flop add 0.18 to 0.32 ns to the 6 periods counted at the least threshold.

The buffer and divider benches (`benches/buf.sp`, `benches/div.sp`) model each load on clk1g6, so both now carry a kit nand2_1 for the detector's clock gate (frac low in the buffer bench, high on both drivers of the divider bench), and neither has been run again with it.

## Pump bench CPU time

With the clock running over the whole fractional run, the pump bench took about 3.6 times as long as on main's tree. At ss_cold the nominal run took 416.8 CPU s against 98.6 s on main's tree (commit 7c5d0d9, `/work/runs/wide/main_pfd_cp_ss_cold`), and the nominal run with its ten samples 1717 s against 478 s. Over the five corners the runs in `/work/runs/wide/` took 8889 CPU s, which bears on `ci_cpu_minutes`. Every figure here is the `cpu_s` of each run, with five runs sharing the machine.

The clock now runs only where the counted threshold is read. In the nominal run it runs over cycles 0 to 2 (on time, 2.5 ns early and 2.5 ns late) and again from 98 ns, four periods before the window of the 6 ns cycle, and it rests from 31 ns to 98 ns. In the mismatch samples it rests throughout, because their charges do not depend on it. `frac_wide_at_lock` is read over cycles 0 to 2 of the nominal run alone and is no longer printed for a sample, where nothing is counted. The lock pulses of cycles 1 and 2 are the widest of the sweep, so they show that a lock pulse is not flagged.

This did not bring the time back. Resting the clock halves the time points of a sample's fractional run (660 against 1329 at ss_cold sample 1, and 659 on main's tree), but that run is a small part of a sample, and the integer runs have the same time points as on main's tree. Each time point costs two to three times as much as on main's tree, whose detector held 14 flops where this one holds 28. The clock was therefore not the main cause, and what remains is in the cost of each time point.

| Corner | Nominal, clock throughout | Nominal, now | Samples, clock throughout | Samples, now | Total, now |
|---|---|---|---|---|---|
| tt | 394.2 s | 387.2 s | 1362.3 s | 1193.3 s | 1580.5 s |
| ss_hot | 430.3 s | 350.6 s | 1115.8 s | 1164.7 s | 1515.3 s |
| ff_cold | 445.6 s | 437.6 s | 1690.1 s | 1447.5 s | 1885.1 s |
| ss_cold | 416.8 s | 351.9 s | 1300.3 s | 1282.5 s | 1634.4 s |
| ff_hot | 450.1 s | 411.8 s | 1284.0 s | 1079.2 s | 1491.0 s |

The new runs are `signoff sim signoff/ventankpll.toml pfd_cp --corner C -j 1 --out /work/runs/wide2/pfd_cp_C` on the tree of commit c0bb166, five at once. The samples at ss_hot took longer than before, so a change of a few per cent is within the spread that the machine's load gives. Over the five corners the new runs took 8106 s against 8889 s.

Every integer figure, the threshold, `frac_wide_late`, `frac_wide_at_lock` and the static phase error of every sample are unchanged to the printed digit at every corner, and so are the charges of the clocked cycles 0 to 2. The charges of cycles 3 to 9, where the clock now rests, moved, by at most 1.15 fC at tt (`frac_q_m1p5_fc`, -181.699 fC against -182.846 fC) and at most 0.89 fC at the other corners. The nominal `frac_overlap_ns` moved by up to 11 ps (ff_cold, 0.196 against 0.207 ns), the sample charges by up to 1.50 fC and the samples' overlap by up to 14 ps. This is the placement of the time steps under the 50 ps limit, not the clock's coupling. Sample 1 at tt, run from its own deck with the integer runs left out (`/work/runs/wide2/probe_tt_sample_1`), gives the same charges with the clock running and resting to 0.006 fC with 10 ps steps. With 50 ps steps and the clock's breakpoints kept but its level held low, the charges moved by 0.6 fC from both runs. The figures that follow from the charges moved with them. At tt `frac_balance_ns` went from 1.501 to 1.510 ns, `frac_wide_margin_ns` from 1.149 to 1.137 ns and `frac_repeat_ps` from 42.1 to 38.2 ps. At ss_hot `frac_repeat_ps` went from 13.8 to 6.9 ps, so that figure is only good to a few ps at this step limit.

## Attempt 3: three-bit ripple counter

The chains' 14 flops were about half of the detector's transistors, and every deck that holds the detector paid for them at every time point. The counter described at the top replaces them and holds the detector to 532 transistors against 832. The integer detector is unchanged, and only the inverter on `any_b` went from inv_2 to inv_1 now that it clears three flops. Counting one edge doubles the quantisation to one period, so the threshold now spreads over a whole period of the clock.

On the nominal circuit:

| Corner | Integer threshold | Fractional threshold | Lock pulse | Overlap | Margin | 6 ns pulse flagged | Lock pulse flagged |
|---|---|---|---|---|---|---|---|
| tt | 1.194 ns | 4.182 ns | 1.510 ns | 0.269 ns | 1.154 ns | yes | no |
| ss_hot | 0.988 ns | 4.210 ns | 1.509 ns | 0.383 ns | 1.068 ns | yes | no |
| ff_cold | 0.870 ns | 4.143 ns | 1.514 ns | 0.207 ns | 1.172 ns | yes | no |
| ss_cold | 0.830 ns | 4.810 ns | 1.452 ns | 0.340 ns | 1.768 ns | yes | no |
| ff_hot | 1.139 ns | 4.176 ns | 1.537 ns | 0.258 ns | 1.131 ns | yes | no |

The runs are `signoff sim signoff/ventankpll.toml pfd_cp --corner C -j 1 --out /work/runs/pfd-lean/pfd_cp_C` on the trees of commits 007cff5 (ss_hot) and 2296405 (the other corners), which hold the same detector and bench, three at a time. `detector_pulses` is 1 at every corner. The integer threshold is 2 to 11 ps below the chains' runs, because any_b now drives the smaller inverter, and its margin over twice the overlap is at least 0.207 ns (ss_cold, 0.213 ns before). The nominal static phase error moved by at most 0.03 ps. The worst mismatch sample exceeds 40 ps at ss_hot and ss_cold, because each sample's pump now draws other mismatch values (`doc/failures/pfd-cp-mismatch-draws.md`).

The buffer and divider benches and the model bench's tank deck now carry a nand3_1 for the clock gate, with its count input high. At tt every row of the buffer and divider benches is met (`signoff sim signoff/ventankpll.toml buf --corner tt -j 1 --out /work/runs/pfd-lean/buf_tt` and the same for div, on the tree of commit dd2fa07), the buffer's duty cycle reads 49.88 to 50.64 % as in the CI run of commit 94409b4, and the divider reads 8.109 fF on its clock input. The other corners of these benches were not run.

The planted fault `tests/faults/pfd_reset_noninverting.patch` still applies. On a patched copy of the tree, `signoff sim signoff/ventankpll.toml pfd_cp --corner tt --samples 0 -j 1 --out /work/runs/pfd-lean/fault_pfd_cp_tt` gives pulses_ok = 0, so row detector_pulses fails as it should.

Over 16 phases of the clock:

| Corner | Least threshold | Greatest threshold | 6 ns pulse flagged at every phase |
|---|---|---|---|
| tt | 4.118 ns | 4.718 ns | yes |
| ss_hot | 4.199 ns | 4.799 ns | yes |
| ff_cold | 4.049 ns | 4.649 ns | yes |
| ss_cold | 4.207 ns | 4.807 ns | yes |
| ff_hot | 4.076 ns | 4.676 ns | yes |

The runs are `python3 benches/pfd_phase.py C --out /work/runs/pfd-lean/pfd_phase_C` on the tree of commit 2296405. The spread is 0.600 ns at every corner, the span of the 16 phases, and a phase between the last and the first adds up to 40 ps more, as the pump bench's 4.810 ns at ss_cold shows. The gate, the inverter, the first flop, the nand3_1 and the inverter add 0.21 to 0.37 ns to the 6 periods counted at the least threshold.

### CPU time

| Run | Chains (tree of ef7f2c7) | Counter |
|---|---|---|
| Pump bench at tt, nominal | 415.3 s | 144.8 s |
| Pump bench at tt, ten samples | 1409.6 s | 562.9 s |
| Phase bench at tt | 685.1 s | 188.8 s |

The pump bench's figures are the `cpu_s` of each run. The phase bench's are the user time of the whole command. The chains' runs are `/work/runs/pfd-lean/before_pfd_cp_tt` and `/work/runs/pfd-lean/before_pfd_phase_tt`, on a copy of the tree of commit ef7f2c7. Every run shared the machine at a load of about ten on eight cores. The pump bench took 4253 CPU s over its five corners (620.5 to 1014.4 s a corner), against 8106 s for the chains' runs of commit c0bb166 listed above. The model, loop and hold benches were not run with the counter.

## Status

Closed. The counted threshold lies between 4.05 and 4.81 ns at every corner and clock phase, a 6 ns pulse is flagged and the lock pulse is not, and the least margin over the lock pulse, two quanta and the overlap is 1.068 ns (ss_hot). The counter took the pump bench's CPU time to about 0.39 of the chains' at tt. The `ci_cpu_minutes` row stays on `signoff/pending` until a whole CI run shows the total.
