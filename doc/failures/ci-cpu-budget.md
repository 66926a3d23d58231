# CI over its CPU budget

The whole of `.ci/run` must stay under about 200 CPU minutes. The CI runs of commits 10f49c6 and 97aaf20 took 200, and the run of commit 5f2b2a5 took 230 for the same simulations, every bench's `cpu_s` being 15 to 20 % higher on that day. In the run of 5f2b2a5 the loop bench took 87 CPU minutes at its five corners, the pump bench 54 in its 55 runs, the model bench 19 and its planted filter fault 18 more, the block benches 35 and the rail bench 7.

## Cause

Most of the time went into work that no row needed.

- The pump bench kept two static pump copies in the deck for a DC current match. They were powered down for the transients but still evaluated at every step, about 30 % of the transient time. Each control voltage was set with `alterparam` and `reset`, which parses the models again, and every mismatch sample also ran the three wide-pulse cycles, 20 % of its transient, though only the nominal run's wide-pulse figures are read.
- The rail bench kept a static pump copy through its 200 ns transient for one operating point.
- The loop bench ran its settling run (330 to 440 CPU s) at all five corners, while the rows of the settling run (lock_start, model_agreement) and of the transistor loop stand at tt, ss_hot and ff_cold alone. At the crossings only the project row lock_frequency read the bench, from the transistor run.

## Fix

- `benches/pfd_cp.sp` holds the detector and pump alone and sets vctrl with `alter`. A mismatch sample (the kit's `MC_MM_SWITCH` on) stops the 0.9 V run after cycle 3, and the deck writes `pfd_cp_kind.txt` so that the post script knows which cycles to expect and fails when they are missing. The up and down current match is printed by the model bench (`pump_mismatch_pct`) from the pump sweep it already makes, at the nominal corners only.
- `benches/cp_rail.sp` has no static copy. Its down current at the top rail (`idn_top_ua`), which no row or document read, is gone.
- At the crossings the new hold bench (`benches/loop.py --start lock`) makes the transistor run alone, started with C1 and vctrl at the lock voltage of the band's law and with the model's settled phase error. Row lock_frequency now stands at tt, ss_hot and ff_cold, and lock_frequency_crossings holds the hold bench to the same limits at ss_cold and ff_hot.

## Runs

Single benches, `signoff sim signoff/ventankpll.toml BENCH --corner CORNER -j 1` on the working tree of 23 December 2026, with the figures of the CI run of 5f2b2a5 beside them:

| Bench, corner | Figures | CPU |
|---|---|---|
| pfd_cp, tt nominal | all figures equal to the last digit | 33.6 s, against 46.9 s of analysis alone before |
| pfd_cp, tt samples 1 and 2 | spe_ps 9.76 and 21.27 ps, against 9.76 and 21.28 | 29.6 s each |
| cp_rail, tt | 40.1 and 43.9 ns, equal | 73 s against 120 s for the old deck, both run alone in plain ngspice |
| hold, ss_cold | clk_out 1.6003 GHz (loop bench 1.6004), largest error 13.3 ps (19.9) | 641 s against 1143 s for the loop bench |
| hold, ff_hot | clk_out 1.6000 GHz (1.6000), largest error 19.2 ps (11.0) | 431 s against 903 s |

`.ci/run` on a clean clone of commit 68699bc with an empty HOME passed (SIGNOFF OPEN, exit 0, 398 tests passed and 1 xfailed, all three faults caught) in 29.5 minutes on 8 cores and 146 CPU minutes (user 8658 s, system 120 s). Its benches took 128 CPU minutes: the loop bench 38.9 at three corners, the pump bench 22.0, the hold bench 17.2, the model bench 14.9, the block benches 28.9 and the rail bench 5.1. The planted faults took 17.1 more, 14.7 of them in the model bench under the filter fault. Set beside the CI run of commit 97aaf20, figure by figure, every figure that both runs printed is unchanged to the printed digit except the 0.9 V static phase error of 28 of the 50 mismatch samples, which moved by 0.01 to 0.03 ps because their 0.9 V run now stops after cycle 3. No row's worst sample moved. The crossings' transistor-run figures now come from the hold bench (clk_out 1.6003 and 1.6000 GHz, against 1.6004 and 1.6000 from the loop bench before).

## Tried and left

KLU, device bypass and Gear integration were tried on short cuts of the settling run's deck (400 ns for Gear, 150 ns for the others). Gear needed 1.5 times the time points, and KLU and bypass moved the feedback edges by 1 and 2 ps for a gain that the host's timing noise hid, so the default solver and trap stay. The pump sweep of the block measurements needs gmin stepping at every point under `ngbehavior=hsa` (50 CPU s at ss_cold against 13 s without it), and more iterations (`itl2`) or `rshunt` did not help. The kit's models need hsa, so the sweep was left as it is.

The block decks (`bank.sp`, `drift.sp`, `vco.sp`, `buf.sp`) were also tried with their sources set by `alter` in place of `alterparam` and `reset`, temperature changes included. Every figure was unchanged at tt (and for bank and drift at ss_cold), but a reset costs only about 0.1 s a run (an instruction count of a cut-down bank deck under callgrind), about 1 CPU minute over a whole CI run, and the decks then had to decode the band and amplitude codes into bits in the control language in five places. They keep `alterparam` and `reset`.

## The operating-point benches

With every oscillator bench finding its own amp code, the clean-clone `.ci/run` of commit 35e5af7 (empty HOME, 8 cores, nothing else running) took 306.5 CPU minutes. Its 35 amplitude trims cost 50 to 170 CPU seconds each. Most of that was the detector's run over the logic's whole 300 ns step for every low code, because the held peak ripples by about 1 mV at the tone and the settling test read its peak-to-peak.

### Cuts

| Change | Effect in its own runs |
|---|---|
| Trim: a low code is read after 60 ns from the held peak's mean over two 10 ns windows, with any drift carried to the end of the step | 120 of the 132 detector runs of the 35e5af7 run decide at 60 ns exactly as their 300 ns runs did; a trim takes 46 to 54 CPU s |
| Pump bench: mismatch samples on KLU | same time points and figures at tt, ss_cold and ff_hot; samples at about 60 % of their CPU |
| Rail bench: 150 ns with 100 ps steps on KLU | 26 to 33 CPU s against 94 to 123 s |
| Peak bench: the quiet copy gone, input capacitance from the driven copy | every figure equal, 35 to 42 CPU s against 80 s |
| Buffer bench: a mismatch sample stops after the running clock, the only figures that samples are judged on | sample runs at about half their CPU |
| Modes bench: the bypass run's step limit 50 ps (half the reference's edge) | 133 against 178 CPU s at tt, bypass figures within 0.2 % |
| noise.py: vector names parsed once, `noopiter` on the tank `.noise`, a shorter edge ramp | figures equal, about 30 CPU s less a corner |
| Transistor pre-runs stop once the counted edge has shown itself | 13 to 33 % less simulated time in the pre-runs |

The clean-clone `.ci/run` of commit 2206872 took 243.5 CPU minutes (user 239.7, system 3.8) and 51.1 minutes on 8 cores. Its loop bench stopped at ss_hot after 16 pre-runs (mended in 06ac9ef), and one loop bench run shared the machine over its last 15 minutes.

### Tried and left

- The ISF run at 50 steps a cycle (61 to 38 s) moved the tail pushing by 1.8 %, and a later first kick by 1.9 %.
- The settling run's XSPICE phase integrator makes ngspice cut trtol to 1. A capacitor integrator at trtol 7 ran 2.2 times faster but stepped over the stand-in's feedback edge, and the phase error over 30 cycles moved by up to 200 ps; trtol 2 moved it by 5 ps.
- Wider marks in the pump bench's pulses moved spe by 0.1 to 1 ps, and a shorter mark window turned ss_cold's nominal run to no pulses.
- Shorter amplitude runs in the vco bench moved the tail figures by 0.6 to 1.1 %.
- The tank runs step at 6.25 ps, about 50 points a cycle, and the trapezoidal rule's frequency error grows with the square of the step, so a longer step would shift every band.

## One process a circuit and a pump sweep as one transient

The third round of cuts left every row, corner and sample in place and went after the cost of starting and solving runs rather than the runs themselves.

### Cuts

| Change | Effect in its own runs |
|---|---|
| Pump sweep of the block measurements: one slow transient of ramps and holds (36 points, 1 s a hold) in place of an operating point and three DC sweeps, each point solved from the one before | currents equal to 3e-15 A, every model-bench figure unchanged at all five corners; 2 to 4 CPU s against 13 to 74 s (ngspice's DC sweep under `ngbehavior=hsa` solves every point from cold with gmin stepping, 72407 iterations at ss_cold against 3093) |
| Tank, trim and Kvco runs of one circuit share one ngspice process in pipe mode (`ventankpll.spice.Session`), altering sources between transients | waveforms within 1e-10 V of fresh processes, figures unchanged; 95 ngspice processes a CI run against 426, about 0.9 s of model loading saved on each tank run |
| ISF run: the band and amp lines driven by ideal sources in place of the static kit buffers | 21 % fewer instructions; figures move by at most 0.42 % (pushing at tt −23.079 to −23.052 MHz/mA, jitter 0.4965 to 0.4964 ps) |

### Tried and left

- The settling run with wider truncation-error windows (trtol, xtrtol) moved the phase error by 1.3 to 2 ps for 7 to 20 % less time, and xtrtol 7 stepped over the stand-in's feedback edge (155 ps).
- The ISF run with its first kick earlier moved the ISF's rms by 0.6 to 3.6 %. Kicks every 5 cycles, device bypass, KLU and dropping the converter from the deck were tried too and left for the same kind of shift.
- A start correction for the transistor pre-runs that learns the filter's gain from the runs already made (Broyden's rule) was written but not run on the benches, so it was not taken.

### CI run

The clean-clone run of 31e8601 was lost when its machine was shut down before it ended, so the third round has no whole-run figure of its own. The next whole run, which also carries the fractional mode's blocks, gives it.

### What is left

Of the 243.5 CPU minutes, the block measurements that the model, loop and hold benches and the planted filter fault each make at their corners (about 4 CPU minutes each, 15 of them) take about a quarter, the loop and hold benches' settling and transistor runs about a quarter, the pump bench's 50 mismatch samples 20 minutes, and the drift and bank benches with their trims 30. None of these can be dropped without dropping a row, a corner or a sample. The budget stands in `signoff/pending` as ci_cpu_minutes.

## The fractional mode's runs

In the clean-clone `.ci/run` of commit 94409b4 (empty HOME, 8 cores, two hold bench runs sharing the machine while its planted faults ran) the whole run took 598.2 CPU minutes and 127.4 minutes, and the benches 477.6 CPU minutes by their own `cpu_s`. The model bench took 145.4 (24.4 before), because its fractional part runs the fractional pump nominal and with ten mismatch samples, and four start-ups of `pll_ctrl` held in lock for 10 000 reference cycles. The pump bench took 91.0 (25.3), because every time point of the detector with its 28 counting flip-flops costs two to three times as much, even where its clock rests. The loop bench took 117.2 (38.2), and the planted filter fault reruns the whole model bench at every corner. Candidates for the next round are a counter of three flip-flops in place of the two seven-stage chains, the fractional pump samples run in one ngspice session, and a shorter hold of the fractional start-ups, each to be held to its figures.

## The fractional pump sweep on KLU

In the clean-clone run of commit 94409b4 the model bench took 1724 to 1787 CPU s a corner, and the planted filter fault runs it again at every corner. About 1100 s of a corner went to the ten mismatch samples of the fractional pump sweep (`blocks.measure_fractional_samples`) and about 150 s to its nominal run, each a transient of 14 reference cycles at a 20 ps step limit. The decks of the sweep (`blocks.write_fractional_deck`) now set `.options klu`, and nothing else in them changed.

### Trials on one sample

Each trial is the deck of mismatch sample 1 at tt (sample 2 at ss_hot where named), run alone in plain ngspice with signoff's `.spiceinit` while the machine was shared, against the same deck at the 20 ps step on the default solver. The charge is the largest change of the eleven cycle charges of the sweep.

| Deck | CPU s | Time points | Charge, fC | Balance, ps | frac_repeat, ps |
|---|---|---|---|---|---|
| 20 ps step (as before) | 207.3 | 7182 | | | 40.6 |
| 20 ps step, KLU | 79.6 | 7182 | 0.000 | 0.00 | 40.6 |
| 100 ps step | 71.0 | 1820 | 2.57 | +13.96 | 48.4 |
| 50 ps step | 109.0 | 3110 | 0.49 | +8.37 | 41.3 |
| 100 ps step, trtol 2 | 114.7 | 2433 | 0.69 | −6.20 | 40.4 |
| 100 ps step, trtol 1 | 137.7 | 3123 | 0.32 | −1.60 | 40.4 |
| 100 ps step, trtol 1, sample 2 at ss_hot | 132.8 | 2898 | 0.48 | +2.77 | 21.5 (16.4 before) |
| 70 ps step, trtol 1, sample 2 at ss_hot | 135.8 | 3180 | 0.39 | +4.39 | 17.2 (16.4 before) |
| 100 ps step, trtol 1, KLU | 65.6 | 3119 | 0.38 | −1.05 | 40.5 |

On KLU the run takes exactly the same time points, and the current into vctrl differs by at most 1e-15 A. A longer step limit moves the charges because the pump's own solution changes over the edges and pulses, where the truncation error then allows steps of 30 to 100 ps. The feedback and reference edges alone move by up to 2 ps. The charge was also integrated inside ngspice, with a current-controlled source from vctrl's source into 1 pF read at each cycle's bounds. At 50 and 100 ps it gave the charges of the trapezoidal sum of the printed points to within 0.02 and 0.08 fC and left the time points as they were, because the integrator's truncation error is judged against its own accumulated charge (1.23 pC after 14 cycles), so it never limits the step. A leaky integrator of 10 ns did the same. With trtol 1 the balance moved by 1 to 4 ps, and on KLU that cut would save 14 s more a sample, so the 20 ps step stays.

Running the ten samples in one ngspice process (`ventankpll.spice.Session`) was not tried.

### Model bench runs

The model bench was run at tt and ss_hot on the tree of ef7f2c7 (before) and of c4b0305 (after), each with `signoff sim signoff/ventankpll.toml model --corner CORNER -j 1 --out DIR`, the two runs of a commit side by side on a shared machine. Every figure the bench printed before is printed unchanged after, at both corners, except frac_r16p0078_ripple_worst_sample_spur_dbc at ss_hot (−63.95 to −63.96 dBc). Over the nominal run and the ten samples at each corner the cycle charges, balance, up, down and offset currents agree to the printed digit, and the largest change is 0.016 ps of repeat in sample 5 at ss_hot, whose current differs in the last digits while its time points are the same. The new rows frac_<ratio>_locked read 1 at every ratio.

| Part | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| integer filter and detector deck, CPU s | 120 | 57 | 109 | 55 |
| nominal fractional run, CPU s | | 85 | | 94 |
| ten fractional mismatch samples, CPU s | | 835 | | 778 |
| whole bench (cpu_s) | 2611 | 1271 | 2636 | 1252 |

The before runs do not log their fractional parts. The load of the machine shows in the integer deck, which did not change but took about half the CPU in the later runs, so the saving is best read from the single-sample trials above (207.3 against 79.6 CPU s). In the clean-clone run of 94409b4 the ten samples took about 1100 s a corner, so about 420 s are expected there, and about 60 s for the nominal run. The fault run reruns the same bench at every corner.

The integer filter and detector deck (`blocks.write_detector_deck`, 73 s a corner in the clean-clone run) was left on the default solver. KLU was not tried there, because its charges also set the switching charges of the integer model.

## The counter, the KLU sweep and the resting clock together

Three changes of this round hold every figure and cut what the fractional mode had added. The detector counts its fractional threshold with three flip-flops in place of fourteen (`doc/failures/pfd-frac-threshold-chain.md`), so the detector holds 532 transistors against 832. The model bench runs its fractional pump decks on KLU at the same time points, as set out above. The loop bench's fractional settling run holds the 1.6 GHz clock low, because it reads no `wide_pulse`, and the clock through the counter and the output buffer had tripled its time points (`doc/failures/frac-lock-offset.md`).

The clean-clone `.ci/run` of commit dfe59c9 (empty HOME, 8 cores, nothing else running) took 327.6 CPU minutes (user 324.1, system 3.5) and 69.4 minutes, against 598.2 and 127.4 for commit 94409b4. Its spec phase took 40 minutes and its planted faults 27. By the `cpu_s` that each bench prints:

| Bench | 94409b4 | dfe59c9 |
|---|---|---|
| loop (tt, ss_hot, ff_cold) | 117.2 | 72.1 |
| model (five corners) | 145.4 | 55.1 |
| pfd_cp (55 runs) | 91.0 | 34.5 |
| hold (ss_cold, ff_hot) | 35.3 | 27.9 |
| the others | 88.7 | 71.0 |
| all benches | 477.6 | 260.6 |
| model bench under the planted filter fault | about 110 | 49.4 |

The loop bench now also makes the fractional settling run (155 to 184 CPU s a corner), and the hold bench at ss_cold four longer pre-runs (`doc/failures/hold-ss-cold-first-cycle.md`). The loop bench's integer settling run took 364 to 462 CPU s, against 1074 at tt before.

What is left over the budget is mostly the loop and hold benches' transistor runs (about 100 CPU minutes together), the model bench with its ten fractional pump samples at every corner, run twice because of the planted filter fault (about 105), and the pump bench's 55 runs. ci_cpu_minutes stays in `signoff/pending`.


## The CI run of commit fa29ad7 over its 120 minutes

The CI run of commit fa29ad7, the first whole run on the core whose NMOS pairs are half low-threshold, did not finish inside its 120 minutes. Its spec phase alone took 5091 s, and it was stopped while the planted faults ran. A clean-clone `.ci/run` of commit 6e496d9, which ended at 05:02 UTC on 26 December, took 2 h 14 min and 564 CPU minutes and exited 1, because the filter fault's run passed signoff's 60-minute time-out for a fault; every bench's `cpu_s` was higher in that run, the unchanged pump bench's by 69 % (64 CPU s a run against 38 in the run of dfe59c9). `patience = 2` in `signoff/ventankpll.toml` doubles signoff's time-outs since then.

### Where the time goes

The clean-clone `.ci/run` of commit fa29ad7 on 26 December (empty HOME, 8 cores, nothing else running) exited 0 after 98.6 minutes and 448.8 CPU minutes (user 444.1, system 4.7). Its spec phase took 3296 s and its planted faults 2378 s. signoff gives each of the four planted faults of `signoff/ventankpll.toml` an equal share of the cores, 8 // 4 = 2, and the filter fault reruns the model bench at all five corners on its two, in three rounds of 12 to 14 minutes (731 to 824 CPU s a run), while the other three faults end within minutes. Of a model bench run, 58 % went to its ten fractional mismatch samples (452 of 777 CPU s at tt under the fault). In the spec phase the loop bench's three runs (2001 to 2317 CPU s) start only after the bank, model, pump and buffer runs that the earlier rows ask for, and end last.

### Cut

ngspice kept every node of the block decks that the model, loop and hold benches write (`blocks.write_detector_deck`, `blocks.write_fractional_deck`) in memory, though the decks write five to seven vectors. Each deck now names them in a `save` line (commit 0943740). Each pair below is the deck of the run above, as written and with the save line, run side by side in plain ngspice with signoff's `.spiceinit`; every output file of the two was byte for byte the same.

| Deck | CPU s as written | CPU s with the save line |
|---|---|---|
| fractional mismatch sample 1, ff_cold | 40.0 | 35.2 |
| detector, tt | 30.1 | 24.9 |
| fractional filter and pump, nominal, tt | 52.9 | 35.8 |

### Runs

The clean-clone `.ci/run` of commit 0943740 (empty HOME, 8 cores, nothing else running) exited 0 after 95.2 minutes and 426.7 CPU minutes (user 422.5, system 4.2), against 98.6 and 448.8 for commit fa29ad7 on the same day. Every figure of its sign-off table (`spec/values.csv`) equalled that of the run of fa29ad7, and every figure that the model bench printed at each corner was the same to the printed digit. The four planted faults were caught as before (phase_margin at 48.03 deg at tt, 42.89 at ff_cold and 39.69 at ss_cold under the filter fault).

| Part of the run | dfe59c9 | fa29ad7 | 0943740 |
|---|---|---|---|
| loop bench | 72.1 | 106.3 | 99.0 |
| model bench | 55.1 | 74.1 | 68.3 |
| ten fractional samples of the model bench, CPU s a corner | | 483 to 539 | 450 to 486 |
| pump bench (unchanged) | 34.5 | 46.8 | 45.4 |
| hold bench | 27.9 | 39.1 | 35.8 |
| divider bench (unchanged) | 13.1 | 19.6 | 20.2 |
| all benches | 260.6 | 362.2 | 340.6 |
| model bench under the filter fault | 49.4 | 70.2 | 70.9 |
| spec phase, minutes | 40 | 54.9 | 51.6 |
| planted faults, minutes | 27 | 39.6 | 40.3 |
| whole run, minutes | 69.4 | 98.6 | 95.2 |

The table gives CPU minutes by the benches' own `cpu_s` unless a row says otherwise. The pump and divider benches did not change between these runs and took 32 and 54 % more CPU than in the run of dfe59c9, so the machine ran slower on 26 December than on the day of that run, and the rise of the other benches cannot be laid on the core's change alone. The filter fault's rounds took 700 to 888 CPU s a run in the run of 0943740, against 731 to 824 before, because its second round ran slower than its first; the fault phase therefore gained nothing from the cut in that run.

On two cores the run would take about 3.5 hours, and on eight it leaves about 25 minutes of the CI's 120 for a slower machine. What is left is what the runs above show: the model bench at ten corner runs (five of them under the filter fault, on two cores), the loop and hold benches' transistor runs, and the pump bench's 55 runs. ci_cpu_minutes stays in `signoff/pending`.
