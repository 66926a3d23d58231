#!/usr/bin/env python3
"""Transistor lock run of the whole pll_core, and its comparison with the loop model."""

import argparse
import importlib
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402
from ventankpll.loopdeck import (EDGE, T_REF, Deck, Tank, child_cpu, model_error_pct, own_cpu,  # noqa: E402
                                 reference_pwl, spur_dbc, tone_amplitude)
from ventankpll.spice import ROOT, SimulationError, corner_from_environment  # noqa: E402

CYCLES = 100
LAST = 10


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="corner of a plain run (ignored under signoff)")
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("LOOP_CYCLES", CYCLES)),
                        help="reference cycles after preset release")
    parser.add_argument("--error-ps", type=float, default=float(os.environ.get("LOOP_ERROR_PS", 600)),
                        help="start phase error, reference behind feedback")
    parser.add_argument("--behavioural", default="", help="comma-separated leaves replaced by their stand-ins")
    parser.add_argument("--band", type=int, default=None, help="skip the band search and use this code")
    parser.add_argument("--amp", type=int, default=8, help="amplitude trim code")
    parser.add_argument("--preroll-ns", type=float, default=80.0, help="preset time before the loop closes")
    parser.add_argument("--no-model", action="store_true", help="skip the block measurements and the model")
    parser.add_argument("--run-dir", default=None)
    return parser.parse_args()


class Progress:
    """Progress lines to the run folder's file and to stderr; stdout carries the figures alone."""

    def __init__(self, path):
        self.file = open(path, "w")

    def __call__(self, text):
        for stream in (self.file, sys.stderr):
            stream.write(text + "\n")
            stream.flush()

    def cycles(self, release, total, every=10):
        """A watch for the lock run that reports every few reference cycles after release."""
        reported = [-1]

        def watch(time):
            if time < release:
                return
            cycle = min(int((time - release) / T_REF), total)
            if cycle // every > reported[0]:
                reported[0] = cycle // every
                self(f"lock run: cycle {cycle} of {total} ({child_cpu():.0f} s of CPU so far)")
        return watch

    def nanoseconds(self, name, total):
        def watch(time):
            self(f"{name}: {time * 1e9:.0f} of {total * 1e9:.0f} ns")
        return watch


def model_modules():
    """The block measurements and the loop model, or None when they are not in the package yet."""
    try:
        return importlib.import_module("ventankpll.blocks"), importlib.import_module("ventankpll.model")
    except ImportError as missing:
        return None, missing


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

    # preset voltage of the bias cell at this corner
    vmid = deck.vmid(args.amp)
    log(f"vmid {vmid:.4f} V")

    # block measurements and model first, so that a model fault shows before the long run
    model, parameters = None, None
    if not args.no_model:
        blocks, model = model_modules()
        if blocks is None:
            log(f"model_error_pct will not be printed: {model}")
            model = None
        else:
            log("block measurements for the model")
            parameters = blocks.measure_corner(deck, run_dir / "blocks", log)

    # band search and lock voltage on the tank alone
    tank = Tank(deck, args.amp, log)
    band = tank.search(vmid) if args.band is None else args.band
    lock_voltage, kvco = tank.lock_voltage(band, vmid)
    log(f"band code {band}, lock voltage {lock_voltage:.4f} V, kvco {kvco / 1e6:.1f} MHz/V")

    # pre-run under preset: feedback edges, the reference inverter's delay, and the filter's drift
    release = args.preroll_ns * 1e-9
    pre_stop = release + 2 * T_REF
    probe = [20e-9 + k * T_REF for k in range(int((pre_stop - 20e-9) / T_REF))]
    c1_node = f"v(xpll.xlpf.{deck.filter_node})"
    saves = ["v(ref_in)", "v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)", c1_node]
    pre, seconds = deck.run("prerun", band=band, amp=args.amp, tstop=pre_stop,
                            ref_pwl=reference_pwl(vdd, probe, pre_stop), preset_release=None, saves=saves,
                            filter_start=lock_voltage, marks=[edge - EDGE / 2 for edge in probe[1::2]],
                            watch=log.nanoseconds("pre-run", pre_stop))
    log(f"pre-run {seconds:.0f} s")
    half = vdd / 2
    fb_edges = measure.crossings(pre["time"], pre["v(xpll.fb)"], half, "rise")
    source_falls = measure.crossings(pre["time"], pre["v(ref_in)"], half, "fall")
    detector_rises = measure.crossings(pre["time"], pre["v(xpll.ref)"], half, "rise")
    inverter_delay = float(np.median(measure.phase_errors(source_falls, detector_rises)))
    fb_edges = fb_edges[fb_edges > 20e-9]
    if len(fb_edges) < 3:
        raise SimulationError("the divider gave fewer than three feedback edges under preset")

    # preset holds vctrl, so C1 relaxes towards it through R; start C1 so that it reaches the lock voltage at release
    release = float(fb_edges[-2] + T_REF / 2)
    held = float(np.interp(release, pre["time"], pre["v(xpll.vctrl)"]))
    drifted = float(np.interp(release, pre["time"], pre[c1_node]))
    if abs(lock_voltage - held) > 1e-3 and abs(drifted - held) > 1e-4:
        filter_start = held + (lock_voltage - held) ** 2 / (drifted - held)
    else:
        filter_start = lock_voltage
    log(f"held {held:.4f} V, C1 {drifted:.4f} V at release, C1 start {filter_start:.4f} V")

    # reference placed behind the feedback by the start error, then free at 100 MHz
    error = args.error_ps * 1e-12
    aligned = [edge + error - inverter_delay for edge in fb_edges]
    last = aligned[-1]
    tstop = fb_edges[-1] + args.cycles * T_REF + T_REF / 2
    free = [last + k * T_REF for k in range(1, args.cycles + 2) if last + k * T_REF < tstop]
    log(f"lock run: {args.cycles} cycles from {args.error_ps:.0f} ps")
    data, lock_seconds = deck.run("lock", band=band, amp=args.amp, tstop=tstop,
                                  ref_pwl=reference_pwl(vdd, aligned + free, tstop), preset_release=release,
                                  saves=saves + ["v(xpll.vmid)", "i(vdda)", "i(vddd)", "v(clk_out)"],
                                  filter_start=filter_start, marks=[edge - EDGE / 2 for edge in free[9::10]],
                                  watch=log.cycles(release, args.cycles))
    log(f"lock run {lock_seconds:.0f} s")

    t = data["time"]
    ref_edges = measure.crossings(t, data["v(xpll.ref)"], half, "rise")
    fb_lock = measure.crossings(t, data["v(xpll.fb)"], half, "rise")
    ref_edges = ref_edges[ref_edges > release]
    errors = measure.phase_errors(ref_edges, fb_lock)
    if len(errors) < LAST:
        raise SimulationError(f"fewer than {LAST} reference cycles after preset release")
    np.savetxt(run_dir / "phase_error.txt", np.column_stack([ref_edges, errors]),
               header="ref_edge_s phase_error_s (feedback minus reference)")

    # the model starts half a period before the first feedback edge after release, from the state there
    start = float(fb_lock[fb_lock > release][0] - T_REF / 2)
    start_vctrl = float(np.interp(start, t, data["v(xpll.vctrl)"]))
    start_c1 = float(np.interp(start, t, data[c1_node]))
    log(f"start at {start * 1e9:.2f} ns: vctrl {start_vctrl:.4f} V, C1 {start_c1:.4f} V, "
        f"error {errors[0] * 1e12:.1f} ps")

    # lock figures over the last ten cycles
    window_start = ref_edges[-LAST] - T_REF
    window = t >= window_start
    power = -vdd * (data["i(vdda)"] + data["i(vddd)"])
    ripple_stop = window_start + LAST * T_REF
    ripple = tone_amplitude(t, data["v(xpll.vctrl)"], 1 / T_REF, window_start, ripple_stop)

    print(f"vmid_v = {vmid:.4f}")
    print(f"band_code = {band}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"lock_voltage_v = {lock_voltage:.4f}")
    print(f"start_vctrl_v = {start_vctrl:.4f}")
    print(f"start_c1_v = {start_c1:.4f}")
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"lock_error_ps = {np.max(np.abs(errors[-LAST:])) * 1e12:.2f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"power_mw = {measure.mean_power(t[window], power[window]) * 1e3:.3f}")
    print(f"vctrl_final_v = {data['v(xpll.vctrl)'][-1]:.4f}")
    print(f"clk_out_ghz = {measure.frequency(t[window], data['v(clk_out)'][window], half) / 1e9:.4f}")
    print(f"ripple_100mhz_mv = {ripple * 1e3:.4f}")
    print(f"spur_dbc_transistor = {spur_dbc(kvco, ripple):.2f}")

    # the model from the same state, over the same cycles
    if model is not None:
        loop = model.Loop(parameters, band, start_vctrl, c1_voltage=start_c1, phase_error=float(errors[0]))
        response = np.asarray(loop.run(len(errors)), dtype=float)
        np.savetxt(run_dir / "model_phase_error.txt", np.column_stack([ref_edges, errors, response]),
                   header="ref_edge_s transistor_s model_s (feedback minus reference)")
        print(f"model_error_pct = {model_error_pct(errors, response, errors[0]):.2f}")
    print(f"lock_run_cpu_s = {lock_seconds:.0f}")
    print(f"cpu_s = {child_cpu() + own_cpu():.0f}")


if __name__ == "__main__":
    args = arguments()
    try:
        main()
    except (RuntimeError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
