#!/usr/bin/env python3
"""The lpf cell driven for AC at vctrl in both modes, its values fitted, and the fractional loop's crossover and
phase margin computed from the simulated transfer to vco_in."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import blocks  # noqa: E402
from ventankpll.spice import ROOT, plain_header, run_ngspice  # noqa: E402


def write_deck(folder, corner, name, frac, load, netlist):
    header, values = plain_header(corner)
    vdd = values["vdd"]
    lines = [
        f"lpf {name} at {corner}",
        header,
        f".include {netlist.resolve()}",
        f"vdda vdda 0 {vdd}",
        f"vfrac frac 0 {vdd if frac else 0}",
        f"vlpf vctrl 0 dc {vdd / 2:.4f} ac 1",
        "xlpf vctrl vco_in frac vdda 0 lpf",
    ]
    if load:
        lines.append(f"cload vco_in 0 {load:.4e}")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 20 1k 1g",
        "let yr = real(-i(vlpf))",
        "let yi = imag(-i(vlpf))",
        "let hr = real(v(vco_in))",
        "let hi = imag(v(vco_in))",
        f"wrdata {name}.txt yr yi hr hi",
        ".endc",
        ".end",
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, corner, name, frac, load=0.0, netlist=ROOT / "build/netlist/lpf.spice"):
    path = write_deck(folder, corner, name, frac, load, netlist)
    run_ngspice(path, folder / f"{name}.log")
    data = np.loadtxt(folder / f"{name}.txt", skiprows=1, ndmin=2)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def loop_figures(frequency, transimpedance, icp, kvco, n, lag):
    """Crossover and phase margin of the open loop icp Z kvco / (s n) exp(-s lag), Z taken from the run."""
    log_f = np.log10(frequency)

    def gain(x):
        z = np.interp(x, log_f, transimpedance.real) + 1j * np.interp(x, log_f, transimpedance.imag)
        s = 2j * np.pi * 10 ** x
        return icp * z * kvco / (s * n) * np.exp(-s * lag)

    grid = np.linspace(4, 8, 801)
    excess = np.log(np.abs([gain(x) for x in grid]))
    falls = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if not falls.size:
        raise SystemExit("the fractional loop never crosses unity between 10 kHz and 100 MHz")
    crossing = brentq(lambda x: np.log(abs(gain(x))), grid[falls[0]], grid[falls[0] + 1], xtol=1e-10)
    return 10 ** crossing, 180 + float(np.degrees(np.angle(gain(crossing))))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build/lpf_modes")
    parser.add_argument("--icp", type=float, required=True, help="fractional up current, A")
    parser.add_argument("--loads", type=float, nargs="+", default=[0.7e-12, 0.9e-12, 1.05e-12],
                        help="varactor capacitance on vco_in, F")
    parser.add_argument("--kvco", type=float, nargs=2, default=[58e6, 97e6], help="Hz/V at R = 15.6 and 16.4")
    parser.add_argument("--parameters", type=Path, help="model table giving the detector and divider delays")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/netlist/lpf.spice")
    parser.add_argument("--integer-only", action="store_true", help="for a cell without the fractional mode")
    arguments = parser.parse_args()
    arguments.out = arguments.out.resolve()
    arguments.out.mkdir(parents=True, exist_ok=True)
    table = arguments.parameters or ROOT / f"ventankpll/corners/parameters_{arguments.corner}.json"
    parameters = json.loads(table.read_text())["parameters"]
    lag = parameters["detector_delay"] + parameters["divider_delay"] + 0.5 / parameters["f_ref"]

    # integer mode with vco_in open, as the model bench drives it
    frequency, admittance, transfer = run(arguments.out, arguments.corner, "integer", frac=False,
                                          netlist=arguments.netlist)
    r, c1, c2, error = blocks.fit_filter(frequency, admittance)
    print(f"int_r_kohm = {r / 1e3:.3f}")
    print(f"int_c1_pf = {c1 * 1e12:.3f}")
    print(f"int_c2_pf = {c2 * 1e12:.4f}")
    print(f"int_fit_error = {error:.4f}")
    if arguments.integer_only:
        return

    # the bypass with the varactors on vco_in
    frequency, admittance, transfer = run(arguments.out, arguments.corner, "integer_loaded", frac=False,
                                          load=arguments.loads[1], netlist=arguments.netlist)
    at = 50e6
    print(f"int_bypass_gain_50mhz = {abs(np.interp(at, frequency, transfer.real) + 1j * np.interp(at, frequency, transfer.imag)):.4f}")

    for index, load in enumerate(arguments.loads):
        name = f"frac_{index}"
        frequency, admittance, transfer = run(arguments.out, arguments.corner, name, frac=True, load=load,
                                              netlist=arguments.netlist)
        start = [r, 40e-12, 0.7e-12, 25e3, load + 0.3e-12]
        (fr, fc1, fc2, fr3, fc3), error = blocks.fit_third_order(frequency, admittance, transfer, start)
        tag = f"frac_{load * 1e15:.0f}ff"
        print(f"{tag}_r_kohm = {fr / 1e3:.3f}")
        print(f"{tag}_c1_pf = {fc1 * 1e12:.3f}")
        print(f"{tag}_c2_pf = {fc2 * 1e12:.4f}")
        print(f"{tag}_r3_kohm = {fr3 / 1e3:.3f}")
        print(f"{tag}_c3_pf = {fc3 * 1e12:.4f}")
        print(f"{tag}_third_pole_mhz = {1 / (2 * np.pi * fr3 * fc3) / 1e6:.3f}")
        print(f"{tag}_c1_over_c2 = {fc1 / fc2:.2f}")
        print(f"{tag}_fit_error = {error:.4f}")
        for ratio, kvco in zip((15.6, 16.4), arguments.kvco):
            crossover, margin = loop_figures(frequency, transfer / admittance, arguments.icp, kvco, 2 * ratio, lag)
            label = str(ratio).replace(".", "p")
            print(f"{tag}_r{label}_crossover_mhz = {crossover / 1e6:.3f}")
            print(f"{tag}_r{label}_phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
