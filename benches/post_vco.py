"""Start-up time, amplitude by trim code, tail current and power from the vco bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402

TARGET_V = 1.0
SETTLED = 13e-9


def envelope(t, vd):
    """Differential peak of each cycle, at the time of that peak."""
    rises = measure.crossings(t, vd, 0.0, "rise")
    times, peaks = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (t >= start) & (t <= stop)
        if inside.sum() < 3:
            continue
        cycle = vd[inside]
        times.append(t[inside][np.argmax(cycle)])
        peaks.append(0.5 * (cycle.max() - cycle.min()))
    if len(peaks) < 4:
        raise measure.MeasureError("fewer than four whole cycles")
    return np.array(times), np.array(peaks)


def window(data, start):
    keep = data["time"] >= start
    return {name: values[keep] for name, values in data.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    start = measure.read_wrdata(folder / "startup.txt")
    times, peaks = envelope(start["time"], start["vd"])
    final = peaks[-10:].mean()
    reached = np.flatnonzero(peaks >= 0.9 * final)
    startup_ns = times[reached[0]] * 1e9

    overhead = measure.read_wrdata(folder / "overhead.txt")["overhead"][0]
    amplitude, tail, power, common = [], [], [], []
    for code in range(16):
        data = window(measure.read_wrdata(folder / f"amp_{code}.txt"), SETTLED)
        amplitude.append(envelope(data["time"], data["vd"])[1].mean())
        power.append(measure.mean_power(data["time"], data["power"]))
        tail.append(power[-1] / data["supply"][0] - overhead)
        common.append(measure.mean_power(data["time"], data["cm"]))

    enough = [code for code in range(16) if amplitude[code] >= TARGET_V]
    trim = enough[0] if enough else 16
    figures = {
        "amp_code8_v": amplitude[8],
        "amp_min_code_for_1v": trim,
        "power_mw": power[8] * 1e3,
        "power_trim_mw": power[trim] * 1e3 if enough else float("nan"),
        "startup_ns": startup_ns,
        "startup_amp_v": final,
        "bias_overhead_ma": overhead * 1e3,
        "tank_cm_code8_v": common[8],
        "tail_code0_ma": tail[0] * 1e3,
        "tail_code15_ma": tail[15] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for code in range(16):
        print(f"amp{code}_v = {amplitude[code]:.4f}")
        print(f"tail{code}_ma = {tail[code] * 1e3:.4f}")
        print(f"power{code}_mw = {power[code] * 1e3:.4f}")


if __name__ == "__main__":
    main()
