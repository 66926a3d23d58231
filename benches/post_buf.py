"""Figures of the buf bench from the files that benches/buf.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ventankpll import measure  # noqa: E402

SETTLE = 15e-9
CLOCK_HZ = {"div_low.txt": 2.8e9, "div_high.txt": 3.6e9}


def whole_cycles(t, v, level, start):
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise measure.MeasureError("fewer than two rising edges after settling")
    return rises[0], rises[-1]


def divides(path, clock_hz):
    data = measure.read_wrdata(path)
    t = data["time"]
    difference = data["v(d2p)"] - data["v(d2n)"]
    try:
        f = measure.frequency(t, difference, 0.0, start=2e-9)
    except measure.MeasureError:
        return False
    return abs(f / (clock_hz / 2) - 1) < 0.01


def read_kind(folder):
    # "full" for the nominal circuit, "running" for a mismatch sample, which stops after the running clock
    return measure.read_kind(folder / "buf_kind.txt", "full", "running")


def main(folder):
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    half = vdd / 2
    full = read_kind(folder)

    # running clock
    run = measure.read_wrdata(folder / "run.txt")
    t = run["time"]
    out = run["v(clk_out)"]
    print(f"duty_pct = {measure.duty_cycle(t, out, half, start=SETTLE):.3f}")
    print(f"freq_ghz = {measure.frequency(t, out, half, start=SETTLE) / 1e9:.4f}")

    first, last = whole_cycles(t, out, half, SETTLE)
    window = (t >= first) & (t <= last)
    total = 0.0
    for block, vector in (("div2", "i(vdiv)"), ("cml2cmos", "i(vconv)"), ("outbuf", "i(vbuf)")):
        current = measure.mean_power(t[window], -run[vector][window]) * 1e3
        print(f"{block}_ma = {current:.3f}")
        total += current
    print(f"current_ma = {total:.3f}")
    if not full:
        return

    # divider at the ends of the tank range
    ok = all(divides(folder / name, clock) for name, clock in CLOCK_HZ.items())
    print(f"div2_ok = {int(ok)}")

    # reference bypass with pd asserted
    bypass = measure.read_wrdata(folder / "bypass.txt")
    t = bypass["time"]
    out = bypass["v(clk_out)"]
    print(f"bypass_freq_mhz = {measure.frequency(t, out, half, start=5e-9) / 1e6:.3f}")
    late = t >= 5e-9
    print(f"bypass_swing_v = {out[late].max() - out[late].min():.3f}")

    # power-down alone holds the output low
    down = measure.read_wrdata(folder / "powerdown.txt")
    print(f"pd_out_v = {np.max(down['v(clk_out)']):.4f}")

    # static supply current in power-down
    static = measure.read_wrdata(folder / "static.txt")
    leak = -(static["i(vdiv)"] + static["i(vconv)"] + static["i(vbuf)"])
    late = static["time"] >= 1e-9
    print(f"pd_current_ua = {measure.mean_power(static['time'][late], leak[late]) * 1e6:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
