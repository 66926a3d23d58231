#!/usr/bin/env python3
"""Loop bench: a settling run with the oscillator and dividers behavioural, ten cycles of the whole pll_core on
transistors started in lock from its end, and the loop model over the settling run's cycles. With --start lock the
settling run is left out and the transistor run starts at the lock voltage of the band's tuning law, with the
model's settled phase error. A fractional settling run at R = 15.625 follows the settling run, with the divider
taking the modulator's ratios."""

import argparse
import dataclasses
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import blocks, fracsettle, loopdeck, measure, model, settle  # noqa: E402
from ventankpll.loopdeck import (EDGE, F_REF, F_TARGET, T_REF, Deck, child_cpu, model_error_pct, own_cpu,  # noqa: E402
                                 reference_pwl, spur_dbc, tone_amplitude)
from ventankpll.spice import ROOT, SimulationError, corner_from_environment  # noqa: E402

SETTLE_CYCLES = 250
LOCK_CYCLES = 10
LAST = 10
KICK_PS = 30.0
FB_EDGE = 250e-12
SETTLE_STEP = 500e-12
FIRST_EDGE_STOP = 16e-9
CHARGE_WINDOW = 2e-9
LAW_SPAN = 0.05
CLEAR_EDGE = 0.3e-9
PRESET_RELEASE = 1e-9
# the varactors on vctrl answer a step partly over tens of ns, so the linear start correction, which takes
# them as a plain capacitance, can need a dozen pre-runs when the divider's first edges also jump
PRERUNS = 16
UP_CLEAR_TIME = 2e-9
WHOLE_PHASE = T_REF / 4
# mmd holds fb high for two clk periods (1.25 ns at 1.6 GHz), and a pulse that it gives from its operating
# point can be one period long
FB_HIGH = 1e-9
PRE_STOP_LIMIT = 3 * T_REF
EARLY_TOLERANCE = 20e-12
EARLY_QUIET = 1e-9
START_TOLERANCE = 1e-3
# C2 is a fifteenth of C1, so 2 mV on vctrl holds about a seventh of the charge of C1's 1 mV, and it shares out
# through R within about 30 ns
VCTRL_TOLERANCE = 2e-3
# where the divider's first edge jumps by a clock period between two starts a fraction of a mV apart, vctrl at the
# counted edge jumps by about 12 mV (ss_hot), so no start meets VCTRL_TOLERANCE; once the pre-runs go back and
# forth between the two edges, the tried start nearest the settled state is taken if it lies within this
SWITCH_TOLERANCE = 8e-3
REPEAT_STEP = 0.25e-3
KNOWN_TAIL = 0.5e-9
KNOWN_TOLERANCE = 50e-12
CHECK_POINTS = 100
# fractional settling run: started from the model's lock at R = 15.625 after FRAC_MODEL_CYCLES of the
# modulator, its phase moved by the kick, with the first reference edge at the detector FRAC_FIRST_REFERENCE
# after the start
FRAC_CYCLES = 40
FRAC_KICK_PS = 0.0
FRAC_FIRST_REFERENCE = 4e-9
FRAC_CLOCK_EDGE = 80e-12
FRAC_STEP = 100e-12
FRAC_MODEL_CYCLES = 400
FRAC_MODEL_TAIL = 100


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="corner of a plain run (ignored under signoff)")
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("LOOP_CYCLES", SETTLE_CYCLES)),
                        help="reference cycles of the settling run after preset release")
    parser.add_argument("--error-ps", type=float, default=float(os.environ.get("LOOP_ERROR_PS", 600)),
                        help="start phase error of the settling run, reference behind feedback")
    parser.add_argument("--kick-ps", type=float, default=KICK_PS,
                        help="phase moved from the settled error, towards zero, at the start of the transistor run")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated leaves of the transistor run replaced by their stand-ins")
    parser.add_argument("--start", choices=("settle", "lock"), default="settle",
                        help="start the transistor run from the settling run's end, or from the lock voltage")
    parser.add_argument("--band", type=int, default=None,
                        help="use this code in place of the band search's landing in the block measurements")
    parser.add_argument("--transistor-cycles", type=int, default=LOCK_CYCLES,
                        help="reference cycles of the transistor run")
    parser.add_argument("--lock-error-ps", type=float, default=None,
                        help="start phase error of the transistor run in place of the settled error moved by the kick")
    parser.add_argument("--preroll-ns", type=float, default=80.0, help="preset time before the settling run starts")
    parser.add_argument("--frac-cycles", type=int, default=FRAC_CYCLES,
                        help="reference cycles of the fractional settling run (0 leaves it out)")
    parser.add_argument("--frac-kick-ps", type=float, default=FRAC_KICK_PS,
                        help="phase added to the model's settled fractional phase at the fractional run's start")
    parser.add_argument("--run-dir", default=None)
    return parser.parse_args()


class Progress(loopdeck.Progress):
    def cycles(self, name, first, total, every):
        """A watch that reports every few reference cycles after first."""
        reported = [-1]

        def watch(time):
            if time < first:
                return
            cycle = min(int((time - first) / T_REF), total)
            if cycle // every > reported[0]:
                reported[0] = cycle // every
                self(f"{name}: cycle {cycle} of {total}")
        return watch


def main():
    behavioural = [name for name in args.behavioural.split(",") if name]
    corner = corner_from_environment()
    if corner is not None:
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        run_dir = Path(args.run_dir or ROOT / "build/loop" / args.corner).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    log = Progress(run_dir / "loop_progress.txt")

    deck = Deck(run_dir, behavioural, args.corner)
    vdd = deck.vdd
    half = vdd / 2

    # block measurements for the model and the stand-in's divider delay, with the amp code of the trim and the
    # band of the RTL's search
    log("block measurements")
    parameters, table = blocks.measure_blocks(deck, run_dir / "blocks", log)
    amp = int(table["amp"])
    log(f"divider delay {parameters.divider_delay * 1e12:.0f} ps, amp code {amp}")
    vmid = deck.vmid(amp)
    log(f"vmid {vmid:.4f} V")

    # short tank runs of the band around its lock voltage
    band = table["search_band"] if args.band is None else args.band
    centre = parameters.lock_voltage(band)
    centre = vmid if centre is None else min(max(centre, LAW_SPAN), vdd - LAW_SPAN)
    tank = blocks.SessionTank(deck, amp, log)
    try:
        for offset in (-LAW_SPAN, 0.0, LAW_SPAN):
            tank.frequency(band, centre + offset)
        law = settle.fit_law(band, [(v, f) for (code, v), f in tank.frequencies.items() if code == band])
        if abs(law.v_lock - centre) > LAW_SPAN:
            tank.frequency(band, law.v_lock)
            law = settle.fit_law(band, [(v, f) for (code, v), f in tank.frequencies.items() if code == band])
    finally:
        tank.close()
    log(f"band code {band}, lock voltage {law.v_lock:.4f} V, kvco {law.kvco / 1e6:.1f} MHz/V "
        f"from {len(tank.frequencies)} tank runs")

    # settling run: pre-run under preset for the feedback edges and the reference inverter's delay
    settle_before = child_cpu()
    c1_node = f"v(xpll.xlpf.{deck.filter_node})"
    saves = ["v(ref_in)", "v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)", c1_node]
    stand_in = dict(writer=settle.write_settling_deck, law=law, divider_delay=parameters.divider_delay,
                    vctrl_load=table["vctrl_load_f"],
                    edge=FB_EDGE, max_step=SETTLE_STEP)
    release = args.preroll_ns * 1e-9
    pre_stop = release + 2 * T_REF
    probe = [20e-9 + k * T_REF for k in range(int((pre_stop - 20e-9) / T_REF))]
    pre, seconds = deck.run("settle_prerun", tstop=pre_stop, ref_pwl=reference_pwl(vdd, probe, pre_stop),
                            preset_release=None, filter_start=law.v_lock, saves=saves, marks=[], **stand_in)
    log(f"settling pre-run {seconds:.0f} s")
    fb_edges = measure.crossings(pre["time"], pre["v(xpll.fb)"], half, "rise")
    source_falls = measure.crossings(pre["time"], pre["v(ref_in)"], half, "fall")
    detector_rises = measure.crossings(pre["time"], pre["v(xpll.ref)"], half, "rise")
    inverter_delay = float(np.median(measure.phase_errors(source_falls, detector_rises)))
    fb_edges = fb_edges[fb_edges > 20e-9]
    if len(fb_edges) < 3:
        raise SimulationError("the stand-in gave fewer than three feedback edges under preset")

    if args.start == "settle":
        # preset holds vctrl, so C1 relaxes towards it through R; start C1 so that it reaches the lock voltage at
        # release
        release = float(fb_edges[-2] + T_REF / 2)
        held = float(np.interp(release, pre["time"], pre["v(xpll.vctrl)"]))
        drifted = float(np.interp(release, pre["time"], pre[c1_node]))
        if abs(law.v_lock - held) > 1e-3 and abs(drifted - held) > 1e-4:
            filter_start = held + (law.v_lock - held) ** 2 / (drifted - held)
        else:
            filter_start = law.v_lock
        log(f"held {held:.4f} V, C1 {drifted:.4f} V at release, C1 start {filter_start:.4f} V")

        # reference placed behind the feedback by the start error, then free at 100 MHz
        error = args.error_ps * 1e-12
        aligned = [edge + error - inverter_delay for edge in fb_edges]
        last = aligned[-1]
        tstop = fb_edges[-1] + args.cycles * T_REF + T_REF / 2
        free = [last + k * T_REF for k in range(1, args.cycles + 2) if last + k * T_REF < tstop]
        log(f"settling run: {args.cycles} cycles from {args.error_ps:.0f} ps")
        data, seconds = deck.run("settle", tstop=tstop, ref_pwl=reference_pwl(vdd, aligned + free, tstop),
                                 preset_release=release, filter_start=filter_start, saves=saves,
                                 marks=[edge - EDGE / 2 for edge in free[24::25]],
                                 watch=log.cycles("settling run", release, args.cycles, 25), **stand_in)
        settle_seconds = child_cpu() - settle_before
        log(f"settling run {seconds:.0f} s")

        t = data["time"]
        ref_edges = measure.crossings(t, data["v(xpll.ref)"], half, "rise")
        fb_settle = measure.crossings(t, data["v(xpll.fb)"], half, "rise")
        ref_edges = ref_edges[ref_edges > release]
        errors = measure.phase_errors(ref_edges, fb_settle)
        if len(errors) < LAST:
            raise SimulationError(f"fewer than {LAST} reference cycles after preset release")
        np.savetxt(run_dir / "phase_error.txt", np.column_stack([ref_edges, errors]),
                   header="ref_edge_s phase_error_s (feedback minus reference), settling run")
        settled_error, drift = settle.settling_figures(errors, LAST)

        # the model starts half a period before the first feedback edge after release, from the state there
        start = float(fb_settle[fb_settle > release][0] - T_REF / 2)
        start_vctrl = float(np.interp(start, t, data["v(xpll.vctrl)"]))
        start_c1 = float(np.interp(start, t, data[c1_node]))
        log(f"start at {start * 1e9:.2f} ns: vctrl {start_vctrl:.4f} V, C1 {start_c1:.4f} V, "
            f"error {errors[0] * 1e12:.1f} ps")
        # the bank's fit can miss the landed band by a few MHz at vmid, which the tank runs of that band do not, so
        # the model's band is moved to the same lock voltage as the stand-in before the two responses are compared
        compared = dataclasses.replace(parameters, frequency_scale=parameters.frequency_scale * F_TARGET
                                       / parameters.band_frequency(band, law.v_lock))
        log(f"model's band {band} moved by {(compared.frequency_scale / parameters.frequency_scale - 1) * 1e6:.0f} ppm "
            f"to the tank runs' lock voltage")
        loop = model.Loop(compared, band, start_vctrl, c1_voltage=start_c1, phase_error=float(errors[0]))
        response = np.asarray(loop.run(len(errors)), dtype=float)
        np.savetxt(run_dir / "model_phase_error.txt", np.column_stack([ref_edges, errors, response]),
                   header="ref_edge_s transistor_s model_s (feedback minus reference), settling run and model")
        model_times, model_vctrl = loop.ripple()
        model_ripple = model.ripple_amplitude(model_times, model_vctrl, F_REF)
        model_kvco = compared.kvco(band, loop.vctrl)

        # ripple of the settling run's last ten cycles, where the pump and filter are the corner's transistors
        window_start = ref_edges[-LAST] - T_REF
        ripple = tone_amplitude(t, data["v(xpll.vctrl)"], F_REF, window_start, window_start + LAST * T_REF)

        end_vctrl = float(data["v(xpll.vctrl)"][-1])
        end_c1 = float(data[c1_node][-1])
        final_error = float(errors[-1])
        state = f"settled at {float(t[-1]) * 1e9:.1f} ns"
    else:
        # the law's lock voltage on both capacitors, and the static phase error of the model's settled loop
        _, model_errors = model.settle(parameters, band)
        end_vctrl = end_c1 = law.v_lock
        final_error = float(model_errors[-1])
        state = "lock state of the law and the model"

    # transistor run: the whole core from the settled state, phase moved towards zero by the kick
    if args.lock_error_ps is None:
        lock_start = final_error - np.copysign(args.kick_ps * 1e-12, final_error)
    else:
        lock_start = args.lock_error_ps * 1e-12
    cycles = args.transistor_cycles
    log(f"{state}: vctrl {end_vctrl:.4f} V, C1 {end_c1:.4f} V, error {final_error * 1e12:.1f} ps; "
        f"transistor run from {lock_start * 1e12:.1f} ps")

    # transistor pre-runs up to the first counted feedback edge: preset is held through the operating point and
    # the first ns, and the filter's start is moved until it holds the settled state at that edge. The counted
    # edge opens the divider's first whole period; any shorter pulse before it is met by a reference edge of its
    # own, so that the detector is idle when the counted cycle begins. The counted edge must also follow a fall
    # of fb, because where fb starts low (ss_cold) its first rise is launched by mmd's release latch as it wakes
    # from the operating point, about 150 ps later than a clocked edge
    lock_before = child_cpu()
    clearing = []
    early = []
    release_at = PRESET_RELEASE
    pre_stop = max(FIRST_EDGE_STOP, release_at + T_REF + 2e-9)
    start_c1_ic, start_vctrl_ic = end_c1, end_vctrl
    prerun_saves = ["v(xpll.fb)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.vctrl)", c1_node]
    tried = []
    candidates = []
    known = None
    for _ in range(PRERUNS):
        # a run stops once the feedback has shown a whole high phase, or just after the counted edge of the run
        # before it
        cutoff = max(release_at, CLEAR_EDGE + T_REF / 2 + 1e-9 if clearing else 0.0)
        stop = pre_stop if known is None else min(pre_stop, known + KNOWN_TAIL)
        stopping = {} if known is not None else dict(writer=settle.write_until_whole_phase, node="v(xpll.fb)",
                                                      level=half, after=cutoff, least=WHOLE_PHASE, high=FB_HIGH,
                                                      points=CHECK_POINTS, fall_first=True)
        sources = clearing + [edge - inverter_delay for edge in early]
        first_run, seconds = deck.run("lock_prerun", band=band, amp=amp, tstop=stop,
                                      ref_pwl=reference_pwl(vdd, sources, pre_stop), preset_release=release_at,
                                      vctrl_start=start_vctrl_ic, filter_start=start_c1_ic, saves=prerun_saves,
                                      clear_detector=True, **stopping)
        pre_t = first_run["time"]
        all_edges = measure.crossings(pre_t, first_run["v(xpll.fb)"], half, "rise")
        falls = measure.crossings(pre_t, first_run["v(xpll.fb)"], half, "fall")
        if known is not None:
            counted = settle.known_edge(all_edges, falls, cutoff, known, KNOWN_TOLERANCE, WHOLE_PHASE)
            found = [float(edge) for edge in all_edges if cutoff < edge < (counted or stop)]
            if counted is None or len(found) != len(early) or any(abs(a - b) > EARLY_TOLERANCE
                                                                  for a, b in zip(found, early)):
                known = None
                log(f"transistor pre-run {seconds:.0f} s: the feedback edges moved from those of the run before; "
                    f"running to {pre_stop * 1e9:.1f} ns")
                continue
        else:
            counted = settle.whole_period_edge(all_edges, falls, cutoff, float(pre_t[-1]), WHOLE_PHASE,
                                                 FB_HIGH, fall_first=True)
        if counted is None:
            # the last rise may open a whole period that the run is too short to show; the ones before it did not
            later = all_edges[all_edges > cutoff]
            if pre_stop >= PRE_STOP_LIMIT:
                raise SimulationError(f"no whole feedback period begins within {PRE_STOP_LIMIT * 1e9:.0f} ns "
                                      "of the transistor start")
            pre_stop = min(max(float(later[-1]) + WHOLE_PHASE + 2e-9 if later.size else 0.0, pre_stop + 2e-9),
                           PRE_STOP_LIMIT)
            early = [float(edge) for edge in later[:-1]]
            log(f"transistor pre-run {seconds:.0f} s: no whole feedback period yet, running to "
                f"{pre_stop * 1e9:.1f} ns")
            continue
        first = known = counted
        found = [float(edge) for edge in all_edges if cutoff < edge < first]
        before = first - EDGE
        idle = [float(np.interp(before, pre_t, first_run[f"v(xpll.{name})"])) < half for name in ("up", "dn")]
        c1_there = float(np.interp(before, pre_t, first_run[c1_node]))
        vctrl_there = float(np.interp(before, pre_t, first_run["v(xpll.vctrl)"]))
        pulses = "".join(f", short pulse at {edge * 1e9:.3f} ns" for edge in found)
        log(f"transistor pre-run {seconds:.0f} s: counted feedback edge at {first * 1e9:.3f} ns{pulses}, "
            f"up {'low' if idle[0] else 'high'}, dn {'low' if idle[1] else 'high'}, "
            f"C1 {c1_there:.4f} V and vctrl {vctrl_there:.4f} V before it")
        if len(found) != len(early) or any(abs(a - b) > EARLY_TOLERANCE for a, b in zip(found, early)):
            # the short pulses move with the start; meet them where this run put them and run again
            early = found
            continue
        if not all(idle):
            # the detector can come out of the operating point with dn or up set; a reference edge under preset
            # clears dn, and preset held past the first feedback edge clears up
            if not idle[1] and idle[0] and not clearing:
                clearing = [CLEAR_EDGE]
            elif not idle[0] and idle[1] and release_at == PRESET_RELEASE:
                release_at = float(all_edges[all_edges > 0][0]) + UP_CLEAR_TIME
            else:
                raise SimulationError("the detector is not idle before the first feedback edge of the transistor run")
            early = []
            known = None
            continue
        if release_at != PRESET_RELEASE and not np.any((all_edges > 0) & (all_edges < release_at - EDGE)):
            raise SimulationError("no feedback edge came under preset to clear up in the transistor run")
        candidates.append(dict(first=first, early=list(early), clearing=list(clearing), release_at=release_at,
                               c1_start=start_c1_ic, vctrl_start=start_vctrl_ic, c1_error=c1_there - end_c1,
                               vctrl_error=vctrl_there - end_vctrl))
        accepted = candidates[-1]
        if abs(c1_there - end_c1) < START_TOLERANCE and abs(vctrl_there - end_vctrl) < VCTRL_TOLERANCE:
            break
        nearest = settle.nearest_of_two_edges(candidates, START_TOLERANCE, SWITCH_TOLERANCE)
        if nearest is not None:
            first, early, clearing, release_at = (nearest["first"], nearest["early"], nearest["clearing"],
                                                  nearest["release_at"])
            start_c1_ic, start_vctrl_ic = nearest["c1_start"], nearest["vctrl_start"]
            accepted = nearest
            log(f"the counted edge goes back and forth between two times; the start with vctrl "
                f"{nearest['vctrl_error'] * 1e3:+.2f} mV off at its edge at {first * 1e9:.3f} ns is taken")
            break
        moved_c1, moved_vctrl = settle.start_offsets(parameters.r, parameters.c1, parameters.c2,
                                                     end_c1 - c1_there, end_vctrl - vctrl_there,
                                                     first - release_at + PRESET_RELEASE)
        tried.append((start_c1_ic, start_vctrl_ic))
        start_c1_ic += moved_c1
        start_vctrl_ic += moved_vctrl

        # the dividers' first edges can land a few clock cycles apart for starts a fraction of a mV apart, and
        # two such starts can send the correction back and forth between them for ever; a start already tried
        # moves by a small step instead, well inside the tolerance
        repeats = sum(abs(start_c1_ic - c1) < REPEAT_STEP and abs(start_vctrl_ic - vctrl) < REPEAT_STEP
                      for c1, vctrl in tried)
        if repeats:
            start_c1_ic += repeats * REPEAT_STEP
            start_vctrl_ic += repeats * REPEAT_STEP
            log(f"start tried before; moved by {repeats * REPEAT_STEP * 1e3:.2f} mV")
    else:
        raise SimulationError(f"the transistor run's filter did not reach the settled state in {PRERUNS} pre-runs")

    # the runs are the same up to the first reference edge, which meets the counted feedback edge
    detector = [first - lock_start + k * T_REF for k in range(cycles + 1)]
    lock_stop = detector[cycles - 1] + T_REF / 2 + CHARGE_WINDOW
    sources = clearing + [edge - inverter_delay for edge in early] + [edge - inverter_delay for edge in detector]
    lock_saves = ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)", c1_node, "v(xpll.tankp)", "v(xpll.tankn)",
                  "i(vdda)", "i(vddd)", "v(clk_out)"]
    lock, seconds = deck.run("lock", band=band, amp=amp, tstop=lock_stop,
                             ref_pwl=reference_pwl(vdd, sources, lock_stop), preset_release=release_at,
                             vctrl_start=start_vctrl_ic, filter_start=start_c1_ic, saves=lock_saves, clear_detector=True,
                             marks=[edge - inverter_delay - EDGE / 2 for edge in detector[1:cycles:2]],
                             watch=log.cycles("transistor run", detector[0], cycles, 2))
    lock_seconds = child_cpu() - lock_before
    log(f"transistor run {seconds:.0f} s")

    t = lock["time"]
    lock_ref = measure.crossings(t, lock["v(xpll.ref)"], half, "rise")
    lock_fb = measure.crossings(t, lock["v(xpll.fb)"], half, "rise")
    # the counted cycles, after the short pulses met before them
    opening = detector[0] - T_REF / 2
    if early:
        opening = max(opening, (early[-1] + detector[0]) / 2)
    window = (opening, detector[0] + (cycles - 0.5) * T_REF)
    lock_ref = lock_ref[(lock_ref > window[0]) & (lock_ref < window[1])]
    counted_fb = lock_fb[(lock_fb > window[0]) & (lock_fb < window[1])]
    if lock_ref.size != cycles:
        raise SimulationError(f"the transistor run has {lock_ref.size} reference edges, not {cycles}")
    lock_errors = measure.phase_errors(lock_ref, lock_fb)
    tank_rises = measure.crossings(t, lock["v(xpll.tankp)"] - lock["v(xpll.tankn)"], 0.0, "rise")
    counts = settle.cycles_between(counted_fb, tank_rises)
    # the first cycle's charge is read after preset lets go, which can be less than half a period before its edge
    first_middle = max(lock_ref[0] - T_REF / 2, release_at + EDGE + CHARGE_WINDOW / 2,
                       (early[-1] + EARLY_QUIET + CHARGE_WINDOW / 2) if early else 0.0)
    if first_middle + CHARGE_WINDOW / 2 > lock_ref[0] - EDGE:
        raise SimulationError("no quiet time between preset release or a short pulse and the first counted "
                              "reference edge")
    middles = np.concatenate([[first_middle], lock_ref + T_REF / 2])
    charge = settle.filter_charge(t, lock[c1_node], lock["v(xpll.vctrl)"], parameters.c1, parameters.c2,
                                  middles, CHARGE_WINDOW)
    # a line through ten cycles near lock says little of the pump's gain (the pump bench measures that), so its
    # slope and zero go to the log alone
    try:
        gain, balance = settle.correction_fit(lock_errors, np.diff(charge))
        log(f"charge against phase error over the transistor run: {gain * 1e15 * 1e-12:.4f} fC/ps, zero at "
            f"{balance * 1e12:.2f} ps")
    except measure.MeasureError as failure:
        log(f"no line through the charge against phase error: {failure}")
    np.savetxt(run_dir / "lock_phase_error.txt", np.column_stack([lock_ref, lock_errors, np.diff(charge)]),
               header="ref_edge_s phase_error_s charge_c (feedback minus reference, charge into the filter), "
                      "transistor run")
    inside = (t >= window[0]) & (t <= window[1])
    fb_edge = settle.rise_time(t[inside], lock["v(xpll.fb)"][inside], 0.1 * vdd, 0.9 * vdd)
    power = -vdd * (lock["i(vdda)"] + lock["i(vddd)"])

    # band and law, both runs
    print(f"vmid_v = {vmid:.4f}")
    print(f"band_code = {band}")
    print(f"amp_code = {amp}")
    print(f"kvco_mhz_v = {law.kvco / 1e6:.2f}")
    print(f"lock_voltage_v = {law.v_lock:.4f}")

    # settling run (stand-in oscillator and dividers, the corner's detector, pump, filter and bias)
    if args.start == "settle":
        print(f"settle_cycles = {len(errors)}")
        print(f"start_vctrl_v = {start_vctrl:.4f}")
        print(f"start_c1_v = {start_c1:.4f}")
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
        print(f"settle_error_ps = {settled_error * 1e12:.2f}")
        print(f"settle_drift_ps = {drift * 1e12:.2f}")
        print(f"settle_final_error_ps = {final_error * 1e12:.2f}")
        print(f"settle_vctrl_v = {end_vctrl:.4f}")
        print(f"ripple_100mhz_mv = {ripple * 1e3:.4f}")
        print(f"spur_dbc_transistor = {spur_dbc(law.kvco, ripple):.2f}")
        print(f"spur_dbc_model = {spur_dbc(model_kvco, model_ripple):.2f}")
        print(f"model_error_pct = {model_error_pct(errors, response, errors[0]):.2f}")
        print(f"settle_cpu_s = {settle_seconds:.0f}")

    # transistor run (the whole pll_core, ten cycles from the settled state)
    print(f"lock_start_error_ps = {lock_start * 1e12:.2f}")
    print(f"lock_start_vctrl_mv = {accepted['vctrl_error'] * 1e3:.2f}")
    print(f"lock_error_ps = {np.max(np.abs(lock_errors)) * 1e12:.2f}")
    print(f"lock_final_error_ps = {lock_errors[-1] * 1e12:.2f}")
    if cycles > LAST:
        print(f"lock_last_error_ps = {np.max(np.abs(lock_errors[-LAST:])) * 1e12:.2f}")
    print(f"ref_cycles = {lock_ref.size}")
    print(f"fb_cycles = {counted_fb.size}")
    print(f"osc_cycles_min = {counts.min()}")
    print(f"osc_cycles_max = {counts.max()}")
    print(f"fb_edge_ps = {fb_edge * 1e12:.1f}")
    print(f"power_mw = {measure.mean_power(t[inside], power[inside]) * 1e3:.3f}")
    print(f"clk_out_ghz = {measure.frequency(t[inside], lock['v(clk_out)'][inside], half) / 1e9:.4f}")
    print(f"lock_run_cpu_s = {lock_seconds:.0f}")

    if args.frac_cycles and args.start == "settle":
        print_fractional(fractional_settling(deck, log, parameters, amp, table["vctrl_load_f"], inverter_delay,
                                             run_dir, args.frac_cycles, args.frac_kick_ps * 1e-12))
    print(f"cpu_s = {child_cpu() + own_cpu():.0f}")


def fractional_band(parameters, run_dir):
    """Band and landed vctrl of the RTL's fractional start-up at R = 15.625 against the model of the block
    measurements, whose fractional pump and filter are the model's own."""
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    logic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(logic)
    work = run_dir / "frac_startup"
    work.mkdir(parents=True, exist_ok=True)
    path = work / "frac_parameters.json"
    parameters.to_json(path)
    outcome = logic.frac_startup(path, fracsettle.RATIO, work)
    if not outcome["locked"]:
        raise SimulationError(f"the model's fractional start-up did not hold lock in band {outcome['band_code']}")
    return int(outcome["band_code"]), float(outcome["landed_vctrl_v"])


def fractional_law(deck, amp, band, centre, kvco, log):
    """Tuning law of the band around the voltage of F_LOCK, from three tank runs: one at centre, and two either
    side of the voltage that it and kvco point to."""
    vdd = deck.vdd
    tank = blocks.SessionTank(deck, amp, log)
    try:
        centre = min(max(centre, LAW_SPAN), vdd - LAW_SPAN)
        aim = centre + (fracsettle.F_LOCK - tank.frequency(band, centre)) / kvco
        if abs(aim - centre) < LAW_SPAN / 2:
            aim = centre
        aim = min(max(aim, LAW_SPAN), vdd - LAW_SPAN)
        for voltage in (aim - LAW_SPAN, aim + LAW_SPAN) if aim == centre else (aim, 2 * aim - centre):
            tank.frequency(band, voltage)
        points = [(v, f) for (code, v), f in tank.frequencies.items() if code == band]
        law = settle.fit_law(band, points, target=fracsettle.F_LOCK)
    finally:
        tank.close()
    return law


def fractional_settling(deck, log, parameters, amp, vctrl_load, inverter_delay, run_dir, cycles, kick):
    """The fractional settling run at R = 15.625 and the model's response over its cycles."""
    before = child_cpu()
    vdd = deck.vdd
    half = vdd / 2
    if cycles < 2 * fracsettle.LAST:
        raise SimulationError(f"the fractional run needs at least {2 * fracsettle.LAST} cycles")

    log("fractional settling run at R = 15.625")
    band, landed = fractional_band(parameters, run_dir)
    log(f"fractional start-up lands in band {band} at {landed:.4f} V")
    centre = parameters.lock_voltage(band, fracsettle.F_LOCK)
    centre = landed if centre is None else centre
    law = fractional_law(deck, amp, band, centre, parameters.kvco(band, centre), log)
    log(f"band {band}: lock voltage {law.v_lock:.4f} V, kvco {law.kvco / 1e6:.1f} MHz/V at "
        f"{fracsettle.F_LOCK / 1e9:.4f} GHz")

    # the model's band moved to the law's lock voltage, as for the integer run, and its lock after the
    # modulator's first FRAC_MODEL_CYCLES
    compared = dataclasses.replace(parameters, frequency_scale=parameters.frequency_scale * fracsettle.F_LOCK
                                   / parameters.band_frequency(band, law.v_lock))
    ratios = fracsettle.modulator_ratios(FRAC_MODEL_CYCLES + cycles + 8)
    accumulated = fracsettle.accumulated_phase(ratios)
    settling = fracsettle.FractionalLoop(compared, band, law.v_lock, law.v_lock, law.v_lock,
                                         compared.frac_offset * T_REF, ratios)
    model_errors = settling.run(FRAC_MODEL_CYCLES)
    tail = slice(FRAC_MODEL_CYCLES - FRAC_MODEL_TAIL, FRAC_MODEL_CYCLES)
    settled = float(np.mean(model_errors[tail] - accumulated[tail]))
    start_error = settled + accumulated[FRAC_MODEL_CYCLES] + kick

    # the run goes on from there: the first counted feedback edge start_error after the first reference edge,
    # and the filter as the model holds it FRAC_FIRST_REFERENCE before a reference edge
    run_ratios = ratios[FRAC_MODEL_CYCLES:]
    run_accumulated = accumulated[FRAC_MODEL_CYCLES:FRAC_MODEL_CYCLES + cycles]
    detector = [FRAC_FIRST_REFERENCE + k * T_REF for k in range(cycles)]
    first_edge = FRAC_FIRST_REFERENCE + start_error
    if not 0 < first_edge < T_REF:
        raise SimulationError(f"the fractional run's first feedback edge falls at {first_edge * 1e9:.2f} ns")
    c1_start, vctrl_start, tuning_start = settling.state(FRAC_FIRST_REFERENCE)
    log(f"model's lock less the accumulated phase {settled * 1e12:.1f} ps; run from {start_error * 1e12:.1f} ps "
        f"with C1 {c1_start:.4f} V, vctrl {vctrl_start:.4f} V and vco_in {tuning_start:.4f} V")

    c1_node = f"v(xpll.xlpf.{deck.filter_node})"
    saves = ["v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)", "v(xpll.vco_in)", c1_node]
    tstop = first_edge + (cycles - 0.5) * T_REF
    data, seconds = deck.run("frac_settle", writer=fracsettle.write_fractional_deck, law=law,
                             divider_delay=parameters.divider_delay, edge=FB_EDGE, clock_edge=FRAC_CLOCK_EDGE,
                             vctrl_load=vctrl_load, tstop=tstop,
                             ref_pwl=reference_pwl(vdd, [edge - inverter_delay for edge in detector], tstop),
                             ratios=run_ratios, first_edge=first_edge, filter_start=c1_start,
                             vctrl_start=vctrl_start, tuning_start=tuning_start, saves=saves,
                             marks=detector[4::5], max_step=FRAC_STEP,
                             watch=log.cycles("fractional run", detector[0], cycles, 5))
    log(f"fractional settling run {seconds:.0f} s")

    # edges paired in order from the first counted ones
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(xpll.ref)"], half, "rise")
    fb_edges = measure.crossings(t, data["v(xpll.fb)"], half, "rise")
    ref_edges = ref_edges[ref_edges > detector[0] - T_REF / 4][:cycles]
    fb_edges = fb_edges[fb_edges > first_edge - T_REF / 4][:cycles]
    if ref_edges.size != cycles or fb_edges.size != cycles:
        raise SimulationError(f"the fractional run has {ref_edges.size} reference and {fb_edges.size} feedback "
                              f"edges, not {cycles}")
    errors = fb_edges - ref_edges
    residual, largest, mean, spread = fracsettle.lock_figures(errors, run_accumulated)
    np.savetxt(run_dir / "frac_phase_error.txt",
               np.column_stack([ref_edges, errors, run_accumulated, run_ratios[:cycles]]),
               header="ref_edge_s phase_error_s accumulated_s ratio (feedback minus reference, the accumulated "
                      f"phase from the modulator's start {FRAC_MODEL_CYCLES} cycles before), fractional run")

    # the model from the run's state half a period before its first feedback edge
    start = float(fb_edges[0] - T_REF / 2)
    state = [float(np.interp(start, t, data[node])) for node in (c1_node, "v(xpll.vctrl)", "v(xpll.vco_in)")]
    loop = fracsettle.FractionalLoop(compared, band, *state, float(errors[0]), run_ratios)
    response = loop.run(cycles)
    np.savetxt(run_dir / "frac_model_phase_error.txt", np.column_stack([ref_edges, errors, response]),
               header="ref_edge_s transistor_s model_s (feedback minus reference), fractional run and model")
    model_mean = float(np.mean(response[-fracsettle.LAST:] - run_accumulated[-fracsettle.LAST:]))

    seconds = child_cpu() - before
    log(f"fractional run: C1 {state[0]:.4f} V, vctrl {state[1]:.4f} V, vco_in {state[2]:.4f} V at the model's "
        f"start; last {fracsettle.LAST} cycles less the accumulated phase {mean * 1e12:.1f} ps on the transistors "
        f"and {model_mean * 1e12:.1f} ps in the model")
    return dict(band=band, law=law, cycles=cycles, start_error=float(errors[0]), largest=largest, mean=mean,
                spread=spread, model_mean=model_mean,
                model_error=float(np.max(np.abs(response - errors))), seconds=seconds)


def print_fractional(result):
    print(f"frac_band_code = {result['band']}")
    print(f"frac_lock_voltage_v = {result['law'].v_lock:.4f}")
    print(f"frac_kvco_mhz_v = {result['law'].kvco / 1e6:.2f}")
    print(f"frac_settle_cycles = {result['cycles']}")
    print(f"frac_start_error_ps = {result['start_error'] * 1e12:.2f}")
    print(f"frac_lock_error_ps = {result['largest'] * 1e12:.2f}")
    print(f"frac_lock_mean_ps = {result['mean'] * 1e12:.2f}")
    print(f"frac_lock_spread_ps = {result['spread'] * 1e12:.2f}")
    print(f"frac_model_mean_ps = {result['model_mean'] * 1e12:.2f}")
    print(f"frac_model_error_ps = {result['model_error'] * 1e12:.2f}")
    print(f"frac_settle_cpu_s = {result['seconds']:.0f}")


if __name__ == "__main__":
    args = arguments()
    try:
        main()
    except (RuntimeError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
