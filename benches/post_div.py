import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402

RATIOS = range(12, 21)

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
half = vdd / 2
data = measure.read_wrdata(run / "div.txt")
t = data["time"]


def period(name, start, stop=None):
    rises = measure.crossings(t, data[name], half, "rise")
    rises = rises[rises >= start]
    if stop is not None:
        rises = rises[rises <= stop]
    # cnt is not retimed and its period alternates by a few ps, so average over an even count
    whole = (rises.size - 1) // 2 * 2
    if whole < 2:
        raise measure.MeasureError(f"{name} has fewer than two whole periods")
    return (rises[whole] - rises[0]) / whole


def ratio(clock, output, start, stop=None):
    return period(output, start, stop) / period(clock, start, stop)


def cycles(clock, output, lines, release):
    """Each whole output cycle after the release: its length in clock periods and the ratio it was set to.

    pll_sdm registers a value on an fb rise and the divider takes it just before the next fb rise, for
    the cycle after that one. The cycle from rise k to rise k + 1 is therefore set by the value on the
    lines in the middle of cycle k - 1, and the first cycle by the value at the release.
    """
    clock_period = np.median(np.diff(measure.crossings(t, data[clock], half, "rise")))
    rises = measure.crossings(t, data[output], half, "rise")
    rises = rises[rises > release]
    lengths = np.diff(rises) / clock_period
    samples = np.concatenate([[release], 0.5 * (rises[:-2] + rises[1:-1])])[:lengths.size]
    wanted = np.rint(np.interp(samples, t, data[lines])).astype(int)
    return lengths, wanted


def exact_ratios(lengths, wanted):
    """Ratios from 12 to 20 that were set at least once and divided by exactly every time."""
    exact = np.abs(lengths - wanted) < 0.25
    return {value for value in RATIOS if np.any(wanted == value) and np.all(exact[wanted == value])}


def edge_spread(first, second, start):
    """Spread of the time between matching falling edges of two nodes from start on."""
    one = measure.crossings(t, data[first], half, "fall")
    two = measure.crossings(t, data[second], half, "fall")
    one, two = one[one >= start], two[two >= start]
    count = min(one.size, two.size)
    if count < 2:
        raise measure.MeasureError(f"{first} and {second} have fewer than two edges after {start:.3g} s")
    offset = two[:count] - one[:count]
    if np.max(np.abs(offset)) > 0.25 * np.median(np.diff(one)):
        raise measure.MeasureError(f"the edges of {first} and {second} do not pair up")
    return np.ptp(offset)


def steady_cycle(clock, output, counter, lines, release):
    """The second cycle after the release, set to 16 like the first, whose first edge is a few ps late.

    Returns its first and last output rise, its length and the counter's ratio. The counter is taken
    from a quarter into the first cycle to three quarters into the second, which holds two of its
    periods and neither the late first edge nor the edge into the cycle that the next ratio sets.
    """
    lengths, wanted = cycles(clock, output, lines, release)
    if wanted.size < 2 or np.any(wanted[:2] != 16):
        raise measure.MeasureError(f"{output} has no second cycle at 16 after the release")
    rises = measure.crossings(t, data[output], half, "rise")
    rises = rises[rises > release]
    clock_period = np.median(np.diff(measure.crossings(t, data[clock], half, "rise")))
    counter_ratio = ratio(clock, counter, rises[0] + 4 * clock_period, rises[2] - 4 * clock_period)
    return rises[1], rises[2], lengths[1], counter_ratio


release = measure.crossings(t, data["pd"], half, "fall")[0]
fb_rises = measure.crossings(t, data["fb"], half, "rise")
fb_rises = fb_rises[fb_rises > release]
clk_rises = measure.crossings(t, data["clk"], half, "rise")
lengths, wanted = cycles("clk", "fb", "ratio", release)

# ratio 16 figures
first, last, length, cnt_ratio = steady_cycle("clk", "fb", "cnt", "ratio", release)
fb_falls = measure.crossings(t, data["fb"], half, "fall")
figures = {
    "ratio_fb": length,
    "ratio_cnt": cnt_ratio,
    "fb_duty_pct": 100 * (fb_falls[np.searchsorted(fb_falls, first)] - first) / (last - first),
    "start_cycles": np.count_nonzero((clk_rises > release) & (clk_rises < fb_rises[0])),
}

window = (t >= first) & (t <= last)
figures["current_ma"] = -1e3 * measure.mean_power(t[window], data["i(vdut)"][window])

# clk input charge on rising edges, wire load included
charge = np.clip(data["i(vclkin)"][window], 0, None)
count = np.count_nonzero((clk_rises >= first) & (clk_rises < last))
figures["clk_cap_ff"] = 1e15 * measure.mean_power(t[window], charge) * (last - first) / count / vdd

low = measure.crossings(t, data["clk"], 0.1 * vdd, "rise")
high = measure.crossings(t, data["clk"], 0.9 * vdd, "rise")
start = np.searchsorted(low, high[-20:]) - 1
figures["clk_rise_ps"] = 1e12 * np.median(high[-20:] - low[start])

try:
    _, _, fast_length, fast_cnt = steady_cycle("clkf", "fbf", "cntf", "ratiof", release)
    figures["ok_2ghz"] = int(abs(fast_length - 16) < 0.01 and abs(fast_cnt - 8) < 0.01)
except (measure.MeasureError, IndexError):
    figures["ok_2ghz"] = 0
try:
    fast_lengths, fast_wanted = cycles("clkf", "fbf", "ratiof", release)
except measure.MeasureError:
    fast_lengths, fast_wanted = np.array([]), np.array([], dtype=int)

# each ratio from 12 to 20 counted at both rates
slow_exact = exact_ratios(lengths, wanted)
fast_exact = exact_ratios(fast_lengths, fast_wanted)
figures["mmd_ratios_1g6"] = len(slow_exact)
figures["mmd_ratios_2g0"] = len(fast_exact)
figures["mmd_ratios_exact"] = len(slow_exact & fast_exact)
for value in RATIOS:
    if value not in slow_exact or value not in fast_exact:
        print(f"ratio {value} missed or never set (1.6 GHz {value in slow_exact}, 2.0 GHz {value in fast_exact})")

# the outbuf input nand behind the divider against the one behind a fixed copy of its clock input,
# from the first fb rise to the end, so every ratio step is inside
figures["clk_kick_ps"] = 1e12 * edge_spread("nin", "ninr", fb_rises[0])

# fb's delay from the clk rise before it in every cycle after the first, which the detector sees as phase.
# Each edge is taken from its own clk rise, because a period taken once and carried over 170 cycles
# drifts by its interpolation error (15 ps at ff_cold).
launches = clk_rises[np.searchsorted(clk_rises, fb_rises[1:]) - 1]
figures["fb_edge_spread_ps"] = 1e12 * np.ptp(fb_rises[1:] - launches)

# the latch that takes ratio closes on the clk edge that launches fb: how long before fb rises at
# the pin, and how long after the previous fb rise
closes = measure.crossings(t, data["gate"], half, "fall")
closes = closes[(closes > fb_rises[0]) & (closes < fb_rises[-1])]
following = fb_rises[np.searchsorted(fb_rises, closes)]
previous = fb_rises[np.searchsorted(fb_rises, closes) - 1]
figures["reload_lead_ps"] = 1e12 * np.min(following - closes)
fast_closes = measure.crossings(t, data["gatef"], half, "fall")
fast_rises = measure.crossings(t, data["fbf"], half, "rise")
fast_closes = fast_closes[(fast_closes > fast_rises[0]) & (fast_closes < fast_rises[-1])]
fast_previous = fast_rises[np.searchsorted(fast_rises, fast_closes) - 1]
figures["reload_after_fb_ns"] = 1e9 * min(np.min(closes - previous), np.min(fast_closes - fast_previous))

for name, value in figures.items():
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
