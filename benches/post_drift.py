"""Control voltage after a temperature swing with the band found at vmid held."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure  # noqa: E402

TARGET_HZ = 3.2e9
SETTLED = 7e-9
LANDING = 0.21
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


def preset(folder, temp):
    """vmid of the bias cell at one temperature, as the deck wrote it."""
    words = (folder / f"vmid_t{temp}.txt").read_text().split()
    if len(words) != 1:
        raise measure.MeasureError(f"vmid at {temp} C is not one number: {' '.join(words)[:40]!r}")
    try:
        volts = float(words[0])
    except ValueError:
        raise measure.MeasureError(f"vmid at {temp} C is not a number: {words[0]!r}") from None
    if not 0.0 < volts < 2.0:
        raise measure.MeasureError(f"vmid at {temp} C is {volts} V, outside any supply")
    return volts


def window_margin(volts):
    return min(volts - WINDOW[0], WINDOW[1] - volts)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {"vmid_cold_v": preset(folder, -40), "vmid_hot_v": preset(folder, 125)}
    for cal, other, name in ((-40, 125, "warm"), (125, -40, "cool")):
        centre = preset(folder, cal)
        at_cal = lock_voltage(*sweep(folder, cal, cal))
        after = lock_voltage(*sweep(folder, cal, other))
        shift = after - at_cal

        # a landing anywhere within vmid +/- LANDING moves by the same shift
        low = centre - LANDING + shift
        high = centre + LANDING + shift
        figures[f"vctrl_cal_{name}_v"] = at_cal
        figures[f"vctrl_after_{name}_v"] = after
        figures[f"vctrl_shift_{name}_v"] = shift
        figures[f"landing_{name}_v"] = at_cal - centre
        figures[f"landed_margin_{name}_v"] = window_margin(after)
        figures[f"window_margin_{name}_v"] = min(window_margin(low), window_margin(high))

    volts, cold = sweep(folder, -40, -40)
    _, hot = sweep(folder, -40, 125)
    middle = int(np.argmin(abs(volts - 0.9)))
    figures["drift_mhz"] = (hot[middle] - cold[middle]) / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
