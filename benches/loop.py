#!/usr/bin/env python3
"""Transistor lock run of the whole pll_core.

The band is found first by the same binary search the control logic makes, on short runs of
the whole core with preset asserted. A pre-run then gives the feedback edges under preset, so
the reference can be placed a set phase error behind them. The lock run releases preset and
closes the loop for a set number of reference cycles.
"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from ventankpll import measure
from ventankpll.spice import (LEAVES, ROOT, SimulationError, cell_sources, corner_from_environment,
                              defined_subcircuits, plain_header, run_ngspice, stdcell_library,
                              used_stdcells)

F_REF = 100e6
F_TARGET = 3.2e9
T_REF = 1 / F_REF
TMAX = 6.25e-12
EDGE = 100e-12


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="corner of a plain run (ignored under signoff)")
    parser.add_argument("--cycles", type=int, default=150, help="reference cycles after preset release")
    parser.add_argument("--error-ps", type=float, default=600.0, help="start phase error, reference behind feedback")
    parser.add_argument("--behavioural", default="", help="comma-separated leaves replaced by their stand-ins")
    parser.add_argument("--band", type=int, default=None, help="skip the band search and use this code")
    parser.add_argument("--amp", type=int, default=8, help="amplitude trim code")
    parser.add_argument("--preroll-ns", type=float, default=80.0, help="preset time before the loop closes")
    parser.add_argument("--run-dir", default=None)
    return parser.parse_args()


class Deck:
    """Writes decks of the whole core around one set of model and cell files."""

    def __init__(self, run_dir, behavioural, corner_name):
        self.run_dir = run_dir
        corner = corner_from_environment()
        if corner is not None:
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            cells = netlist.read_text()
            self.vdd = corner["vdd"]
            self.corner = corner["name"]
            includes = [header, netlist, ROOT / "cells/coil.spice"]
            if behavioural:
                raise SimulationError("behavioural stand-ins are for plain runs only")
        else:
            text, corner = plain_header(corner_name)
            header = run_dir / "header.spice"
            header.write_text(text)
            cells = cell_sources(behavioural)
            netlist = run_dir / "cells.spice"
            netlist.write_text(cells)
            self.vdd = corner["vdd"]
            self.corner = corner_name
            includes = [header, netlist]
        core = ROOT / "cells/pll_core.spice"
        includes.append(core)

        # kit cells that the core and bench use beyond those in the cell netlists
        known = cells
        needed = (used_stdcells(core.read_text()) | {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"}) \
            - defined_subcircuits(known)
        if needed:
            extra = run_dir / "stdcells.spice"
            extra.write_text(stdcell_library(needed))
            includes.append(extra)
        self.includes = includes

    def write(self, name, band, amp, tstop, ref_pwl, preset_release, saves):
        vdd = self.vdd
        levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
        levels.update({f"amp{bit}": (amp >> bit) & 1 for bit in range(4)})
        levels.update({"bypass": 0, "pd": 0})
        lines = [f"ventankpll loop {name} at {self.corner}"]
        lines += [f".include {path}" for path in self.includes]
        lines += [
            f".param vdd={vdd}",
            ".options method=trap",
            "vdda vdda 0 {vdd}",
            "vddd vddd 0 {vdd}",
            "vlogic vlogic 0 {vdd}",
            "",
            "* reference from 50 ohm with 100 ps edges",
            f"vref ref_source 0 pwl({ref_pwl})",
            "rref ref_source ref_in 50",
            "",
            "* logic outputs held by kit buffers",
        ]
        for net, level in levels.items():
            lines.append(f"v{net} {net}_level 0 {vdd * level}")
            lines.append(f"xhold_{net} {net}_level 0 0 vlogic vlogic {net} sky130_fd_sc_hd__buf_2")
        if preset_release is None:
            lines.append(f"vpreset preset_level 0 {vdd}")
        else:
            lines.append(f"vpreset preset_level 0 pwl(0 {vdd} {preset_release:.6e} {vdd} "
                         f"{preset_release + EDGE:.6e} 0)")
        lines += [
            "xhold_preset preset_level 0 0 vlogic vlogic preset sky130_fd_sc_hd__buf_2",
            "",
            "xpll vdda vddd 0 ref_in clk_out fb_clk cnt_clk amp_ok band3 band2 band1 band0",
            "+ amp3 amp2 amp1 amp0 preset bypass pd pll_core",
            "",
            "* adc clock load and logic inputs",
            "cload clk_out 0 250f",
            "xfb_load fb_clk 0 0 vlogic vlogic fb_sink sky130_fd_sc_hd__inv_1",
            "xcnt_load cnt_clk 0 0 vlogic vlogic cnt_sink sky130_fd_sc_hd__inv_1",
            "xamp_load amp_ok 0 0 vlogic vlogic amp_sink sky130_fd_sc_hd__inv_1",
            "",
            "* start the tank with a small differential kick",
            ".ic v(xpll.tankp)=1.0 v(xpll.tankn)=0.8",
            "",
            ".control",
            "set num_threads=1",
            "set norefvalue",
            "set wr_singlescale",
            "set wr_vecnames",
            "save " + " ".join(saves),
            f"tran {TMAX:.4e} {tstop:.6e} 0 {TMAX:.4e}",
            f"wrdata {name}.txt " + " ".join(saves),
            ".endc",
            ".end",
        ]
        path = self.run_dir / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def run(self, name, **settings):
        path = self.write(name, **settings)
        before = child_cpu()
        run_ngspice(path, self.run_dir / f"{name}.log")
        data = measure.read_wrdata(self.run_dir / f"{name}.txt")
        return data, child_cpu() - before


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def quiet_reference(vdd):
    return f"0 {vdd} 1 {vdd}"


def reference_pwl(vdd, falling_midpoints, tstop):
    """A 100 MHz reference whose falling edges (rising at the detector, after the kit inverter) sit at the given midpoints."""
    points = [(0.0, vdd)]
    for mid in falling_midpoints:
        fall = mid - EDGE / 2
        rise = mid + T_REF / 2 - EDGE / 2
        points += [(fall, vdd), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
    points.append((tstop + 1e-9, vdd))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def tank_frequency(data, start):
    return measure.frequency(data["time"], data["v(xpll.tankp)"] - data["v(xpll.tankn)"], 0.0, start=start)


def search_band(deck, amp, log):
    """Binary search of the band code at preset, then the nearer of the last two codes."""
    saves = ["v(xpll.tankp)", "v(xpll.tankn)"]
    tstop = 60e-9
    frequencies = {}

    def measure_code(code):
        if code not in frequencies:
            data, seconds = deck.run(f"band{code}", band=code, amp=amp, tstop=tstop,
                                     ref_pwl=quiet_reference(deck.vdd), preset_release=None, saves=saves)
            frequencies[code] = tank_frequency(data, start=30e-9)
            log(f"band {code}: {frequencies[code] / 1e9:.4f} GHz at vmid ({seconds:.0f} s)")
        return frequencies[code]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if measure_code(trial) <= F_TARGET:
            code = trial
    candidates = [code, min(code + 1, 15)]
    return min(candidates, key=lambda c: abs(measure_code(c) - F_TARGET)), frequencies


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

    if args.band is None:
        band, _ = search_band(deck, args.amp, log)
    else:
        band = args.band
    log(f"band code {band}")

    # pre-run under preset for the feedback edges and the reference inverter's delay
    release = args.preroll_ns * 1e-9
    pre_stop = release + 2 * T_REF
    probe = [20e-9 + k * T_REF for k in range(int((pre_stop - 20e-9) / T_REF))]
    saves = ["v(ref_in)", "v(xpll.ref)", "v(xpll.fb)", "v(xpll.vctrl)"]
    pre, seconds = deck.run("prerun", band=band, amp=args.amp, tstop=pre_stop,
                            ref_pwl=reference_pwl(vdd, probe, pre_stop), preset_release=None, saves=saves)
    log(f"pre-run {seconds:.0f} s")
    half = vdd / 2
    fb_edges = measure.crossings(pre["time"], pre["v(xpll.fb)"], half, "rise")
    source_falls = measure.crossings(pre["time"], pre["v(ref_in)"], half, "fall")
    detector_rises = measure.crossings(pre["time"], pre["v(xpll.ref)"], half, "rise")
    inverter_delay = float(np.median(measure.phase_errors(source_falls, detector_rises)))
    fb_edges = fb_edges[fb_edges > 20e-9]
    if len(fb_edges) < 3:
        raise SimulationError("the divider gave fewer than three feedback edges under preset")

    # reference placed behind the feedback by the start error, then free at 100 MHz
    error = args.error_ps * 1e-12
    aligned = [edge + error - inverter_delay for edge in fb_edges]
    last = aligned[-1]
    tstop = fb_edges[-1] + args.cycles * T_REF + T_REF / 2
    free = [last + k * T_REF for k in range(1, args.cycles + 2) if last + k * T_REF < tstop]
    release = float(fb_edges[-2] + T_REF / 2)
    data, seconds = deck.run("lock", band=band, amp=args.amp, tstop=tstop,
                             ref_pwl=reference_pwl(vdd, aligned + free, tstop), preset_release=release,
                             saves=saves + ["i(vdda)", "i(vddd)", "v(clk_out)"])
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
