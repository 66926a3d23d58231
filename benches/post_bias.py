import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ventankpll import measure

RAMP_END = 110e-9
FINAL = (2.8e-6, 2.95e-6)
RELEASE = 4.0e-6
RELEASE_FINAL = (5.8e-6, 5.95e-6)
OUTPUTS = ["vco", "div", "cmp", "cpamp", "icp", "mid"]
PIN_WINDOWS = {"pin_error_pct": (0.6, 1.0), "pin_error_wide_pct": (0.6, 1.2)}
PIN_REFERENCE = 0.8
JUNCTION = (-40.0, 27.0, 125.0)


def settle_time(t, value, start, final_window):
    window = (t >= final_window[0]) & (t <= final_window[1])
    keep = (t >= start) & (t <= final_window[1])
    if not window.any() or keep.sum() < 2 or not np.all(np.isfinite(value[keep])):
        raise measure.MeasureError("no usable samples between the ramp and the end of the final window")
    final = float(np.mean(value[window]))
    error = np.abs(value[keep] - final) - 0.02 * abs(final)
    if np.all(error <= 0):
        return 0.0
    entries = measure.crossings(t[keep], error, 0.0, "fall")
    if error[-1] > 0 or entries.size == 0:
        raise measure.MeasureError("output never settles inside 2 %")
    return float(entries[-1] - start)


def preset_over_temperature(data):
    """vmid at the junction range's ends and at room temperature, and its mean slope in mV/C."""
    names = list(data)
    if len(names) < 2 or "mid" not in data:
        raise measure.MeasureError("the temperature sweep has no vmid column")
    temp, mid = data[names[0]], data["mid"]
    if temp.size < 2 or np.any(np.diff(temp) <= 0):
        raise measure.MeasureError("the temperature sweep does not rise")
    if temp[0] > JUNCTION[0] + 1e-6 or temp[-1] < JUNCTION[-1] - 1e-6:
        raise measure.MeasureError(f"the temperature sweep spans {temp[0]:g} to {temp[-1]:g} C, short of the junction range")
    cold, room, hot = (float(np.interp(point, temp, mid)) for point in JUNCTION)
    return cold, room, hot, 1e3 * (hot - cold) / (JUNCTION[-1] - JUNCTION[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ramp = measure.read_wrdata(folder / "bias_ramp.txt")
    t = ramp["time"]
    settle = max(settle_time(t, ramp[name], RAMP_END, FINAL) for name in OUTPUTS)
    print(f"settle_us = {settle * 1e6:.4f}")
    restart = max(settle_time(t, ramp[name], RELEASE, RELEASE_FINAL) for name in OUTPUTS)
    print(f"restart_us = {restart * 1e6:.4f}")

    window = (t >= FINAL[0]) & (t <= FINAL[1])
    print(f"pin_vco_v = {np.mean(ramp['pin_vco'][window]):.4f}")
    print(f"pin_icp_v = {np.mean(ramp['pin_icp'][window]):.4f}")

    sweep = measure.read_wrdata(folder / "bias_pin.txt")
    pin = sweep[next(iter(sweep))]
    for figure, (low, high) in PIN_WINDOWS.items():
        inside = (pin >= low - 1e-9) & (pin <= high + 1e-9)
        errors = []
        for name in OUTPUTS[:-1]:
            current = sweep[name]
            reference = np.interp(PIN_REFERENCE, pin, current)
            errors.append(100.0 * (current[inside] / reference - 1.0))
        print(f"{figure} = {measure.worst(np.concatenate(errors)):.3f}")

    cold, room, hot, slope = preset_over_temperature(measure.read_wrdata(folder / "bias_temp.txt"))
    print(f"vmid_cold_v = {cold:.4f}")
    print(f"vmid_room_v = {room:.4f}")
    print(f"vmid_hot_v = {hot:.4f}")
    print(f"vmid_slope_mv_c = {slope:.4f}")


if __name__ == "__main__":
    main()
