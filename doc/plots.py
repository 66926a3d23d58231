#!/usr/bin/env python3
"""Plots for the README from a signoff run's folders; writes doc/img/*.png."""

import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ventankpll import measure

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tuning(run, out):
    post_bank = load_script("post_bank")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for corner, style in CORNERS.items():
        folder = run / "spec/bank" / corner
        for code in range(16):
            low = post_bank.tank_frequency(folder / f"bank_c{code}_lo.txt")
            high = post_bank.tank_frequency(folder / f"bank_c{code}_hi.txt")
            axes.plot([0.4, 1.4], [low / 1e9, high / 1e9], style, color=plt.cm.viridis(code / 15),
                      label=corner if code == 0 else None)
    axes.axhspan(3.12, 3.28, color="0.9", zorder=0, label="3.12 to 3.28 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("bands 0 to 15 at the window ends (bank bench, schematic)", fontsize=9)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"doc/plots.py from spec/bank of a signoff run", fontsize=6, color="0.5")
    figure.tight_layout()
    figure.savefig(out / "tuning.png")


def lock(run, out, corner="tt"):
    folder = run / "spec/loop" / corner
    edges, errors = np.loadtxt(folder / "phase_error.txt", unpack=True)
    data = measure.read_wrdata(folder / "lock.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=90, sharex=True)
    release = edges[0] - 10e-9
    top.plot((edges - release) * 1e6, errors * 1e12, ".-", markersize=3)
    top.axhspan(-100, 100, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title(f"transistor loop at {corner} after preset release (loop bench, schematic)", fontsize=9)
    keep = data["time"] >= release
    bottom.plot((data["time"][keep] - release) * 1e6, data["v(xpll.vctrl)"][keep], linewidth=0.5)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after release (us)")
    figure.text(0.01, 0.01, f"doc/plots.py from spec/loop/{corner} of a signoff run", fontsize=6, color="0.5")
    figure.tight_layout()
    figure.savefig(out / "lock.png")


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/ventankpll")
    out = ROOT / "doc/img"
    out.mkdir(exist_ok=True)
    tuning(run, out)
    lock(run, out)


if __name__ == "__main__":
    main()
