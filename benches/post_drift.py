"""Control voltage after a temperature swing with the calibrated band held."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402

TARGET_HZ = 3.2e9
SETTLED = 8e-9
LANDING = (0.55, 1.25)
WINDOW = (0.4, 1.4)


def sweep(folder, cal, temp):
    """Control voltages and frequencies of one band at one temperature, in voltage order."""
    points = []
    for path in folder.glob(f"drift_cal{cal}_t{temp}_v*.txt"):
        volts = float(re.search(r"_v([\d.]+)\.txt$", path.name)[1])
        data = measure.read_wrdata(path)
        points.append((volts, measure.frequency(data["time"], data["vd"], 0.0, start=SETTLED)))
    if len(points) < 3:
        raise measure.MeasureError(f"too few control voltages for calibration at {cal} C, run at {temp} C")
    points.sort()
    return np.array([volts for volts, _ in points]), np.array([frequency for _, frequency in points])


def lock_voltage(volts, frequency):
    """The control voltage that gives the target, extrapolated from the end segment outside the sweep."""
    if len(volts) < 2 or len(volts) != len(frequency) or not np.all(np.isfinite(frequency)):
        raise measure.MeasureError("a tuning sweep needs two or more finite points")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the frequency does not rise with vctrl over the sweep")
    if frequency[0] <= TARGET_HZ <= frequency[-1]:
        return measure.zero_crossing(volts, frequency - TARGET_HZ)
    end = slice(0, 2) if TARGET_HZ < frequency[0] else slice(-2, None)
    slope = np.diff(frequency[end])[0] / np.diff(volts[end])[0]
    return volts[end][0] + (TARGET_HZ - frequency[end][0]) / slope


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    for cal, other, name in ((-40, 125, "warm"), (125, -40, "cool")):
        at_cal = lock_voltage(*sweep(folder, cal, cal))
        after = lock_voltage(*sweep(folder, cal, other))
        shift = after - at_cal
        edge = LANDING[1] + shift if shift > 0 else LANDING[0] + shift
        figures[f"vctrl_cal_{name}_v"] = at_cal
        figures[f"vctrl_after_{name}_v"] = after
        figures[f"vctrl_shift_{name}_v"] = shift
        figures[f"vctrl_edge_after_{name}_v"] = edge
        figures[f"window_margin_{name}_v"] = min(edge - WINDOW[0], WINDOW[1] - edge)

    volts, cold = sweep(folder, -40, -40)
    _, hot = sweep(folder, -40, 125)
    middle = int(np.argmin(abs(volts - 0.9)))
    figures["drift_mhz"] = (hot[middle] - cold[middle]) / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
