#!/usr/bin/env python3
"""Plots for the README and the datasheet from a signoff run's folders; writes doc/img/*.png."""

import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ventankpll import measure

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"tt": "-", "ss_hot": "--", "ff_cold": ":", "ss_cold": "-.", "ff_hot": (0, (1, 3))}
CODES = 32
# the range ends fall at the crossings, so the tuning plot shows them beside tt
TUNING_CORNERS = ("tt", "ss_cold", "ff_hot")


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tuning(run, out):
    post_bank = load_script("post_bank")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for corner in TUNING_CORNERS:
        style = CORNERS[corner]
        folder = run / "spec/bank" / corner
        for code in range(CODES):
            low = post_bank.tank_frequency(folder / f"bank_c{code}_lo.txt")
            high = post_bank.tank_frequency(folder / f"bank_c{code}_hi.txt")
            axes.plot([0.4, 1.4], [low / 1e9, high / 1e9], linestyle=style, linewidth=0.8, color=plt.cm.viridis(code / (CODES - 1)),
                      label=corner if code == 0 else None)
    axes.axhspan(3.12, 3.28, color="0.9", zorder=0, label="3.12 to 3.28 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"bands 0 to {CODES - 1} at the window ends (bank bench, extracted core)", fontsize=9)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"doc/plots.py from spec/bank of a signoff run", fontsize=6, color="0.5")
    figure.tight_layout()
    figure.savefig(out / "tuning.png")


def lock(run, out, corner="tt"):
    folder = run / "spec/loop" / corner
    edges, errors, model_errors = np.loadtxt(folder / "model_phase_error.txt", unpack=True)
    data = measure.read_wrdata(folder / "settle.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=90, sharex=True)
    release = edges[0] - 10e-9
    top.plot((edges - release) * 1e6, errors * 1e12, ".-", markersize=3, label="settling run")
    top.plot((edges - release) * 1e6, model_errors * 1e12, "-", linewidth=1, label="model")
    top.axhspan(-100, 100, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"settling run at {corner} after preset release (schematic pump, oscillator stand-in)",
                  fontsize=9)
    top.legend(fontsize=8)
    keep = data["time"] >= release
    bottom.plot((data["time"][keep] - release) * 1e6, data["v(xpll.vctrl)"][keep], linewidth=0.5)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after release (us)")
    figure.text(0.01, 0.01, f"doc/plots.py from spec/loop/{corner} of a signoff run", fontsize=6, color="0.5")
    figure.tight_layout()
    figure.savefig(out / "lock.png")


def read_phase_noise(path):
    lines = Path(path).read_text().splitlines()
    names = next((line.lstrip("# ").split() for line in lines if line.startswith("# f_hz")), None)
    if names is None:
        raise ValueError(f"{path} has no header line of column names")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 2:
        raise ValueError(f"{path} has {table.shape[1]} columns for {len(names)} names")
    return {name: table[:, column] for column, name in enumerate(names)}


def phase_noise(table_path, out, label, frac_path=None):
    columns = read_phase_noise(table_path)
    f = columns.pop("f_hz")
    total = columns.pop("total")
    power = {name: 10 ** (level / 10) for name, level in columns.items()}
    lines = {"oscillator": sum(value for name, value in power.items() if name.startswith("oscillator_"))}
    lines.update({name: value for name, value in power.items() if not name.startswith("oscillator_")})
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    axes.semilogx(f, total, color="black", linewidth=2, label="total")
    for name, value in lines.items():
        if np.any(value > 0):
            axes.semilogx(f, 10 * np.log10(np.maximum(value, 1e-30)), label=name.replace("_", " "))
    top = total.max()

    # the fractional total is at the oscillator's 3.125 GHz and leaves out the modulator's own noise, which the
    # model bench integrates from its sequence and adds to the jitter alone
    if frac_path is not None:
        frac = read_phase_noise(frac_path)
        axes.semilogx(frac["f_hz"], frac["total"], color="black", linewidth=1.5, linestyle="--",
                      label="fractional R = 15.625, modulator apart")
        top = max(top, frac["total"].max())
    axes.set_ylim(max(total.min() - 40, -180), top + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 3.2 GHz (dBc/Hz)")
    axes.set_title("closed-loop phase noise by source, estimate from ISF and .noise", fontsize=9)
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, f"doc/plots.py from {label}", fontsize=6, color="0.5")
    figure.tight_layout()
    figure.savefig(out / "phase_noise.png")


def main():
    parser = argparse.ArgumentParser(description="README and datasheet plots from a signoff run's folders")
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff/ventankpll", type=Path)
    parser.add_argument("--phase-noise", type=Path, help="phase_noise.txt to plot instead of the model bench's tt run")
    parser.add_argument("--only", choices=["tuning", "lock", "phase_noise"], help="make this plot alone")
    arguments = parser.parse_args()
    run = arguments.run
    out = ROOT / "doc/img"
    out.mkdir(exist_ok=True)
    if arguments.only in (None, "tuning"):
        tuning(run, out)
    if arguments.only in (None, "lock"):
        lock(run, out)
    if arguments.only in (None, "phase_noise"):
        table = arguments.phase_noise or run / "spec/model/tt/phase_noise.txt"
        if not table.exists():
            sys.exit(f"no phase-noise table at {table}")
        frac = table.with_name("frac_phase_noise.txt")
        phase_noise(table, out, table.name if arguments.phase_noise else "spec/model/tt of a signoff run",
                    frac if frac.exists() else None)


if __name__ == "__main__":
    main()
