#!/usr/bin/env python3
"""Transistor lock run of the whole pll_core."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402
from ventankpll.loopdeck import (EDGE, T_REF, Deck, Tank, child_cpu, reference_pwl)  # noqa: E402
from ventankpll.spice import ROOT, SimulationError, corner_from_environment  # noqa: E402

def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="corner of a plain run (ignored under signoff)")
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("LOOP_CYCLES", 150)),
                        help="reference cycles after preset release")
    parser.add_argument("--error-ps", type=float, default=float(os.environ.get("LOOP_ERROR_PS", 600)),
                        help="start phase error, reference behind feedback")
    parser.add_argument("--behavioural", default="", help="comma-separated leaves replaced by their stand-ins")
    parser.add_argument("--band", type=int, default=None, help="skip the band search and use this code")
    parser.add_argument("--amp", type=int, default=8, help="amplitude trim code")
    parser.add_argument("--preroll-ns", type=float, default=80.0, help="preset time before the loop closes")
    parser.add_argument("--run-dir", default=None)
    return parser.parse_args()


def main():
    behavioural = [name for name in args.behavioural.split(",") if name]
    corner = corner_from_environment()
    if corner is not None:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    else:
        run_dir = Path(args.run_dir or ROOT / "build/loop" / args.corner)
    run_dir.mkdir(parents=True, exist_ok=True)
    messages = open(run_dir / "loop_progress.txt", "w")

    def log(text):
        messages.write(text + "\n")
        messages.flush()

    deck = Deck(run_dir, behavioural, args.corner)
    vdd = deck.vdd
    vmid = vdd / 2

    # band search and lock voltage on the tank alone
    tank = Tank(deck, args.amp, log)
    band = tank.search(vmid) if args.band is None else args.band
    lock_voltage, kvco = tank.lock_voltage(band, vmid)
    log(f"band code {band}, lock voltage {lock_voltage:.4f} V, kvco {kvco / 1e6:.1f} MHz/V")

    # pre-run under preset: feedback edges, the reference inverter's delay, and the filter's drift
    release = args.preroll_ns * 1e-9
    pre_stop = release + 2 * T_REF
    probe = [20e-9 + k * T_REF for k in range(int((pre_stop - 20e-9) / T_REF))]
    saves = ["v(ref_in)", "v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)", f"v(xpll.xlpf.{deck.filter_node})"]
    pre, seconds = deck.run("prerun", band=band, amp=args.amp, tstop=pre_stop,
                            ref_pwl=reference_pwl(vdd, probe, pre_stop), preset_release=None, saves=saves,
                            filter_start=lock_voltage)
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
    drifted = float(np.interp(release, pre["time"], pre[f"v(xpll.xlpf.{deck.filter_node})"]))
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
    data, seconds = deck.run("lock", band=band, amp=args.amp, tstop=tstop,
                             ref_pwl=reference_pwl(vdd, aligned + free, tstop), preset_release=release,
                             saves=saves + ["i(vdda)", "i(vddd)", "v(clk_out)"], filter_start=filter_start)
    log(f"lock run {seconds:.0f} s")

    t = data["time"]
    ref_edges = measure.crossings(t, data["v(xpll.ref)"], half, "rise")
    fb_lock = measure.crossings(t, data["v(xpll.fb)"], half, "rise")
    ref_edges = ref_edges[ref_edges > release]
    errors = measure.phase_errors(ref_edges, fb_lock)
    if len(errors) < 10:
        raise SimulationError("fewer than ten reference cycles after preset release")
    np.savetxt(run_dir / "phase_error.txt", np.column_stack([ref_edges, errors]),
               header="ref_edge_s phase_error_s (feedback minus reference)")

    window = t >= ref_edges[-10] - T_REF
    power = -vdd * (data["i(vdda)"] + data["i(vddd)"])
    print(f"band_code = {band}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"lock_voltage_v = {lock_voltage:.4f}")
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"lock_error_ps = {np.max(np.abs(errors[-10:])) * 1e12:.2f}")
    print(f"final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"power_mw = {measure.mean_power(t[window], power[window]) * 1e3:.3f}")
    print(f"vctrl_final_v = {data['v(xpll.vctrl)'][-1]:.4f}")
    print(f"clk_out_ghz = {measure.frequency(t[window], data['v(clk_out)'][window], half) / 1e9:.4f}")
    print(f"lock_run_cpu_s = {seconds:.0f}")
    print(f"cpu_s = {child_cpu():.0f}")


if __name__ == "__main__":
    args = arguments()
    try:
        main()
    except (SimulationError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
