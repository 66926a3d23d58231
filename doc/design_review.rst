Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic only. Each finding below was fixed in the plan, and no requirement was eased. The last column names the test or run that covers the finding in this project, or says that it is pending and why. A pending entry is also a row of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - A 256-cycle count of the 100 MHz feedback resolves 12.5 MHz, so the binary search can end a whole band low and the loop then needs 1.49 V (1.71 V after one misread count), outside the 0.4 to 1.4 V window. A band of about 60 MHz at 60 MHz/V also breaks the claim that two bands reach every frequency, while the 1 MHz overlap row still passes.
     - Bank span of about 6.5 % with steps of at most 28 MHz, counting on the 200 MHz stage of the feedback divider, a last 512-cycle count that keeps the nearer of the last two codes, Kvco of 60 to 100 MHz/V over 0.55 to 1.25 V, and an overlap design target of half a step plus 18 MHz.
     - ``bank`` bench rows range_low, range_high and band_overlap at every corner, and the project row overlap_target on ``bank.overlap_margin_mhz``. The ``logic`` bench case ``band_boundary_sweep`` covers the band edge, and the ``model`` bench prints the landed lock voltage ``lock_voltage_v`` at every corner.
   * - DR2
     - serious
     - The detector's up/dn overlap is 0.40 to 0.65 ns at tt and up to 1.1 ns at the slow corner. With 5 to 10 % up/down mismatch the static phase error is 42 ps at tt and 63 to 160 ps at ss_hot, against 40 ps.
     - Overlap budgeted at 1.0 ns at ss_hot with the least reset delay that clears both flops at ff_cold, and a replica branch whose second amplifier sets the down current equal to the up current at vctrl, so up and down match within 2.5 %.
     - ``pfd_cp`` bench, row static_phase_error with 10 mismatch samples at every corner, at 0.4, 0.55, 0.9, 1.25 and 1.4 V.
   * - DR3
     - serious
     - The first filter gave 2.18 MHz of closed-loop bandwidth, and 3.07 to 3.23 MHz at Kvco = 100 MHz/V and 1.89 V with the passive spread, above 2.8 MHz.
     - R = 32 kOhm, C1 = 14.3 pF and C2 = 0.95 pF at 100 uA, computed at the landed lock voltage.
     - ``model`` bench rows bandwidth and phase_margin at every corner, computed at the landed lock voltage.
   * - DR4
     - serious
     - A 32-cycle count accepts 3 to 6 % of frequency error, so in band hold with a code two bands off the loop slips a cycle each microsecond while ``lock`` sets and ``lost`` never does.
     - Lock and loss of lock read cycle slips from the running difference of counted feedback and reference cycles.
     - ``logic`` bench cases ``band_hold_wrong`` (code 20 held with the feedback near 100.46 MHz: ``lost`` sets at the end of the 10 µs TRACK timer, ``lock`` never asserts, and preset runs again before TRACK), ``no_lock_off_frequency`` and ``startup_lock``, rows logic_failures and logic_cases. The running difference has since given way to the window test of DR15, and the timer of DR16 now catches the wrong held band.
   * - DR5
     - serious
     - When the reference stops in lock the logic's clock stops too, so ``lock`` stays set while the output runs off frequency.
     - A watchdog on ``fb_clk`` clears ``lock`` and sets ``lost`` after eight feedback cycles with no reference edge.
     - ``logic`` bench cases ``reference_stops`` (``lock`` falls and ``lost`` rises within 150 ns, ``lost`` stays in STATUS, and once the reference is back run mode returns to TRACK and locks again in the same band with no search), ``reset_without_reference`` (reset clears both with no ``ref_clk`` edge) and ``stall_reaches_status_synchronised`` (STATUS takes the watchdog's ``stall`` only through its two-flop synchroniser into ``ref_clk``, ``doc/failures/logic-status-lock-unsynchronised.md``). The logic fault ``tests/faults/logic_watchdog_clock.patch`` clocks the watchdog from ``ref_clk``, and all three cases catch it.
   * - DR6
     - moderate
     - The kit's ``dfrtp`` has an active-low RESET_B, so an AND of up and dn into it holds both flops clear and the pump never acts.
     - A NAND and an even number of inverters drive RESET_B.
     - ``pfd_cp`` bench figure ``pulses_ok`` (up and dn pulse at every offset) and the transistor loop bench.
   * - DR7
     - moderate
     - The plan's own noise contributors integrate to 0.74 to 0.82 ps, not 0.6 ps.
     - Jitter target 0.8 ps with its breakdown by source, under the 1.5 ps limit.
     - ``model`` bench row jitter (an estimate from the ISF and ``.noise``) with its breakdown by source, and the phase-noise-by-source plot ``doc/img/phase_noise.png``.
   * - DR8
     - moderate
     - From a 0.6 ns start the linear loop undershoots to -103 ps at cycle 37, so 40 cycles cannot show lock.
     - ``make loop`` starts from 0.3 ns over 40 cycles, and the sign-off loop bench keeps 0.6 ns and 150 cycles.
     - ``loop`` bench row lock_start on its settling run, which runs 250 reference cycles from 0.6 ns and prints the largest error of its last ten cycles (``settle_error_ps``), and rows lock_typical and lock on the ten transistor cycles started from the settled state. ``make loop`` runs a 40-cycle settling run from 0.3 ns.
   * - DR9
     - moderate
     - The transistor loop takes about 240,000 steps a corner, so a whole CI run was estimated at 45 to 60 minutes on 8 cores.
     - Mismatch samples stay on short benches, the loop bench measures only what it needs, and each run's CPU time is recorded.
     - ``loop.cpu_s``, ``loop.settle_cpu_s`` and ``loop.lock_run_cpu_s`` of every corner, recorded in the README. One transistor run of 100 cycles took 36 to 45 CPU minutes a corner in the CI run of commit aa2559b, so the loop bench now makes the two runs that the specification allows, which took 12.4 to 14.9 CPU minutes a corner at tt, ss_hot and ff_cold in the CI run of commit f23e52b. At the crossings the hold bench makes the transistor run alone (11.1 and 8.0 CPU minutes).

Second review
-------------

A second reading of the plan raised five cases. Each was checked with the shortest simulation that could show it, or, for a part not built yet, its rule is given here and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - Calibrated at −40 °C with the lock voltage at the edge of its landing range, the chip warms to 125 °C with the band held. The tank drifts by tens of MHz, so the loop leaves the 0.4 to 1.4 V window, where the pump is matched.
     - The preset voltage vmid from the bias cell follows temperature at the tank's drift slope (0.73 V at −40 °C, 0.87 V at 27 °C and 1.09 V at 125 °C at 1.8 V), and the 5-bit bank narrows the landing range to vmid ± 0.21 V. The ``drift`` bench finds the band at one temperature end and locks it at the other.
     - ``drift`` bench rows drift_warm and drift_cool, met at all five corners in the CI run of commit aa2559b (least margin 0.107 V, at ff_cold). The pump bench measures the static phase error out to 0.4 and 1.4 V.
   * - R2-2
     - In band hold with a band that cannot reach the target, the cycle-slip rule sets ``lock`` for most of the time, and in start-up the flag can rise while the loop is still settling, so the lock-time row can pass on the flag alone.
     - Rule for the logic: ``lock`` also needs the reference and feedback edges within about 1 ns for 128 consecutive cycles, and lock time is taken to the later of the flag and the model's phase error staying inside 100 ps.
     - The lock detector needs 128 consecutive cycles with ``wide_pulse`` low, and the start-up's lock time is taken to the later of ``lock`` and the model's phase error staying inside 100 ps (``tests/test_logic_runner.py``), row lock_time of the ``model`` bench.
   * - R2-3
     - One ``pd`` both powers the loop down and reaches ``outbuf``, so an output buffer that lets ``pd`` force its output low kills the reference-bypass clock.
     - ``outbuf`` truth table: ``bypass`` overrides ``pd``, and ``clk_out`` is held low only when ``pd`` = 1 and ``bypass`` = 0.
     - ``buf`` bench on transistors, goals ``bypass_freq_mhz``, ``bypass_swing_v`` (``pd`` = 1, ``bypass`` = 1) and ``pd_out_v`` (``pd`` = 1, ``bypass`` = 0).
   * - R2-4
     - In band hold the filter can charge to a rail. At vdda the replica's up source has no headroom, its second amplifier then sets the down current to zero, and nothing discharges the filter.
     - The replica branch sees vctrl clamped into the window, so the down current keeps its value out of the window. Rule for the logic: preset is applied for about 3 µs before every entry to TRACK.
     - ``cp_rail`` bench rows rail_recovery_top and rail_recovery_bottom. The logic presets for 300 cycles before TRACK in band hold and after a loss (``logic`` cases ``band_hold_right`` and ``band_hold_wrong``), and an entry from BAND follows 17.8 µs of preset.
   * - R2-5
     - The final band comparison between the last two codes tried can leave out the nearest code (code 8 rejected 3 MHz high, then 4, 6 and 7 tried, and 7 kept 25 MHz low).
     - Rule: the final comparison is between the highest code found below the target and the next code up.
     - The loop bench's band search follows the rule, and ``tests/test_loop_deck.py`` checks it. The ``logic`` bench case ``band_boundary_sweep`` places the target 2 MHz either side of all 31 boundaries with random start phases, and the landed band must be one of the two bracketing codes with the lock voltage within 0.21 V of vmid.

Review of the changed plan
--------------------------

After the first loop was measured the plan moved to a 5-bit bank, a preset voltage that follows temperature, a phase condition on ``lock`` and five corners. That change was reviewed in the same way, by reading and arithmetic, and each finding was fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR10
     - serious
     - A 64-cycle count of the 200 MHz stage is 25 MHz a count, more than the 19 MHz step, so with code 16 at 22 MHz below target the search can end at 15 and the loop lock at vmid + 0.37 V. The 13.8 µs search also counted only one bracketing code over 512 cycles.
     - Every bit counted over 128 cycles and both bracketing codes over 512, no preset on entry to TRACK from BAND, landing within 0.21 V, a search of 17.8 µs and a lock budget of 22.8 µs.
     - ``logic`` bench case ``band_boundary_sweep`` (62 targets, 2 MHz either side of every boundary, seeded random start phases), the ``model`` bench's landed lock voltage at every corner, and row lock_time.
   * - DR11
     - serious
     - Matching the detector's ref and fb paths removes only the systematic 20 ps, so the same ten seeds still give about 46 ps against 40 ps. The budget charged a 1.0 ns overlap where 0.36 ns was measured and left out the random timing term.
     - Budget redone with the measured overlap and the random path mismatch as the main term, the ten samples run with mismatch in the detector alone and in the pump alone, and the part that sets the error sized.
     - Row static_phase_error, 10 samples at five corners. The split runs (``doc/failures/pfd-flop-mismatch.md``) showed the detector's flip-flops setting the error, and the third sizing attempt, five ``dfrtp_1`` in parallel a side (``doc/failures/pfd-five-flops.md``), gave at most 32.35 ps over the ten samples of every corner.
   * - DR12
     - serious
     - With ``band[4:0]``, ``cal_fail`` still tested code 15, so a bank whose code 31 reaches only 3.15 GHz ends the search with no flag and the loop returns to BAND every 20 µs for ever.
     - ``cal_fail`` tests band codes 0 and 31.
     - ``logic`` bench cases ``cal_fail_below_code_0`` and ``cal_fail_above_code_31``.
   * - DR13
     - moderate
     - Five corners bring CI to about 203 to 215 CPU minutes, past the 200-minute ceiling that a 2-core machine needs inside the 120-minute CI limit.
     - Benches run only where a row or the model needs them, and the loop bench stays under 30 CPU minutes a corner. The settling run stands only at the corners of its rows, and the crossings' transistor run starts at the lock state (``doc/failures/ci-cpu-budget.md``).
     - ``cpu_s`` printed by every bench, and the whole CI run's CPU time in the README's results (180.5 CPU minutes for the CI run of commit f23e52b, 146 for that of commit 68699bc, against 200 to 230 before the changes of that note).
   * - DR14
     - moderate
     - A ``wide_pulse`` threshold of about 1 ns equalled the 1.0 ns overlap that the old budget allowed at ss_hot, so every locked cycle there would be flagged and ``lock`` would never set.
     - The threshold comes from a replica of the reset path plus margin and stays above twice the slowest measured overlap.
     - ``pfd_cp`` bench figures of the threshold, of ``wide_pulse`` at lock and at a 2 ns offset each way, at every corner. With five flip-flops a side the least margin of the threshold over twice the overlap is 0.14 ns, at ss_cold (``doc/failures/pfd-five-flops.md``).

Review of the lock-detection change
-----------------------------------

A case closed around the project's own model showed that one missing reference edge in lock cost a whole band search (DR15). The plan moved to a window-by-window slip test with ``wide_pulse`` dropping ``lock``, and the change was read again for faults at limits, errors and mode changes. Each finding was fixed in the plan and in ``pll_ctrl``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR15
     - serious
     - The logic runs from ``ref_clk``, so it misses a missing reference edge too, and the running difference of feedback and reference counts keeps the one-count shift for good. The loop's phase recovers quickly, but the next read that comes one count late shows a slip and run mode repeats the band search.
     - Each 32-cycle window is compared on its own, starting from the read that ended the window before. In LOCKED a ``wide_pulse``, a slip or the watchdog clears ``lock`` within five reference cycles, sets ``lost`` and returns to TRACK in the same band with no preset and no search.
     - ``logic`` bench case ``missing_reference_edge``: at six fixed seeds ``lock`` is back within 5 µs of the missing edge in the same band, with no preset, no ``cal_fail``, and ``lock`` low five ``ref_clk`` edges after any ``wide_pulse``. ``doc/failures/logic-running-slip-difference.md`` gives the case's figures before and after the change.
   * - DR16
     - serious
     - A window test cannot see an offset below about 50 MHz at the oscillator. A held band that cannot reach the target rails vctrl and gives a feedback near 101 MHz whose window differences are mostly zero, so ``lost`` never sets.
     - A TRACK that does not qualify within 10 µs sets ``lost``. The window test is kept for gross offsets, because a smaller offset builds a phase error above the ``wide_pulse`` threshold long before it slips.
     - ``logic`` bench cases ``held_band_timeout`` (``lost`` sets after every 10 µs of TRACK), ``lock_drops_off_frequency`` (the tank drifts up by 3 % after lock, ``lock`` must be low five periods after the feedback leaves 100 MHz by more than 0.5 MHz, and run mode searches again after 10 µs of TRACK and locks in a new band), ``band_hold_wrong`` and ``no_lock_off_frequency``.
   * - DR17
     - serious
     - If a slip on re-entry to TRACK restarted the timer, a divider that stops in LOCKED, with a difference of −32 in every window, would keep the loop in TRACK for ever with no search and no ``cal_fail``.
     - One timer, started on entry to TRACK from BAND or LOCKED and at the end of a preset. Wide pulses and slips in TRACK hold off qualification and never restart it.
     - ``logic`` bench case ``dividers_stop_in_lock`` (``Plant.stop_dividers``): ``lock`` falls, TRACK lasts 1000 periods, the one search with a dead counter ends at code 31, and STATUS reads ``cal_fail``, ``lost`` and FAIL.
   * - DR18
     - serious
     - In band hold with a code that cannot reach the target, a timeout that searched would land on another code and set ``lock`` against the held BAND register.
     - In band hold a timeout sets ``lost`` and presets the held code again. Only run mode searches.
     - ``logic`` bench case ``held_band_timeout``: the band output keeps the held code, preset runs again after every 1000 periods of TRACK, ``lost`` sets again after it is cleared, and ``lock`` never asserts.
   * - DR19
     - serious
     - A band that the search accepts with its count inside the tolerance, but that the loop cannot hold (at 125 °C, for example), would make run mode repeat TRACK and BAND for ever with no flag.
     - A timeout in a TRACK entered straight from BAND, with no LOCKED since that search, goes to FAIL with ``cal_fail``. Mode writes, power-down, restart and reset clear the timer and the record of a LOCKED since the search.
     - ``logic`` bench case ``band_counts_but_cannot_hold``: bank steps 1.6 times the nominal and a varactor of a twentieth of the nominal span put the target midway between codes 15 and 16, about 14 MHz (4.6 counts) from each. One search, 1000 periods of TRACK and FAIL with ``cal_fail`` follow, and ``lock`` never asserts.
   * - DR20
     - moderate
     - With a slip at a difference of two, a missing edge in the same window as a late read gives two, so the outcome of a missing edge depended on the start phase.
     - A slip is a difference of three or more, or the same non-zero sign in three windows running.
     - ``logic`` bench case ``missing_reference_edge``, whose six seeds also wait a seeded 100 to 163 periods in lock, so the missing edge falls at different places in the 32-cycle windows.

Review of the operating point and the fractional mode
-----------------------------------------------------

The band search on transistors with ``pll_ctrl`` through d_cosim showed that the benches fitted the oscillator at amp code 8 while the trim lands elsewhere. The plan then gained a fractional-N mode for the ADC's second rate. Both were reviewed by reading, arithmetic and a bit-exact MASH 1-1-1 through the plan's linear loop, and each finding was fixed in the plan. DR22 to DR26 belong to the fractional mode. Its modulator, registers, divider, pump and filter are built, and the model's and the transistor loop's fractional figures are not yet, so the rows that need them stand on ``signoff/pending`` as not built.

.. list-table::
   :header-rows: 1
   :widths: 6 9 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR21
     - serious
     - The bank, drift, core, noise, model and loop benches ran the oscillator at amp code 8, but the trim lands on the lowest code that trips the peak detector. At code 3 band 20 runs at 3.2321 GHz at 0.797 V against 3.2003 GHz at code 8, so every signed-off figure described a band and amplitude where the chip never sits.
     - Every figure that depends on the oscillator's operating point is taken at the code on which the trim lands at that corner, and each bench finds that code itself and prints it.
     - ``ventankpll/trim.py`` makes ``pll_amp_trim``'s binary search on transistor runs of the tank and peak detector (``tests/test_trim.py`` holds the search to the RTL's order of trials). The ``model``, ``loop`` and ``hold`` benches (through the block measurements) and the ``bank``, ``drift`` and ``core`` benches each run it and print ``amp_code``, and the model bench fails if the logic's start-up trims to another code. ``make cosim_startup CORNER=tt`` records the real logic's trim and search on transistors in ``doc/modes.md``.
   * - DR22
     - serious
     - A third pole at five to six times the crossover costs 9.5 to 11.3°, and Kvco/N spreads 1.58 to 1 over the ratio range, so with the integer loop's shape the margin at the highest crossover falls to about 45 to 47° at ff_hot.
     - The fractional filter has C1/C2 about 30 and its third pole near 4.8 MHz, and frac_phase_margin is taken at R = 15.6 and 16.4.
     - The ``lpf`` cell switches in the fractional C1, C2 and third pole with ``frac``, and ``benches/lpf_modes.py`` fits the filter's values from an AC run in both modes and gives the fractional crossover and margin at both ends of R (``doc/failures/frac-third-pole-loading.md``). The ``model`` bench gives frac_phase_margin as the lower of R = 15.6 and 16.4, each at the band and voltage where its own fractional start-up lands, at every corner. It was unmet at ss_hot and ff_hot at R = 16.4 (49.72 and 46.78°, clean-clone CI run of commit dfe59c9). With the third pole's resistor shortened (commit 4160c44) the model bench of ``make delivered`` gives 51.70 to 60.80° at the five corners, and the row has left ``signoff/pending`` (``doc/failures/frac-phase-margin-high-passives.md``).
   * - DR23
     - serious
     - At 2.5 % up/down mismatch the pump folds the modulator's ±1.97 quanta into 0.72 to 0.99 ps of noise and a tone near −46 dBc, and an offset current that cures it makes the longest up pulse about 3.0 ns, which a 3 ns ``wide_pulse`` threshold trips about once in 200 cycles.
     - An offset current of about 15 % of the up current in fractional mode, a fractional ``wide_pulse`` threshold of about 4 ns, and the fractional rows computed on the pump bench's worst mismatch sample as well as its nominal run.
     - The ``pfd_cp`` bench sweeps charge against phase offset over ±2.5 ns at the fractional current with the offset current, on the nominal run and every mismatch sample, and prints the fractional ``wide_pulse`` threshold and its margin over the lock pulse. The ``logic`` bench cases ``frac_lock_15_625`` and ``frac_lock_fine_step`` hold ``lock`` high and ``lost`` clear over 10 000 fractional reference cycles around the model. The ``model`` bench computes frac_jitter and frac_spur on the nominal charge curve and on the worst of ten mismatch samples of its own fractional pump run, and takes the worse. frac_spur is met at every corner, and frac_jitter is unmet at every corner (1.91 to 2.13 ps, model bench of commit 9110905) and stands in ``signoff/pending`` (``doc/failures/frac-pump-noise.md``). The fractional threshold counts seven rising edges of ``clk1g6`` in a three-bit ripple counter and reads 4.143 to 4.810 ns on the ``pfd_cp`` bench's nominal runs at the five corners (``frac_wide_threshold_ns``), with a least ``frac_wide_margin_ns`` of 1.068 ns, ``frac_wide_late`` = 1 and ``frac_wide_at_lock`` = 0 at every corner (``signoff sim signoff/ventankpll.toml pfd_cp --corner C -j 1`` on commits 007cff5 and 2296405). ``python3 benches/pfd_phase.py C`` gives 4.049 to 4.807 ns over 16 phases of the clock at the five corners (commit 2296405), as set out in ``doc/failures/pfd-frac-threshold-chain.md``. The pump's memory of earlier pulses stands in ``signoff/pending`` as frac_pump_memory. The ``loop`` bench's fractional settling run at R = 15.625 (transistor detector, pump and filter with ``frac`` high, the oscillator and divider behavioural and fed the modulator's ratios, 40 cycles from the model's lock) settles at tt, ss_hot and ff_cold, where over the last twenty cycles the detector error less the modulator's accumulated phase lies at 2.73 to 2.75 ns and within 9.2 ps of its mean. frac_lock, whose figure keeps the offset's 1.5 ns, is unmet and stands in ``signoff/pending`` (``doc/failures/frac-lock-offset.md``; ``signoff sim signoff/ventankpll.toml loop --corner tt -j 1`` on commit e62e107, and the fractional run alone at ss_hot and ff_cold on the same commit).
   * - DR24
     - serious
     - CI stood near 186 CPU minutes before the fractional benches, and separate fractional runs would add 60 and more, past the 120-minute limit on a 2-core machine.
     - Fractional figures come from runs that already exist, and the whole CI is brought under 160 CPU minutes first.
     - CPU by bench in the README from the CI run that its results table names. The clean-clone run of commit 2206872 took 243.5 CPU minutes before the fractional runs, and that of commit dfe59c9 with them took 327.6 CPU minutes and 69.4 minutes on 8 cores, so neither the 160 nor the 200 ceiling is met and the item stands in ``signoff/pending`` as ci_cpu_minutes (``doc/failures/ci-cpu-budget.md``). The fractional rows come from the model, loop and pump benches that already existed.
   * - DR25
     - moderate
     - At R just under 16 the modulator asks for ratio 12, so ``fb_clk`` runs at 7.2 to 7.5 ns while the flow times it at 10 ns, and ``cnt_clk`` runs at 4.4 ns in the top bands against its 5 ns constraint.
     - ``fb_clk`` constrained at 6.6 ns and ``cnt_clk`` at 4.4 ns, ``ratio`` timed against the divider's reload point, a modulator pipelined with one 16-bit addition a cycle, and a divider that counts every ratio at 2.0 GHz.
     - ``div`` bench row mmd_ratios at every corner, which counts every ratio from 12 to 20 at 1.6 and 2.0 GHz. The ``flow`` bench's setup, hold and violation rows with ``fb_clk`` at 6.6 ns, ``cnt_clk`` at 4.4 ns and ``ratio`` required 1.95 ns before the next ``fb_clk`` edge (``flow/pll_ctrl/constraint.sdc``). ``benches/latch_setup.py`` steps the ratio ever nearer the divider's latch edge at each corner and gives how long before the next ``fb`` rise the ratio must be stable. The ``logic`` bench's bit-exact case holds the pipelined modulator to the Python one.
   * - DR26
     - moderate
     - R = 16.4 and R = 15.6 differ in all three bytes, so every byte order of a retune passes through a ratio outside the range and raises ``cal_fail`` three times over, and in integer mode a ratio write would restart a locked loop for nothing.
     - The ratio registers and dither are staged and loaded only at a restart, and only that load is range-checked.
     - ``logic`` bench case ``frac_retune_byte_orders`` writes a retune between 16.4 and 15.6 byte by byte in each of the six orders while locked, and expects the loop to stay locked through the writes, then one restart with no ``cal_fail`` and lock at the new R, ``frac_ratio_limits`` takes 15.59 and 16.41 (``cal_fail`` with no search) and 15.6 and 16.4 (lock), and ``ratio_registers`` checks that in integer lock a ratio or dither write restarts nothing.
   * - DR27
     - serious
     - From rest at ss_cold the drawn core's pairs fell 0.27 mS short of the tank's loss, so the trim failed.
     - Half of each NMOS pair low-threshold at l = 0.18.
     - ``start`` bench rows start_conductance and start_amplitude at every corner.
