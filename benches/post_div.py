import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
half = vdd / 2
data = measure.read_wrdata(run / "div.txt")
t = data["time"]


def period(name, start):
    rises = measure.crossings(t, data[name], half, "rise")
    rises = rises[rises >= start]
    # cnt is not retimed and its period alternates by about 12 ps, so average over an even count
    whole = (rises.size - 1) // 2 * 2
    if whole < 2:
        raise measure.MeasureError(f"{name} has fewer than two whole periods")
    return (rises[whole] - rises[0]) / whole


def ratio(clock, output, start):
    return period(output, start) / period(clock, start)


release = measure.crossings(t, data["pd"], half, "fall")[0]
fb_rises = measure.crossings(t, data["fb"], half, "rise")
fb_rises = fb_rises[fb_rises > release]
clk_rises = measure.crossings(t, data["clk"], half, "rise")
settled = fb_rises[0] - 1e-12

figures = {
    "ratio_fb": ratio("clk", "fb", settled),
    "ratio_cnt": ratio("clk", "cnt", settled),
    "fb_duty_pct": measure.duty_cycle(t, data["fb"], half, settled),
    "start_cycles": np.count_nonzero((clk_rises > release) & (clk_rises < fb_rises[0])),
}

# current over whole fb periods only
window = (t >= fb_rises[0]) & (t <= fb_rises[-1])
figures["current_ma"] = -1e3 * measure.mean_power(t[window], data["i(vdut)"][window])

# clk input charge on rising edges, wire load included
charge = np.clip(data["i(vclkin)"][window], 0, None)
cycles = np.count_nonzero((clk_rises >= fb_rises[0]) & (clk_rises < fb_rises[-1]))
figures["clk_cap_ff"] = 1e15 * measure.mean_power(t[window], charge) * (fb_rises[-1] - fb_rises[0]) / cycles / vdd

low = measure.crossings(t, data["clk"], 0.1 * vdd, "rise")
high = measure.crossings(t, data["clk"], 0.9 * vdd, "rise")
start = np.searchsorted(low, high[-20:]) - 1
figures["clk_rise_ps"] = 1e12 * np.median(high[-20:] - low[start])

try:
    fast = ratio("clkf", "fbf", settled)
    figures["ok_2ghz"] = int(abs(fast - 16) < 0.01 and abs(ratio("clkf", "cntf", settled) - 8) < 0.01)
except measure.MeasureError:
    figures["ok_2ghz"] = 0

for name, value in figures.items():
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
